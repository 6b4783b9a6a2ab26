* Flat core with one device in each operating role, test case
.subckt core vdd vss vbias ibias_ota ibias_casc phi1 phi2 sense bias iout_unit iout_two_thirds iout_one_third
X0 xota_mirror xota_ncasc xota_fold1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 gate xota_ncasc xota_fold2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 xota_top1 xota_pcasc xota_mirror vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X3 gate xota_pcasc xota_top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X4 bias xmirror_cascode xmirror_drain0 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X5 xmirror_drain_unit xmirror_cascode iout_unit vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X6 iout_two_thirds xmirror_cascode xmirror_drain_two vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X7 iout_one_third xmirror_cascode xmirror_drain_one vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X8 xota_fold1 ibias_ota vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4
X9 xota_fold2 ibias_ota vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4
X10 xmirror_cascode ibias_casc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
X11 xota_tail xota_ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
X12 xota_top1 xota_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
X13 xota_top2 xota_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
X14 xmirror_drain0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4
X15 vdd gate xmirror_drain0 vdd sky130_fd_pr__pfet_01v8 w=10 l=4
X16 xmirror_drain_unit xmirror_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4
X17 xmirror_drain_two xmirror_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4
X18 xmirror_drain_one xmirror_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4
X19 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4
Cw0 xota_tail vss 1e-15
.ends core
