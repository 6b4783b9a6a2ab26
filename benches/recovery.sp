* Hohscal recovery bench, 20 us clock gap and a 2 to 20 MHz step
.include ../cells/hohscal.spice
.include cosim.spice
.include tails.spice
.param fclk=2e6 fast=20e6
.param gap_start=150.3u gap_end=170.3u step=300.28u stop=360u
.include parameters.spice

* supply ramp of 10 us through 10 Ohm, reset released at 11 us, en at 12 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vreset reset_source 0 pwl(0 0 11u 0 11.1u {vdd})
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 12.06u 0 12.16u {vdd})
renable enable_source en 50

* slow and fast clocks with 100 ps edges
vclock_slow clock_slow 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
vclock_fast clock_fast 0 pulse(0 {vdd} 0 100p 100p {0.5/fast-100p} {1/fast})

* select the slow clock, the gap and the fast clock
* Each switch-over falls where both clocks are low, so no edge is cut.
bclock clock_source 0 v = time < gap_start ? v(clock_slow) : time < gap_end ? 0 : time < step ? v(clock_slow) : v(clock_fast)
rclock clock_source clk 50

* whole circuit with the controller as its RTL in Icarus, as in ready.sp
xdut vdd 0 clk rst_n en ready iout_unit iout_two_thirds iout_one_third hohscal_cosim
cready ready 0 10f

* output meters into the representative tails
vmeter_unit iout_unit tail_unit 0
vmeter_two_thirds iout_two_thirds tail_two_thirds 0
vmeter_one_third iout_one_third tail_one_third 0
xtails tail_unit tail_two_thirds tail_one_third 0 ota_tails

vparameter_gap_start parameter_gap_start 0 {gap_start}
vparameter_gap_end parameter_gap_end 0 {gap_end}
vparameter_step parameter_step 0 {step}
vparameter_stop parameter_stop 0 {stop}
.tran 5n {stop} 0 20n

.control
set num_threads=1
option klu

* compile the controller's RTL for d_cosim
shell iverilog -g2012 -o bias_ctrl.vvp $ROOT/rtl/bias_ctrl.sv
save v(clk) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third) v(parameter_gap_start) v(parameter_gap_end) v(parameter_step) v(parameter_stop)
echo "recovery: running the gap and the step"
run
foreach name gap_start gap_end step stop
  let value = v(parameter_$name)[0]
  echo "$name = $&value"
end

* write the outputs on a 5 ns grid
linearize v(clk) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)
set wr_singlescale
set wr_vecnames
wrdata recovery.dat v(clk) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)
echo "recovery: wrote recovery.dat"
.endc
.end
