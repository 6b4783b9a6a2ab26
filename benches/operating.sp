* Hohscal operating point at the corner's current, V_BIAS nominal and 3 sigma off
* benches/operating.tcl completes this deck with the simulated netlist.
.include ../cells/bandgap.spice
.include ../cells/core.spice
.include tails.spice
.include parameters.spice
.param fclk=10e6
.param cb_units=2 cb_width=29.99 cb_length=16.44
.param cb={cb_units*sw_cap_mim_ca*(cb_width+sw_cap_mim_dw*1e6)*(cb_length+sw_cap_mim_dw*1e6)}

* V_BIAS shift of the bench fixture, set from the control section
.param vbias_shift=0

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* reference, and V_BIAS through the bench's shift source
* The shift source is a bench fixture, not part of the product.
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
vshift vbias_core vbias {vbias_shift}

* switches as run low holds them
* phi1 low opens the charge switch and phi2 high holds the top plate of C_B
* on ground, so the resistor below stands in for C_B.
vphase1 phi1 0 0
vphase2 phi2 0 {vdd}
xcore vdd 0 vbias_core ibias_ota ibias_casc phi1 phi2 bias bias iout_unit iout_two_thirds iout_one_third core
xtails iout_unit iout_two_thirds iout_one_third 0 ota_tails

* corner's C_B as the deck computes it
vparameter_cb parameter_cb 0 {cb}

* estimated wiring between blocks, as in the top level
cwire_vbias vbias 0 20f
cwire_ibias_ota ibias_ota 0 20f
cwire_ibias_casc ibias_casc 0 20f

* switched capacitor as its mean resistance, with the corner's C_B
requivalent bias 0 {1/(fclk*cb)}

* start near the expected BIAS
.nodeset v(bias)=0.5

.control
set num_threads=1

* V_BIAS cases: nominal, 3 sigma high and 3 sigma low
* vbias_sigma is the vbias_mismatch figure (30 samples at tt). Update it when
* that row moves, so that the shifted runs stay at 3 sigma.
set vbias_sigma = 4.84m
let shift_high = 3 * $vbias_sigma
let shift_low = -3 * $vbias_sigma
set shifts = ( 0 "$&shift_high" "$&shift_low" )
set suffixes = ( "" _high _low )
set millivolt_suffixes = ( _mv _high_mv _low_mv )
set microamp_suffixes = ( _ua _high_ua _low_ua )
set index = 0
foreach shift $shifts
  let next = $index + 1
  set index = "$&next"
  set suffix = "$suffixes[$index]"
  set mv = "$millivolt_suffixes[$index]"
  set ua = "$microamp_suffixes[$index]"
  alterparam vbias_shift = $shift
  reset
  op
  echo "operating$suffix: fclk $&v(parameter_clock_hz) Hz, V_BIAS shifted by $shift V"
  echo "operating_bias$suffix = $&v(bias)"
  echo "operating_vbias$suffix = $&v(vbias_core)"
  echo "operating_ready$suffix = $&v(bandgap_ok)"
  let cb_pf = v(parameter_cb) * 1e12
  echo "operating_cb_pf$suffix = $&cb_pf"

  * ---- device and inner-net reads ----
  * benches/operating.tcl writes this section from the simulated netlist. It
  * sets gate, tail, fold, top, sink_cascode_vdsat, source_cascode_vdsat,
  * pass_current, cascode_worst and source_worst.
  * ---- end of device and inner-net reads ----

  * worst margins in mV
  let cascode_margin_mv = cascode_worst * 1000
  let source_margin_mv = source_worst * 1000
  echo "cascode_margin$mv = $&cascode_margin_mv"
  echo "source_margin$mv = $&source_margin_mv"

  * pass gate and current
  let pass_ua = pass_current * 1e6
  echo "operating_gate$suffix = $&gate"
  echo "pass_current$ua = $&pass_ua"

  * headroom of the first stage, finding 7 of the design review
  * The floor is the lowest gate at which the output's NMOS cascode stays
  * saturated, and the ceiling the highest at which its PMOS cascode does.
  let tail_vsd_mv = (v(vdd) - tail) * 1000
  let gate_floor_margin_mv = (gate - fold - abs(sink_cascode_vdsat)) * 1000
  let gate_ceiling_margin_mv = (top - abs(source_cascode_vdsat) - gate) * 1000
  echo "tail_vsd$mv = $&tail_vsd_mv"
  echo "gate_floor_margin$mv = $&gate_floor_margin_mv"
  echo "gate_ceiling_margin$mv = $&gate_ceiling_margin_mv"
end
.endc
.end
