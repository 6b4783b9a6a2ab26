* The cells of a bench, test case
.subckt sc_resistor bias phi1 phi2 vss
xs1 bias phi1 top vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb2 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb3 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb4 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb5 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb6 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb7 top vss sky130_fd_pr__cap_mim_m3_1
+ w=11.03 l=11.03
xcb8 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends sc_resistor
.subckt core bias vss
xch1 bias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends core
