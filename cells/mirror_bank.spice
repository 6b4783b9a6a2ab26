* Cascoded output mirror bank
* Every cell is the same PMOS, so the ratios come from cell counts.
* The cells are 40/4 (160 um2, W/L of 10). The area puts the one-third output
* near 0.8 % sigma at 10 MHz, and the cells stay in moderate inversion (gm/I
* near 14 at 10 MHz), so their V_DSAT leaves 80 mV of margin at slow_cold, 20 MHz.
.subckt mirror_bank vdd vss gate bias ibias_casc iout_unit iout_two_thirds iout_one_third

* pass device M0, three cells, drains into its cascodes to bias
xm0a drain0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pass cell, same as the output cells
xm0b drain0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pass cell, same as the output cells
xm0c drain0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pass cell, same as the output cells
xc0a bias cascode drain0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below
xc0b bias cascode drain0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below
xc0c bias cascode drain0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below

* gate filter, pole near 46 kHz at tt, 10 MHz with the six output cells
* R_F is twelve series pieces of 44.09 um that fit beside the drawn array.
* With their contact heads they give the 538 kOhm of a single 540 um resistor.
xrf1 gate filter1 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf2 filter1 filter2 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf3 filter2 filter3 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf4 filter3 filter4 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf5 filter4 filter5 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf6 filter5 filter6 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf7 filter6 filter7 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf8 filter7 filter8 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf9 filter8 filter9 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf10 filter9 filter10 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf11 filter10 filter11 vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array
xrf12 filter11 filtered vss sky130_fd_pr__res_high_po_0p35 l=44.09 $ 44.09 um piece, twelve fit beside the array

* C_F, four MIM units of 15.68 um for the 2.0 pF of one 31.5 um unit
xcf1 filtered vdd sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68 $ 15.68 um unit, four give 2.0 pF
xcf2 filtered vdd sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68 $ 15.68 um unit, four give 2.0 pF
xcf3 filtered vdd sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68 $ 15.68 um unit, four give 2.0 pF
xcf4 filtered vdd sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68 $ 15.68 um unit, four give 2.0 pF

* unit output, three cells
xu1 drain_unit filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output cell, 160 um2 for matching
xu2 drain_unit filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output cell, 160 um2 for matching
xu3 drain_unit filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output cell, 160 um2 for matching
xcu1 iout_unit cascode drain_unit vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below
xcu2 iout_unit cascode drain_unit vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below
xcu3 iout_unit cascode drain_unit vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below

* two-thirds output, two cells
xt1 drain_two filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output cell, 160 um2 for matching
xt2 drain_two filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output cell, 160 um2 for matching
xct1 iout_two_thirds cascode drain_two vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below
xct2 iout_two_thirds cascode drain_two vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below

* one-third output, one cell
xo1 drain_one filtered vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output cell, 160 um2 for matching
xco1 iout_one_third cascode drain_one vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, 20/0.5 keeps V_SG low for the cell below

* dummies at the array ends, held off, cells and cascodes alike
xd1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ dummy cell, two array ends
xd2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ dummy cell, two array ends
xdc1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dummy cascode, two array ends
xdc2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dummy cascode, two array ends

* cascode bias from the reference current (0.5 uA in)
* xpc is 1/8 so that its V_SG exceeds the cascodes' by the cells' V_DSAT plus
* about 80 mV at slow_cold, 20 MHz, with V_BIAS 3 sigma high. The output
* cascodes keep 340 mV of margin there with the outputs at VDD - 0.65 V.
xnb ibias_casc ibias_casc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, 0.5 uA
xnc cascode ibias_casc vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors 0.5 uA into xpc
xpc cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, sets the cascode gate low for the cells

* hold the cascode bias to vdd, so that supply bounce moves it with the sources
xcdc cascode vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 22 um unit, one is enough
.ends mirror_bank
