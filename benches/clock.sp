Clock generator bench, gaps, hold with run low, supply current

* Set clock rate and run edge
.param fclk = 20e6
.param tper = {1/fclk}
.param trun = {2*tper}
.param tstop = {12*tper}
.param tmeas = {5*tper}

* Feed supply through 10 Ohm
vsup vdd_src 0 dc {vdd}
rsup vdd_src vdd 10

* Drive clk through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {tper/10} 100p 100p {tper/2-100p} {tper})
rclk clk_src clk 50

* Raise run after two periods
vrun run_src 0 pulse(0 {vdd} {trun} 100p 100p {tstop} {2*tstop})
rrun run_src run 50

* Place clock generator
xdut vdd 0 clk run phi1 phi2 clock_gen

* Load phi1 with switch gates
x1a 0 phi1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
x1b 0 phi1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
c1 phi1 0 20f

* Load phi2 with switch gates
x2a 0 phi2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2b 0 phi2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
c2 phi2 0 20f

* Measure gaps three periods after run
.meas tran gap12_s trig v(phi1) val={vdd/2} fall=1 td={tmeas} targ v(phi2) val={vdd/2} rise=1 td={tmeas}
.meas tran gap21_s trig v(phi2) val={vdd/2} fall=1 td={tmeas} targ v(phi1) val={vdd/2} rise=1 td={tmeas}
.meas tran gap12_ns param='gap12_s*1e9'
.meas tran gap21_ns param='gap21_s*1e9'
.meas tran gap_min_ns param='min(gap12_ns, gap21_ns)'
.meas tran gap_max_ns param='max(gap12_ns, gap21_ns)'

* Check hold while run is low
.meas tran phi1_max_v max v(phi1) from=1n to={trun}
.meas tran phi2_min_v min v(phi2) from=1n to={trun}
.meas tran hold_ok param='(phi1_max_v < 0.1*vdd) && (phi2_min_v > 0.9*vdd) ? 1 : 0'

* Measure edges at the load
.meas tran phi1_rise_s trig v(phi1) val={0.1*vdd} rise=1 td={tmeas} targ v(phi1) val={0.9*vdd} rise=1 td={tmeas}
.meas tran phi1_fall_s trig v(phi1) val={0.9*vdd} fall=1 td={tmeas} targ v(phi1) val={0.1*vdd} fall=1 td={tmeas}
.meas tran phi2_rise_s trig v(phi2) val={0.1*vdd} rise=1 td={tmeas} targ v(phi2) val={0.9*vdd} rise=1 td={tmeas}
.meas tran phi2_fall_s trig v(phi2) val={0.9*vdd} fall=1 td={tmeas} targ v(phi2) val={0.1*vdd} fall=1 td={tmeas}
.meas tran phi1_rise_ns param='phi1_rise_s*1e9'
.meas tran phi1_fall_ns param='phi1_fall_s*1e9'
.meas tran phi2_rise_ns param='phi2_rise_s*1e9'
.meas tran phi2_fall_ns param='phi2_fall_s*1e9'

* Average supply over eight periods
.meas tran supply_a avg i(vsup) from={4*tper} to={tstop}
.meas tran supply_ua param='-supply_a*1e6'

* Keep only measured nodes
.save v(phi1) v(phi2) i(vsup)
.tran 10p {tstop}

.control
set num_threads=1
echo clock bench starts with twelve periods and run rising after two
.endc

.end
