* Whole circuit with the controller co-simulated
* The controller runs as rtl/bias_ctrl.sv in Icarus through ngspice's d_cosim,
* which the deck compiles into bias_ctrl.vvp in its run folder first. The
* ports and inner names are those of hohscal, so probes read the same nets.

* truncation tolerance of the other benches
* ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE devices, such
* as the bridges below, which took 1.8 times as many time steps for figures
* within 0.005 %. This option keeps 7.
.option xtrtol=7

.subckt hohscal_cosim vdd vss clk rst_n en ready iout_unit iout_two_thirds iout_one_third

* enable, start-up and ready sequencing, as RTL
abridge_in [clk rst_n en bandgap_ok] [clk_d rst_n_d en_d bandgap_ok_d] logic_in
acontrol [clk_d rst_n_d en_d bandgap_ok_d] [run_d ready_d] controller
abridge_out [run_d ready_d] [run ready] logic_out

* reference, clock generator and core
xanalog vdd vss clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal_analog

* estimated wiring between the controller and the rest, as in hohscal
cwire_run run vss 10f
cwire_bandgap_ok bandgap_ok vss 10f

* one threshold at half the final supply, edges as a sky130_fd_sc_hd flop's
* A band between two thresholds passes x to Icarus on each rising edge, and
* 0 to x to 1 is two posedges there, so the ready count ran at twice the rate.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model controller d_cosim simulation="ivlng" sim_args=["bias_ctrl.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends hohscal_cosim
