* Hierarchical core netlist for the device list, test case
.subckt pair vdd out bias cascode
xa drain bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4
xb drain bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4
xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
xc out cascode drain vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
.ends pair
.subckt core vdd vss gate iout
xmirror vdd iout gate cascode pair
xn cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
xcap gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rload iout vss 1k
.ends core
