* Hohscal output ripple bench at 2 MHz, pre-charged
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=2e6
.param period={1/fclk}
.include precharge.spice
.include parameters.spice

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* clock through 50 Ohm with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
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
save i(vmeter_unit)
tran 2n 30u

* ripple over the last ten cycles
meas tran unit avg i(vmeter_unit) from=25u to=30u
meas tran unit_peak_to_peak pp i(vmeter_unit) from=25u to=30u
.endc
.end
