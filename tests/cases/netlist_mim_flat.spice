* Flat core netlist in the form of the extracted core, test case
.subckt core vdd vss vbias ibias_ota ibias_casc phi1 phi2 sense bias iout_unit iout_two_thirds iout_one_third
X0 xsc_top vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 bias vss sky130_fd_pr__cap_mim_m3_1 l=28.75 w=28.75
X3 xsc_top vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X4 vss xsc_top sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 xsc_top phi1 bias vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X6 xsc_top vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03 m=2
Cw9 xsc_top vss 4.1e-14
.ends core
