* Hohscal model start bench, the core through a clock gap and a rate step
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=2e6 fast=20e6
.param gap_start=5.3u gap_end=25.3u step=85.28u stop=125u
.include precharge.spice
.include parameters.spice

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* slow and fast clocks with 100 ps edges
vclock_slow clock_slow 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
vclock_fast clock_fast 0 pulse(0 {vdd} 0 100p 100p {0.5/fast-100p} {1/fast})

* select the slow clock, the gap, the slow clock again and the fast clock
* Each switch-over falls where both clocks are low, so no edge is cut.
bclock clock_source 0 v = time < gap_start ? v(clock_slow) : time < gap_end ? 0 : time < step ? v(clock_slow) : v(clock_fast)
rclock clock_source clk 50

* reference, clock generator and core, with run driven from the pre-charge
xdut vdd 0 clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal_analog

* unit meter into the representative tails
vmeter_unit iout_unit tail_unit 0
xtails tail_unit iout_two_thirds iout_one_third 0 ota_tails

* event times as node voltages, echoed once
vparameter_gap_start parameter_gap_start 0 {gap_start}
vparameter_gap_end parameter_gap_end 0 {gap_end}
vparameter_step parameter_step 0 {step}
vparameter_stop parameter_stop 0 {stop}
vparameter_fast parameter_fast 0 {fast}

.control
set num_threads=1

* find the gate for 2 MHz with the clock stopped
op
echo "clock_hz = $&v(parameter_clock_hz)"
echo "fast_hz = $&v(parameter_fast)"
foreach name gap_start gap_end step stop
  let value = v(parameter_$name)
  echo "$name = $&value"
end
let gate_expected = v(xdut.xcore.gate)
let bias_expected = v(xdut.bias)
set gate_expected = "$&gate_expected"
set bias_expected = "$&bias_expected"

* run the gap and the step from the pre-charge
* The run's length repeats the stop parameter, which the control section cannot read.
alterparam running = 1
alterparam preloading = 0
alterparam gate_start = $gate_expected
alterparam bias_start = $bias_expected
reset
save i(vmeter_unit)
echo "start: running the gap and the step"
tran 5n 125u

* write the unit output on a 5 ns grid
linearize i(vmeter_unit)
set wr_singlescale
set wr_vecnames
wrdata model_start.dat i(vmeter_unit)
echo "start: wrote model_start.dat"
.endc
.end
