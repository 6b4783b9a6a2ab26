* flat core with wiring on the top plate, test case
.subckt core vdd vss bias phi1 phi2
X6 xsc_top vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X42 vss phi2 xsc_top vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw21 bias xsc_top 8e-16
Cw137 phi1 xsc_top 0.2f
Cw193 vss xsc_top 3e-14
Cw200 vss bias 5e-14
.ends core
.subckt other a b
C1 xsc_top b 1p
.ends other
