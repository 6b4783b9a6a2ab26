* Hohscal OTA loop bench, C_B replaced by 1/(f_CLK * C_B)
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param cb_units=2 cb_width=29.99 cb_length=16.44
.param cb={cb_units*sw_cap_mim_ca*(cb_width+sw_cap_mim_dw*1e6)*(cb_length+sw_cap_mim_dw*1e6)}

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* reference and the core, switches open on BIAS
* phi1 low opens the charge switch, so C_B leaves BIAS, and phi2 high holds its
* top plate on ground. The resistor below then stands in for C_B.
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
vphase1 phi1 0 0
vphase2 phi2 0 {vdd}
xcore vdd 0 vbias ibias_ota ibias_casc phi1 phi2 sense bias iout_unit iout_two_thirds iout_one_third core

* output meters into the representative tails, read for the model's mirror gains
vmeter_unit iout_unit tail_unit 0
vmeter_two_thirds iout_two_thirds tail_two_thirds 0
vmeter_one_third iout_one_third tail_one_third 0
xtails tail_unit tail_two_thirds tail_one_third 0 ota_tails

* estimated wiring between blocks, as in the top level
cwire_vbias vbias 0 20f
cwire_ibias_ota ibias_ota 0 20f
cwire_ibias_casc ibias_casc 0 20f

* switched capacitor as its mean resistance
requivalent bias 0 {1/(fclk*cb)}

* double-injection probe outside the core, return side bias, forward side sense
vprobe sense bias dc 0 ac 1
iprobe 0 bias dc 0 ac 0

* corner's C_B as the deck computes it, and the kit's parameters
.include parameters.spice
vparameter_cb parameter_cb 0 {cb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
op
echo "cap_ca = $&v(parameter_cap_ca)"
echo "cap_dw = $&v(parameter_cap_dw)"
echo "deck_cb = $&v(parameter_cb)"
echo "clock_hz = $&v(parameter_clock_hz)"
echo "loop_gate = $&v(xcore.gate)"
echo "loop_bias = $&v(bias)"
echo "loop_vbias = $&v(vbias)"
echo "loop_unit = $&i(vmeter_unit)"
echo "loop_two_thirds = $&i(vmeter_two_thirds)"
echo "loop_one_third = $&i(vmeter_one_third)"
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
