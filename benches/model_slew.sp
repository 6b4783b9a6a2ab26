* Hohscal model slew bench, pass gate slew and its coupling to BIAS
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=2e6
.param cb_units=2 cb_width=29.99 cb_length=16.44
.param cb={cb_units*sw_cap_mim_ca*(cb_width+sw_cap_mim_dw*1e6)*(cb_length+sw_cap_mim_dw*1e6)}

* event times and sizes
* The pair input steps 0.4 V, four times what steers the whole tail, so the
* OTA slews with its full current, up from the operating point and later
* down. BIAS steps 0.2 V down between the two, with the pair still steered,
* so that the gate moves by the coupling alone.
.param rise_at=1u bias_at=26u fall_at=34u stop=64u
.param steer=0.4 bias_step=-0.2 hold=10n edge=100n

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* reference and the core, switches open on BIAS
* sense is driven apart from BIAS, so the pair's input can step while the
* compensation path stays closed.
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
vphase1 phi1 0 0
vphase2 phi2 0 {vdd}
xcore vdd 0 vbias ibias_ota ibias_casc phi1 phi2 sense bias iout_unit iout_two_thirds iout_one_third core

* outputs into the representative tails
xtails iout_unit iout_two_thirds iout_one_third 0 ota_tails

* estimated wiring between blocks, as in the top level
cwire_vbias vbias 0 20f
cwire_ibias_ota ibias_ota 0 20f
cwire_ibias_casc ibias_casc 0 20f

* C_B as its mean resistance, for the operating point
requivalent bias 0 {1/(fclk*cb)}

* BIAS held by a large capacitor, so the gate slews against a still BIAS
* 10 nF moves BIAS by 1 mV for each 10 nA us of charge, so M0's few microamperes
* move it by a few tens of millivolts over the run.
chold bias 0 {hold}

* pair input, up then down, each step steering the whole tail
vsteer sense bias pwl(0 0 {rise_at} 0 {rise_at+10n} {steer} {fall_at} {steer} {fall_at+10n} {-steer})

* BIAS step through the hold capacitor between the two slews
ibias_step 0 bias pwl(0 0 {bias_at} 0 {bias_at+1n} {hold*bias_step/edge} {bias_at+edge} {hold*bias_step/edge} {bias_at+edge+1n} 0)

* times and steps as node voltages, echoed once
.include parameters.spice
vparameter_rise parameter_rise 0 {rise_at}
vparameter_bias_at parameter_bias_at 0 {bias_at}
vparameter_fall parameter_fall 0 {fall_at}
vparameter_bias_step parameter_bias_step 0 {bias_step}

.tran 10n {stop}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xcore.gate) v(bias) v(parameter_rise) v(parameter_bias_at) v(parameter_fall) v(parameter_bias_step) v(parameter_clock_hz)
echo "slew: running the pair steps and the BIAS step"
run
foreach name rise bias_at fall bias_step clock_hz
  let value = v(parameter_$name)[0]
  echo "slew_$name = $&value"
end
linearize v(xcore.gate) v(bias)
wrdata model_slew.dat v(xcore.gate) v(bias)
echo "slew: wrote model_slew.dat"
.endc
.end
