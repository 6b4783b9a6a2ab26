* Switched-capacitor resistor
* C_B is two units of 22.21 um, so that ca * (w + dw)^2 * 2 is 2.000 pF at the
* nominal MIM corner. Only the top plate switches, and the bottom plate stays
* on vss in both phases.
.subckt sc_resistor bias phi1 phi2 vss

* charge switch
xs1 bias phi1 top vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 420 Ohm at slow_cold with its source at 0.5 V

* discharge switch
xs2 top phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 420 Ohm at slow_cold with its source on vss

* C_B units, drawn in one column inside a ring of dummies
* Each unit's top-plate metal4 strip adds about 3.7 fF of extracted wiring,
* so C_B takes the fewest units, two. One unit would need 31.47 um, past the
* kit's largest of 30 um.
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ half of C_B, 22.21 um gives 1.000 pF at nominal
xcb2 top vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ half of C_B, 22.21 um gives 1.000 pF at nominal
.ends sc_resistor
