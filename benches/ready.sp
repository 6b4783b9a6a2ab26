* Hohscal ready bench, 1 ms supply ramp at 20 MHz
.include ../cells/hohscal.spice
.include cosim.spice
.include tails.spice
.param fclk=20e6 ramp=1m
.param period={1/fclk}
.include parameters.spice

* stop 4400 cycles after the rst_n release, which comes later at a low supply
.param stop={ramp*1.4/vdd + 4400*period}

* supply ramp through 10 Ohm
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges, running from the start
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* power-on reset released as the supply passes 1.4 V
vreset reset_source 0 pwl(0 0 {ramp*1.4/vdd} 0 {ramp*1.4/vdd+100n} {vdd})
rreset reset_source rst_n 50

* en follows the supply, as from the chip's own logic
venable enable_source 0 pwl(0 0 {ramp} {vdd})
renable enable_source en 50

* whole circuit with the controller as its RTL in Icarus
* This run lasts 21,200 clock cycles. The controller's 700 transistors take
* about 1.5 s of CPU a cycle in the whole circuit, against 0.4 s for the
* rest, so this record co-simulates rtl/bias_ctrl.sv.
xdut vdd 0 clk rst_n en ready iout_unit iout_two_thirds iout_one_third hohscal_cosim
cready ready 0 10f

* output meters into the representative tails
vmeter_unit iout_unit tail_unit 0
vmeter_two_thirds iout_two_thirds tail_two_thirds 0
vmeter_one_third iout_one_third tail_one_third 0
xtails tail_unit tail_two_thirds tail_one_third 0 ota_tails

vparameter_ramp parameter_ramp 0 {ramp}
vparameter_stop parameter_stop 0 {stop}
.tran 5n {stop}

.control
set num_threads=1
option klu

* compile the controller's RTL for d_cosim
shell iverilog -g2012 -o bias_ctrl.vvp $ROOT/rtl/bias_ctrl.sv
save v(vdd) v(ready) v(xdut.bandgap_ok) v(xdut.run) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third) v(parameter_ramp) v(parameter_clock_hz)
echo "ready: running the supply ramp"
run
let source_ramp = v(parameter_ramp)[0]
let clock_hz = v(parameter_clock_hz)[0]
echo "source_ramp = $&source_ramp"
echo "clock_hz = $&clock_hz"

* write the waveforms on a 10 ns grid
linearize v(vdd) v(ready) v(xdut.bandgap_ok) v(xdut.run) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)
set wr_singlescale
set wr_vecnames
wrdata ready.dat v(vdd) v(ready) v(xdut.bandgap_ok) v(xdut.run) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)
echo "ready: wrote ready.dat"
.endc
.end
