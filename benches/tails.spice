* Representative OTA tails
* Each part is sized to hold its output at 0.97 V (VDD - 0.65 V) with 7.6 uA at slow_cold,
* one third of the 22.7 uA unit output at 20 MHz.
.subckt ota_tails tail_unit tail_two_thirds tail_one_third vss

* unit output, three parts
xunit1 tail_unit tail_unit vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=2 ad=0.28 as=0.28 pd=2.48 ps=2.48
xunit2 tail_unit tail_unit vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=2 ad=0.28 as=0.28 pd=2.48 ps=2.48
xunit3 tail_unit tail_unit vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=2 ad=0.28 as=0.28 pd=2.48 ps=2.48

* two-thirds output, two parts
xtwo1 tail_two_thirds tail_two_thirds vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=2 ad=0.28 as=0.28 pd=2.48 ps=2.48
xtwo2 tail_two_thirds tail_two_thirds vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=2 ad=0.28 as=0.28 pd=2.48 ps=2.48

* one-third output, one part
xone1 tail_one_third tail_one_third vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=2 ad=0.28 as=0.28 pd=2.48 ps=2.48
.ends ota_tails
