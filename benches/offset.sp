* Hohscal OTA input offset bench, unity feedback through the core's own loop
.include ../cells/bandgap.spice
.include ../cells/core.spice
.include tails.spice
.include parameters.spice
.param fclk=10e6

* supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* reference and core, sense on BIAS as in the top level
* phi1 low opens the charge switch and phi2 high holds the top plate of C_B
* on ground, so the resistor below stands in for C_B. The OTA then holds
* BIAS at V_BIAS through M0, and BIAS - V_BIAS is its input-referred offset.
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
vphase1 phi1 0 0
vphase2 phi2 0 {vdd}
xcore vdd 0 vbias ibias_ota ibias_casc phi1 phi2 bias bias iout_unit iout_two_thirds iout_one_third core
xtails iout_unit iout_two_thirds iout_one_third 0 ota_tails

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

* operating point of this sample
op
echo "offset: operating point at fclk $&v(parameter_clock_hz) Hz"
echo "offset_vbias = $&v(vbias)"
echo "offset_bias = $&v(bias)"
echo "offset_gate = $&v(xcore.gate)"

* offset of BIAS from V_BIAS in mV
let input_offset_mv = (v(bias) - v(vbias)) * 1000
echo "input_offset_mv = $&input_offset_mv"
.endc
.end
