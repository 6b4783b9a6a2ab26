* Hohscal output match bench at 10 MHz, pre-charged, one mismatch sample a run
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6 duty=0.5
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

* output meters into the representative tails
vmeter_unit iout_unit tail_unit 0
vmeter_two_thirds iout_two_thirds tail_two_thirds 0
vmeter_one_third iout_one_third tail_one_third 0
xtails tail_unit tail_two_thirds tail_one_third 0 ota_tails


.control
set num_threads=1
option klu

* find this sample's gate with the clock stopped
op
echo "cap_ca = $&v(parameter_cap_ca)"
echo "cap_dw = $&v(parameter_cap_dw)"
echo "precharge_cb = $&v(parameter_cb)"
echo "precharge_wiring = $&v(parameter_top_plate_wiring)"
echo "clock_hz = $&v(parameter_clock_hz)"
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
save v(xdut.vbias) i(vmeter_unit) i(vmeter_two_thirds) i(vmeter_one_third)
tran 5n 10u

* average over the last 50 cycles
* The ratios follow the mirror cells at once. The unit starts from this
* sample's settled gate, since the operating point holds its offsets.
meas tran vbias avg v(xdut.vbias) from=5u to=10u
meas tran unit avg i(vmeter_unit) from=5u to=10u
meas tran two_thirds avg i(vmeter_two_thirds) from=5u to=10u
meas tran one_third avg i(vmeter_one_third) from=5u to=10u
.endc
.end
