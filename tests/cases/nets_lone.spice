* A core with a mistyped net inside its second stage, test case
.subckt stage vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xn out inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends stage
.subckt core vdd vss in out spare
x1 vdd vss in middle stage
x2 vdd vss middle out stage
.ends core
