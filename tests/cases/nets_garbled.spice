* A core with an instance that names no nets, test case
.subckt core vdd vss
x1 stage
.ends core
