* Folded-cascode error amplifier
* sense feeds the pair side whose branch sets the top mirror, so gate rises with it.
* sense and bias meet at BIAS in the core, and they are apart so that a bench can break
* the loop at the pair alone and keep the compensation path closed.
.subckt ota vdd vss vbias sense bias gate ibias

* bias branches from the reference current (0.5 uA in)
* Every NMOS on ibias is 16 um long, as the folding sinks are, so that their
* currents keep the same ratios at every corner. The widths keep the currents
* of the former 4 um branches at tt.
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ reference diode, 0.5 uA, two fingers of 8 um
xmnt ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=8.7 l=16 ad=2.52 as=2.52 pd=17.98 ps=17.98 $ 0.3 uA for the tail
xmpt ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail diode, same size as the tail
xmnp pcasc ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.09 uA into the PMOS cascode diodes
xmpp1 pcasc pcasc pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ upper half of a 0.42/16 diode, split for the ss model
xmpp2 pstack pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lower half, sets the cascode gate low
xmpn ncasc ptail vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=4 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ 0.2 uA into the NMOS cascode diode
xmnn ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, sets the NMOS cascode gate high

* tail and input pair, wells on the common source
* The input offset sigma must stay within 2.5 mV, and the pair takes 1 mV of
* it. Each side is 96/1 (96 um2), drawn as eight fingers of 12 um. Its
* W/L of 96 holds the pair near weak inversion, so that V_SG stays low enough
* for a 0.5 V input at 1.62 V and -20 C. A longer pair needs a higher V_SG.
xmtail tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 uA tail, mirrors the tail diode 1:1
xmin1 fold1 sense tail tail sky130_fd_pr__pfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=196.64 ps=196.64 $ 96 um2 for 1 mV of offset, W/L of 96 for headroom
xmin2 fold2 vbias tail tail sky130_fd_pr__pfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=196.64 ps=196.64 $ matched to xmin1
xdin1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy finger, array end
xdin2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy finger, array end

* folding sinks and cascodes
* Each sink is 8.6/16, drawn as two fingers of 4.3 um interdigitated with the
* other sink. The sinks run in moderate inversion, where gm/I stays near 20,
* so only their area lowers their share of the offset (0.8 mV).
* The end dummies are 1 um long, so that the outer fingers have a poly
* neighbour as the inner ones do, at a sixteenth of the area.
xmsink1 fold1 ibias vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=16 ad=2.49 as=2.49 pd=18.36 ps=18.36 $ 0.28 uA, 138 um2 for matching
xmsink2 fold2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=16 ad=2.49 as=2.49 pd=18.36 ps=18.36 $ matched to xmsink1
xdsink1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 ad=1.25 as=1.25 pd=9.18 ps=9.18 $ dummy finger, array end
xdsink2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 ad=1.25 as=1.25 pd=9.18 ps=9.18 $ dummy finger, array end
xmnc1 mirror ncasc fold1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short cascode, keeps the fold node fast
xmnc2 gate ncasc fold2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmnc1

* cascoded top mirror, low-voltage form, cascodes 4/1 for drain-source margin at slow_cold
* Each mirror device is 4/8, drawn as two fingers of 2 um interdigitated
* with the other. It keeps the former W/L of 0.5 and so its V_DSAT, and its
* 32 um2 hold its share of the offset near 1 mV. The sense path passes this
* mirror, so its gate capacitance sets a pole inside the loop, and a larger
* mirror costs phase margin at fast_hot, 2 MHz (6/12 gave 2.6 deg less).
xmtop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 32 um2 for matching, small for the mirror pole
xmtop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xmtop1
xdtop1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy finger, array end
xdtop2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy finger, array end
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
