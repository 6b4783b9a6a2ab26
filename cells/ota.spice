* Folded-cascode error amplifier
* sense feeds the pair side whose branch sets the top mirror, so gate rises with it.
* sense and bias meet at BIAS in the core, and they are apart so that a bench can break
* the loop at the pair alone and keep the compensation path closed.
.subckt ota vdd vss vbias sense bias gate ibias

* bias branches from the reference current (0.5 uA in), long 4 um NMOS for matching
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, 0.5 uA
xmnt ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 0.6 of the reference, 0.3 uA for the tail
xmpt ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail diode, same size as the tail
xmnp pcasc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 0.1 uA into the PMOS cascode diodes
xmpp1 pcasc pcasc pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ upper half of a 0.42/16 diode, split for the ss model
xmpp2 pstack pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lower half, sets the cascode gate low
xmpn ncasc ptail vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ 0.1 uA into the NMOS cascode diode
xmnn ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, sets the NMOS cascode gate high

* tail and input pair, wells on the common source
* The pair is short (L = 0.5 um) because a long PMOS pair has no headroom for
* a 0.5 V input at 1.62 V and -20 C. Each side is drawn as two fingers of 2 um.
xmtail tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 uA tail, mirrors the tail diode 1:1
xmin1 fold1 sense tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short pair for headroom, W for weak inversion
xmin2 fold2 vbias tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmin1

* folding sinks and cascodes
* Each sink is drawn as two fingers of 1.2 um, interdigitated with the other sink.
xmsink1 fold1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 0.3 uA, twice the half tail
xmsink2 fold2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ matched to xmsink1
xmnc1 mirror ncasc fold1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short cascode, keeps the fold node fast
xmnc2 gate ncasc fold2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmnc1

* cascoded top mirror, low-voltage form, cascodes 4/1 for drain-source margin at slow_cold
xmtop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror matching
xmtop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmtop1
xmpc1 mirror pcasc top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for low V_DSAT at slow_cold
xmpc2 gate pcasc top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmpc1

* compensation from bias into gate, with its own low-pass
* Cc of 3.65 pF sets the loop's crossover and splits it from the BIAS pole,
* and Rz of 236k filters the clock ripple that Cc carries to the gate. Above
* the Rz-Cc corner the gate ripple is 1/(2 pi f Rz Cg), so Rz * Cg stays at
* its former 200k * 4 pF while Cc grows. Cg ties the gate to vdd.
* Rz is four series pieces of 58.3 um, as drawn, for 236k at tt.
xrz1 bias rz1 vss sky130_fd_pr__res_high_po_0p35 l=58.3 $ Rz piece 1 of 4
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po_0p35 l=58.3 $ Rz piece 2 of 4
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po_0p35 l=58.3 $ Rz piece 3 of 4
xrz4 rz3 comp vss sky130_fd_pr__res_high_po_0p35 l=58.3 $ Rz piece 4 of 4

* The Cc units have their top plate on gate, so that all four top plates share one net.
xcc1 gate comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc half, largest unit the kit draws
xcc2 gate comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc half
xcg1 gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cg half, with Rz sets the gate ripple
xcg2 gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cg half
.ends ota
