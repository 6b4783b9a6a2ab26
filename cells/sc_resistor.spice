* Switched-capacitor resistor
* C_B is two units of 29.99 by 16.44 um, so that ca * (w + dw) * (l + dw) * 2
* is 2.000 pF at the nominal MIM corner. Only the top plate switches, and the
* bottom plate stays on vss in both phases. benches/parameters.spice declares
* the same units for the benches.
.subckt sc_resistor bias phi1 phi2 vss

* charge switch
xs1 bias phi1 top vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 420 Ohm at slow_cold with its source at 0.5 V

* discharge switch
xs2 top phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 420 Ohm at slow_cold with its source on vss

* C_B units, drawn in one column inside a ring of dummies
* Each unit's top-plate metal4 strip runs along its length and adds about
* 0.2 fF of extracted wiring per um, so C_B takes the fewest units, two, each
* as wide as the kit allows (30 um) and short. One unit would need more than
* 30 um in both sides.
xcb1 top vss sky130_fd_pr__cap_mim_m3_1 w=29.99 l=16.44 $ half of C_B, 1.000 pF at nominal with the strip 16 um long
xcb2 top vss sky130_fd_pr__cap_mim_m3_1 w=29.99 l=16.44 $ half of C_B, 1.000 pF at nominal with the strip 16 um long
.ends sc_resistor
