* Hohscal unit accuracy bench, pre-charged below and above the expected gate
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6 duty=0.5
.param precharges=2
.param period={1/fclk}
.include precharge.spice
.include parameters.spice

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {duty*period-100p} {period})
rclock clock_source clk 50

xdut vdd 0 clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal_analog

* number of pre-charges, as a node voltage
vparameter_precharges parameter_precharges 0 {precharges}

* unit meter into the representative tails
vmeter_unit iout_unit tail_unit 0
xtails tail_unit iout_two_thirds iout_one_third 0 ota_tails

.control
set num_threads=1
option klu

* run length and averaging window
* The loop starts from the pre-charged gate and settles with a time constant
* near 5 us at slow_cold, 20 MHz, where the two pre-charges still differ by
* 0.21 % after 15 us. The window starts at 20 us, and the pre-charge
* agreement row guards it.
set settle = 25u
set window_start = 20u

* Print every 5 ns, which ngspice also takes as its largest step. The clock
* edges set the steps near them, and 2 ns took about 45 % longer at
* slow_cold, 20 MHz, for figures within 0.003 %.

* find the expected gate with the clock stopped
op
echo "cap_ca = $&v(parameter_cap_ca)"
echo "cap_dw = $&v(parameter_cap_dw)"
echo "precharge_cb = $&v(parameter_cb)"
echo "precharge_wiring = $&v(parameter_top_plate_wiring)"
echo "clock_hz = $&v(parameter_clock_hz)"
echo "precharges = $&v(parameter_precharges)"
set precharges = "$&v(parameter_precharges)"
let gate_below = v(xdut.xcore.gate) - 2m
let gate_above = v(xdut.xcore.gate) + 2m
let gate_expected = v(xdut.xcore.gate)
let bias_expected = v(xdut.bias)
set gate_below = "$&gate_below"
set gate_above = "$&gate_above"
set gate_expected = "$&gate_expected"
set bias_expected = "$&bias_expected"
echo "gate_expected = $&v(xdut.xcore.gate)"

* run the clock from each pre-charge
alterparam running = 1
alterparam preloading = 0
alterparam bias_start = $bias_expected
if $precharges > 1
  * run from the gate below the expected value
  alterparam gate_start = $gate_below
  reset
  save v(xdut.vbias) i(vmeter_unit)
  tran 5n $settle
  meas tran vbias_below avg v(xdut.vbias) from=$window_start to=$settle
  meas tran unit_below avg i(vmeter_unit) from=$window_start to=$settle

  * run from the gate above the expected value
  alterparam gate_start = $gate_above
  reset
  save v(xdut.vbias) i(vmeter_unit)
  tran 5n $settle
  meas tran vbias_above avg v(xdut.vbias) from=$window_start to=$settle
  meas tran unit_above avg i(vmeter_unit) from=$window_start to=$settle
else
  * run once from the expected gate
  * The loop is close to linear over 4 mV of gate, so this run ends near
  * the mean of the two pre-charges. Rows at the other duties use it, and
  * the agreement of the pair is judged at 50 % duty.
  alterparam gate_start = $gate_expected
  reset
  save v(xdut.vbias) i(vmeter_unit)
  tran 5n $settle
  meas tran vbias_expected avg v(xdut.vbias) from=$window_start to=$settle
  meas tran unit_expected avg i(vmeter_unit) from=$window_start to=$settle
end
.endc
.end
