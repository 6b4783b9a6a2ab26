* Rate-scaled bias core
.include ota.spice
.include mirror_bank.spice
.include sc_resistor.spice
.subckt core vdd vss vbias ibias_ota ibias_casc phi1 phi2 iout_unit iout_two_thirds iout_one_third

* error amplifier, gate drive and compensation
xota vdd vss vbias bias bias gate ibias_ota ota

* pass device, gate filter and output mirrors
xmirror vdd vss gate bias ibias_casc iout_unit iout_two_thirds iout_one_third mirror_bank

* switched C_B, the rate-setting resistor
xsc bias phi1 phi2 vss sc_resistor

* hold capacitor C_H, ten units of 31.5 um for 20 pF
xch1 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch2 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch3 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch4 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch5 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch6 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch7 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch8 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch9 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch10 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* estimated wiring inside the core
cwire_gate gate vss 30f
cwire_bias bias vss 30f
.ends core
