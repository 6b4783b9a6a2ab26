* Hohscal power bench at 10 MHz, pre-charged
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param period={1/fclk}
.include precharge_controlled.spice
.include parameters.spice

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

xdut vdd 0 clk rst_n en ready iout_unit iout_two_thirds iout_one_third hohscal
cready ready 0 10f

* output meters into the representative tails
vmeter_unit iout_unit tail_unit 0
vmeter_two_thirds iout_two_thirds tail_two_thirds 0
vmeter_one_third iout_one_third tail_one_third 0
xtails tail_unit tail_two_thirds tail_one_third 0 ota_tails


.control
set num_threads=1
option klu

* find the expected gate with the clock stopped
op
echo "cap_ca = $&v(parameter_cap_ca)"
echo "cap_dw = $&v(parameter_cap_dw)"
echo "precharge_cb = $&v(parameter_cb)"
echo "precharge_wiring = $&v(parameter_top_plate_wiring)"
echo "clock_hz = $&v(parameter_clock_hz)"
let gate_expected = v(xdut.xanalog.xcore.gate)
let bias_expected = v(xdut.xanalog.bias)
set gate_expected = "$&gate_expected"
set bias_expected = "$&bias_expected"

* run the clock from the pre-charge
alterparam preloading = 0
alterparam gate_start = $gate_expected
alterparam bias_start = $bias_expected
reset
save v(vdd) i(vsupply) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)

* Print every 5 ns, as the unit bench does. A 2 ns step took 29 % longer at
* tt for figures within 0.1 %.
tran 5n 20u

* average over the last 100 cycles
meas tran supply_v avg v(vdd) from=10u to=20u
meas tran supply_peak_to_peak pp v(vdd) from=10u to=20u
meas tran supply avg i(vsupply) from=10u to=20u
meas tran unit avg i(vmeter_unit) from=10u to=20u
meas tran two_thirds avg i(vmeter_two_thirds) from=10u to=20u
meas tran one_third avg i(vmeter_one_third) from=10u to=20u

.endc
.end
