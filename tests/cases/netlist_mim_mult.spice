* MIM units with a multiplier, test case
.subckt sc_resistor bias phi1 phi2 vss
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=20 l=10 m=2
xcb2 top vss sky130_fd_pr__cap_mim_m3_1 w=10 l=20 mult=3
.ends sc_resistor
