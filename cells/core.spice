* Rate-scaled bias core
.include ota.spice
.include mirror_bank.spice
.include sc_resistor.spice
.subckt core vdd vss vbias ibias_ota ibias_casc phi1 phi2 sense bias iout_unit iout_two_thirds iout_one_third

* error amplifier, gate drive and compensation
* sense is the pair's input, joined to bias one level up. It is a port so that
* the loop bench can break the loop outside the drawn core.
xota vdd vss vbias sense bias gate ibias_ota ota

* pass device, gate filter and output mirrors
xmirror vdd vss gate bias ibias_casc iout_unit iout_two_thirds iout_one_third mirror_bank

* switched C_B, the rate-setting resistor
xsc bias phi1 phi2 vss sc_resistor

* hold capacitor C_H, twelve units of 28.75 um for 20 pF
* The kit draws MIM units of at most 30 um, so twelve 28.75 um units replace ten of 31.5 um.
xch1 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch2 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch3 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch4 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch5 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch6 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch7 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch8 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch9 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch10 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch11 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xch12 bias vss sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
.ends core
