* Flat core netlist in the form of the extracted core, test case
.subckt core vdd vss gate iout
X0 vdd gate xmirror_drain vdd sky130_fd_pr__pfet_01v8 w=40 l=4
X1 xmirror_drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4
X2 iout cascode xmirror_drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
X3 gate vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends core
