* Hohscal line regulation bench at both ends of the supply range, 10 MHz
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param period={1/fclk}
.param supply_low=1.62 supply_high=1.98
.param supply_end=0
.include precharge.spice
.include parameters.spice

* supply at one end of the range through 10 Ohm
* Each end runs from its own pre-charge and is read after the same 20 us as
* the unit bench. A step between the two ends threw V_BIAS more than 0.1 V
* off and took 45 us to recover at slow_cold.
vsupply supply 0 {supply_end ? supply_high : supply_low}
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

* run each end of the supply range from its own pre-charge
foreach end 0 1
  alterparam supply_end = $end

  * find the expected gate with the clock stopped
  alterparam running = 0
  alterparam preloading = 1
  reset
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
  tran 5n 25u

  * unit output at this end
  if $end > 0
    meas tran supply_after avg v(vdd) from=20u to=25u
    meas tran unit_after avg i(vmeter_unit) from=20u to=25u
  else
    meas tran supply_before avg v(vdd) from=20u to=25u
    meas tran unit_before avg i(vmeter_unit) from=20u to=25u
  end
end
.endc
.end
