* Hohscal rate-scaled bias generator
.include bandgap.spice
.include core.spice
.include clock_gen.spice
.include bias_ctrl.spice

* Whole circuit
.subckt hohscal vdd vss clk rst_n en ready iout_unit iout_two_thirds iout_one_third

* controller supply filter, about 500 Ohm and 10 pF of gate decoupling
* The flops draw their clock-edge currents from this local decoupling. Fed
* from vdd directly, they bounced vdd by 13.6 mV and put 429 % of ripple on
* the unit output at 2 MHz.
xcontrol_feed vdd vdd_control vss sky130_fd_pr__res_high_po w=10 l=15 $ same filter as the clock generator's
xcontrol_decap_1 vss vdd_control vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate decoupling, 1.7 pF each
xcontrol_decap_2 vss vdd_control vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate decoupling, 1.7 pF each
xcontrol_decap_3 vss vdd_control vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate decoupling, 1.7 pF each
xcontrol_decap_4 vss vdd_control vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate decoupling, 1.7 pF each
xcontrol_decap_5 vss vdd_control vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate decoupling, 1.7 pF each
xcontrol_decap_6 vss vdd_control vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate decoupling, 1.7 pF each

* enable, start-up and ready sequencing
xcontrol vdd_control vss clk rst_n en bandgap_ok run ready bias_ctrl

* reference, clock generator and core
xanalog vdd vss clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal_analog

* estimated wiring between the controller and the rest
cwire_run run vss 10f
cwire_bandgap_ok bandgap_ok vss 10f
.ends hohscal

* Everything but the controller, with run as a port
* Benches that start from a pre-charge drive run directly, because the
* controller's synchronisers would hold run low for the first cycles.
.subckt hohscal_analog vdd vss clk run bandgap_ok iout_unit iout_two_thirds iout_one_third

* reference, bias currents and bandgap_ok
xbandgap vdd vss vbias ibias_ota ibias_casc bandgap_ok bandgap

* clock supply filter, about 500 Ohm and 10 pF of gate decoupling
* The switch drivers draw their edge currents from this local decoupling, so
* the supply of the reference and the mirrors does not bounce at each edge.
xclock_feed vdd vdd_clock vss sky130_fd_pr__res_high_po w=10 l=15
xdecap_1 vss vdd_clock vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_2 vss vdd_clock vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_3 vss vdd_clock vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_4 vss vdd_clock vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_5 vss vdd_clock vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap_6 vss vdd_clock vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch phases
xclock vdd_clock vss clk run phi1 phi2 clock_gen

* drawn core
xcore vdd vss vbias ibias_ota ibias_casc phi1 phi2 bias bias iout_unit iout_two_thirds iout_one_third core

* estimated wiring between blocks
cwire_vbias vbias vss 20f
cwire_ibias_ota ibias_ota vss 20f
cwire_ibias_casc ibias_casc vss 20f
cwire_phi1 phi1 vss 20f
cwire_phi2 phi2 vss 20f
.ends hohscal_analog
