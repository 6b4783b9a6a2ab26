* Hohscal line regulation bench, supply stepped from 1.62 to 1.98 V at 10 MHz
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param period={1/fclk}
.param supply_low=1.62 supply_high=1.98
.include precharge.spice
.include parameters.spice

* supply held at the low end, then stepped in 1 us, through 10 Ohm
* The hold and the run are long enough for both windows to settle. At
* slow_cold the unit output recovers from the pre-charge with a time constant
* near 5 us, and from the step, which throws V_BIAS more than 0.1 V off,
* to within 0.01 % in 45 us.
vsupply supply 0 pwl(0 {supply_low} 40u {supply_low} 41u {supply_high})
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges, at the low supply level
vclock clock_source 0 pulse(0 {supply_low} 0 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

xdut vdd 0 clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal_analog

* unit meter into the representative tails
vmeter_unit iout_unit tail_unit 0
xtails tail_unit iout_two_thirds iout_one_third 0 ota_tails


.control
set num_threads=1
option klu

* find the expected gate with the clock stopped
op
echo "cap_ca = $&v(parameter_cap_ca)"
echo "cap_dw = $&v(parameter_cap_dw)"
echo "precharge_cb = $&v(parameter_cb)"
echo "precharge_wiring = $&v(parameter_top_plate_wiring)"
let gate_expected = v(xdut.xcore.gate)
let bias_expected = v(xdut.bias)
set gate_expected = "$&gate_expected"
set bias_expected = "$&bias_expected"

* run the clock from the pre-charge
alterparam running = 1
alterparam preloading = 0
alterparam gate_start = $gate_expected
alterparam bias_start = $bias_expected
reset
save v(vdd) i(vmeter_unit)
tran 5n 90u

* unit output before the step, and 44 us after it once both loops have recovered
meas tran supply_before avg v(vdd) from=35u to=40u
meas tran unit_before avg i(vmeter_unit) from=35u to=40u
meas tran supply_after avg v(vdd) from=85u to=90u
meas tran unit_after avg i(vmeter_unit) from=85u to=90u
.endc
.end
