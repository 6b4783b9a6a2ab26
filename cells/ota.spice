* Folded-cascode error amplifier
* sense feeds the pair side whose branch sets the top mirror, so gate rises with it.
* sense and bias meet at BIAS in the core, and they are apart so that a bench can break
* the loop at the pair alone and keep the compensation path closed.
.subckt ota vdd vss vbias sense bias gate ibias

* bias branches from the reference current (0.5 uA in), long 4 um NMOS for matching
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmpt ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp pcasc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmpp1 pcasc pcasc pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpp2 pstack pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpn ncasc ptail vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24
xmnn ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail and input pair, wells on the common source
* The pair is short (L = 0.5 um) because a long PMOS pair has no headroom for
* a 0.5 V input at 1.62 V and -20 C.
xmtail tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin1 fold1 sense tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2 fold2 vbias tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sinks and cascodes
xmsink1 fold1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmsink2 fold2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmnc1 mirror ncasc fold1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc2 gate ncasc fold2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded top mirror, low-voltage form, cascodes 4/1 for drain-source margin at slow_cold
xmtop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc1 mirror pcasc top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc2 gate pcasc top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation from bias into gate, with its own low-pass
* Rz of 200k and Cc of 2 pF put a pole near 400 kHz in the Cc path, and Cg of
* 4 pF ties the gate to vdd at high frequency.
xrz bias comp vss sky130_fd_pr__res_high_po w=0.35 l=215
xcc comp gate sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcg1 gate vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcg2 gate vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends ota
