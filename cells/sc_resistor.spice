* Switched-capacitor resistor
* C_B is 8 units of 11.03 um so that ca*(w+dw)^2*8 is 2.000 pF at the nominal MIM corner.
* Only the top plate (c0) switches; the bottom plate (c1) stays on vss in both phases.
.subckt sc_resistor bias phi1 phi2 vss

* charge switch, 420 Ohm at slow_cold with its source at 0.5 V
xs1 bias phi1 top vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* discharge switch, 420 Ohm at slow_cold with its source on vss
xs2 top phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C_B units, separate instances for the common-centroid array
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb2 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb3 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb4 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb5 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb6 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb7 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb8 top vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* estimated top-plate wiring to the switches
cwire_top top vss 10f
.ends sc_resistor
