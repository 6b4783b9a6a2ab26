* Hohscal model pass bench, pass device law, stopped and cold levels and gate filter
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6 slow=2e6 fast=20e6
.param ramp=10u
* point 0 is the nominal rate, 1 the slowest, 2 the fastest and 3 the stopped clock
.param point=0
.param rate={point == 1 ? slow : point == 2 ? fast : point == 3 ? 1e-3 : fclk}
.param cb_units=2 cb_width=29.99 cb_length=16.44
.param cb={cb_units*sw_cap_mim_ca*(cb_width+sw_cap_mim_dw*1e6)*(cb_length+sw_cap_mim_dw*1e6)}

* supply through 10 Ohm, with a ramp from cold for the transient
* The operating points take the dc value, and the transient starts from the
* ramp's zero.
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10

* reference and the core, switches open on BIAS
* phi1 low opens the charge switch, so C_B leaves BIAS, and phi2 high holds its
* top plate on ground, as while the clock is stopped or run is low. The
* resistor below stands in for C_B at the rate that the control section sets.
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
vphase1 phi1 0 0
vphase2 phi2 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xcore vdd 0 vbias ibias_ota ibias_casc phi1 phi2 bias bias iout_unit iout_two_thirds iout_one_third core

* outputs into the representative tails
xtails iout_unit iout_two_thirds iout_one_third 0 ota_tails

* estimated wiring between blocks, as in the top level
cwire_vbias vbias 0 20f
cwire_ibias_ota ibias_ota 0 20f
cwire_ibias_casc ibias_casc 0 20f

* switched capacitor as its mean resistance
* The stopped clock's rate of 1 mHz leaves 5e14 Ohm.
requivalent bias 0 {1/(rate*cb)}

* small-signal drive of BIAS for the filter run
iprobe 0 bias dc 0 ac 1n

* rates and C_B as node voltages, echoed once
.include parameters.spice
vparameter_cb parameter_cb 0 {cb}
vparameter_slow parameter_slow 0 {slow}
vparameter_fast parameter_fast 0 {fast}
vparameter_ramp parameter_ramp 0 {ramp}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* gate and BIAS at the nominal rate
op
echo "deck_cb = $&v(parameter_cb)"
echo "clock_hz = $&v(parameter_clock_hz)"
echo "pass_gate = $&v(xcore.gate)"
echo "pass_bias = $&v(bias)"
echo "pass_vbias = $&v(vbias)"
let pass_current = v(bias) * v(parameter_clock_hz) * v(parameter_cb)
echo "pass_current = $&pass_current"

* gate filter from gate to the output cells' gates
ac dec 40 100 10meg
let filter_gain = mag(v(FILTER_NODE) / v(xcore.gate))
wrdata model_filter.dat filter_gain

* gate and BIAS at the slowest rate
alterparam point = 1
reset
op
echo "slow_hz = $&v(parameter_slow)"
echo "slow_gate = $&v(xcore.gate)"
let slow_current = v(bias) * v(parameter_slow) * v(parameter_cb)
echo "slow_current = $&slow_current"

* gate and BIAS at the fastest rate
alterparam point = 2
reset
op
echo "fast_hz = $&v(parameter_fast)"
echo "fast_gate = $&v(xcore.gate)"
let fast_current = v(bias) * v(parameter_fast) * v(parameter_cb)
echo "fast_current = $&fast_current"

* gate and BIAS with the clock stopped
alterparam point = 3
reset
op
echo "stopped_gate = $&v(xcore.gate)"
echo "stopped_bias = $&v(bias)"

* gate and BIAS at the end of the supply ramp from cold, clock stopped
let ramp_end = v(parameter_ramp)
echo "cold_ramp = $&ramp_end"
save v(xcore.gate) v(bias)
tran 5n $&ramp_end
let cold_gate = v(xcore.gate)[length(v(xcore.gate)) - 1]
let cold_bias = v(bias)[length(v(bias)) - 1]
echo "cold_gate = $&cold_gate"
echo "cold_bias = $&cold_bias"
.endc
.end
