* A MIM unit without its width, test case
.subckt sc_resistor bias phi1 phi2 vss
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 l=11.03
.ends sc_resistor
