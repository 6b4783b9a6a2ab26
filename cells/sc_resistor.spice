* Switched-capacitor resistor
* C_B is four units of 15.66 um, so that ca * (w + dw)^2 * 4 is 2.000 pF at the
* nominal MIM corner. Only the top plate switches, and the bottom plate stays
* on vss in both phases.
.subckt sc_resistor bias phi1 phi2 vss

* charge switch
xs1 bias phi1 top vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 420 Ohm at slow_cold with its source at 0.5 V

* discharge switch
xs2 top phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 420 Ohm at slow_cold with its source on vss

* C_B units, drawn in the middle of a ring of dummies
* Four large units carry less extracted top-plate wiring than eight small ones.
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ quarter of C_B
xcb2 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ quarter of C_B
xcb3 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ quarter of C_B
xcb4 top vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ quarter of C_B
.ends sc_resistor
