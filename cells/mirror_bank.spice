* Cascoded output mirror bank
* Every cell is the same PMOS (40/2.5, about 100 um2 for matching) so ratios come from cell counts.
.subckt mirror_bank vdd vss gate bias ibias_casc iout_unit iout_two_thirds iout_one_third

* pass device M0, three cells, drains into its cascodes to bias
xm0a drain0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm0b drain0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm0c drain0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc0a bias cascode drain0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc0b bias cascode drain0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc0c bias cascode drain0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gate filter, pole near 60 kHz with the six output cells
xrf gate filtered vss sky130_fd_pr__res_high_po w=0.35 l=540
xcf filtered vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* unit output, three cells
xu1 drain_unit filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xu2 drain_unit filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xu3 drain_unit filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcu1 iout_unit cascode drain_unit vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcu2 iout_unit cascode drain_unit vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcu3 iout_unit cascode drain_unit vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* two-thirds output, two cells
xt1 drain_two filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2 drain_two filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xct1 iout_two_thirds cascode drain_two vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xct2 iout_two_thirds cascode drain_two vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* one-third output, one cell
xo1 drain_one filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xco1 iout_one_third cascode drain_one vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* dummies at the array ends, held off
xd1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode bias from the reference current (0.5 uA in)
xnb ibias_casc ibias_casc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc cascode ibias_casc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the cascode bias to vdd, so that supply bounce moves it with the sources
xcdc cascode vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends mirror_bank
