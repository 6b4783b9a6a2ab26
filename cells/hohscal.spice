* Hohscal rate-scaled bias generator
* run comes straight from a port until the controller logic is placed here.
.include bandgap.spice
.include core.spice
.include clock_gen.spice
.subckt hohscal vdd vss clk run bandgap_ok iout_unit iout_two_thirds iout_one_third

* reference, bias currents and bandgap_ok
xbandgap vdd vss vbias ibias_ota ibias_casc bandgap_ok bandgap

* switch phases
xclock vdd vss clk run phi1 phi2 clock_gen

* drawn core
xcore vdd vss vbias ibias_ota ibias_casc phi1 phi2 iout_unit iout_two_thirds iout_one_third core

* estimated wiring between blocks
cwire_vbias vbias vss 20f
cwire_ibias_ota ibias_ota vss 20f
cwire_ibias_casc ibias_casc vss 20f
cwire_phi1 phi1 vss 20f
cwire_phi2 phi2 vss 20f
.ends hohscal
