* Hohscal model start bench, the core from cold, through a clock gap and a rate step
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=2e6 fast=20e6
.param ramp=10u
.param gap_start=90.3u gap_end=110.3u step=155.28u stop=195u
.include parameters.spice

* run rises as the supply crosses 1.62 V, where the model's power turns valid
.param run_at={ramp*min(1, 1.62/vdd)}

* supply ramp from cold through 10 Ohm
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10

* run rises in 100 ps at the supply's crossing and follows the supply's ramp from there
vrun run_source 0 pwl(0 0 {run_at} 0 {run_at+100p} {vdd*min(1, (run_at+100p)/ramp)} {ramp+200p} {vdd})
rrun run_source run 50

* slow and fast clocks with 100 ps edges, the fast one from its first edge after the step
* Start the fast clock late, because ngspice sets a breakpoint at every edge
* of a pulse source, selected or not. From time zero its 25 ns edges held the
* whole start from cold to about 1.3 ns a step.
.param fast_start={ceil(step*fast)/fast}
vclock_slow clock_slow 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
vclock_fast clock_fast 0 pulse(0 {vdd} {fast_start} 100p 100p {0.5/fast-100p} {1/fast})

* select the slow clock, the gap, the slow clock again and the fast clock
* Each switch-over falls where both clocks are low, so no edge is cut. The
* clock swings with the supply while it ramps.
bclock clock_source 0 v = (time < gap_start ? v(clock_slow) : time < gap_end ? 0 : time < step ? v(clock_slow) : v(clock_fast)) * min(1, time / ramp)
rclock clock_source clk 50

* reference, clock generator and core, all starting cold
xdut vdd 0 clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal_analog

* unit meter into the representative tails
vmeter_unit iout_unit tail_unit 0
xtails tail_unit iout_two_thirds iout_one_third 0 ota_tails

* supply, run and event times as node voltages, echoed once
vparameter_ramp parameter_ramp 0 {ramp}
vparameter_vdd parameter_vdd 0 {vdd}
vparameter_run_at parameter_run_at 0 {run_at}
vparameter_gap_start parameter_gap_start 0 {gap_start}
vparameter_gap_end parameter_gap_end 0 {gap_end}
vparameter_step parameter_step 0 {step}
vparameter_stop parameter_stop 0 {stop}
vparameter_fast parameter_fast_hz 0 {fast}

.tran 5n {stop}

.control
set num_threads=1
option klu
save i(vmeter_unit) v(parameter_clock_hz) v(parameter_ramp) v(parameter_vdd) v(parameter_run_at) v(parameter_gap_start) v(parameter_gap_end) v(parameter_step) v(parameter_stop) v(parameter_fast_hz)
echo "start: running the start from cold, the gap and the step"
run
foreach name clock_hz ramp vdd run_at gap_start gap_end step stop fast_hz
  let value = v(parameter_$name)[0]
  echo "$name = $&value"
end

* write the unit output on a 5 ns grid
linearize i(vmeter_unit)
set wr_singlescale
set wr_vecnames
wrdata model_start.dat i(vmeter_unit)
echo "start: wrote model_start.dat"
.endc
.end
