* Hohscal function bench, whole circuit from power-up at 10 MHz
.include ../cells/hohscal.spice
.include cosim.spice
.include tails.spice
.param fclk=10e6
.param period={1/fclk}
.include parameters.spice

* supply ramp of 10 us through 10 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* power-on reset released at 11 us, after the supply ramp, through 50 Ohm
vreset reset_source 0 pwl(0 0 11u 0 11.1u {vdd})
rreset reset_source rst_n 50

* en raised at 20.06 us, while clk is low, through 50 Ohm
venable enable_source 0 pwl(0 0 20.06u 0 20.16u {vdd})
renable enable_source en 50

* whole circuit with the controller as its RTL in Icarus
* As transistors the controller makes each time step about seven times as
* long, so this run would take over an hour at tt. make function-transistors
* records the run with the transistor netlist of cells/bias_ctrl.spice.
xdut vdd 0 clk rst_n en ready iout_unit iout_two_thirds iout_one_third hohscal_cosim
cready ready 0 10f

* output meters into the representative tails
vmeter_unit iout_unit tail_unit 0
vmeter_two_thirds iout_two_thirds tail_two_thirds 0
vmeter_one_third iout_one_third tail_one_third 0
xtails tail_unit tail_two_thirds tail_one_third 0 ota_tails

* averages over the last 50 cycles
* At slow_cold the unit output starts to rise near 50 us and is within
* 0.06 % of its 150 us value from 115 us, so the run ends at 125 us.
.meas tran vbias avg v(xdut.xanalog.vbias) from=120u to=125u
.meas tran unit avg i(vmeter_unit) from=120u to=125u
.meas tran two_thirds avg i(vmeter_two_thirds) from=120u to=125u
.meas tran one_third avg i(vmeter_one_third) from=120u to=125u
.meas tran unit_early avg i(vmeter_unit) from=110u to=115u

.control
set num_threads=1
option klu

* compile the controller's RTL for d_cosim
shell iverilog -g2012 -o bias_ctrl.vvp $ROOT/rtl/bias_ctrl.sv
save v(xdut.xanalog.vbias) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third) v(xdut.bandgap_ok) v(xdut.run) v(ready) v(parameter_cap_ca) v(parameter_cap_dw) v(parameter_clock_hz)
tran 5n 125u

* kit MIM parameters and the clock rate, for C_B * f_CLK * V_BIAS
let cap_ca = v(parameter_cap_ca)[0]
let cap_dw = v(parameter_cap_dw)[0]
let clock_hz = v(parameter_clock_hz)[0]
echo "cap_ca = $&cap_ca"
echo "cap_dw = $&cap_dw"
echo "clock_hz = $&clock_hz"
.endc
.end
