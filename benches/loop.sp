* Hohscal OTA loop bench, C_B replaced by 1/(f_CLK * C_B)
* The core is wired here from its blocks as in cells/core.spice, so that the
* probe can sit between BIAS and the input pair while Cc stays on BIAS.
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param cb_units=8 cb_side=11.03
.param cb={cb_units*sw_cap_mim_ca*(cb_side+sw_cap_mim_dw*1e6)*(cb_side+sw_cap_mim_dw*1e6)}

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* reference and the core's blocks
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
xota vdd 0 vbias sense bias gate ibias_ota ota
xmirror vdd 0 gate bias ibias_casc iout_unit iout_two_thirds iout_one_third mirror_bank
xtails iout_unit iout_two_thirds iout_one_third 0 ota_tails

* hold capacitor and wiring as in the core and the top level
xch1 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch2 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch3 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch4 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch5 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch6 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch7 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch8 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch9 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch10 bias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire_gate gate 0 30f
cwire_bias bias 0 30f
cwire_vbias vbias 0 20f
cwire_ibias_ota ibias_ota 0 20f
cwire_ibias_casc ibias_casc 0 20f

* switched capacitor as its mean resistance, plus the top-plate wiring it carries
requivalent bias 0 {1/(fclk*cb)}

* double-injection probe, return side bias, forward side the pair's gate
vprobe sense bias dc 0 ac 1
iprobe 0 bias dc 0 ac 0

* corner's C_B as the deck computes it, and the kit's parameters
.meas ac cap_ca param='sw_cap_mim_ca'
.meas ac cap_dw param='sw_cap_mim_dw'
.meas ac deck_cb param='cb'
.meas ac clock_hz param='fclk'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
op
echo "loop_gate = $&v(gate)"
echo "loop_bias = $&v(bias)"
ac dec 40 10 100meg
set voltage_run = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg
let probe_v = {$voltage_run}.v(bias)
let probe_i = i(vprobe)
wrdata loop.dat probe_v probe_i
.endc
.end
