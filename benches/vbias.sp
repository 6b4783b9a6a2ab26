* Hohscal V_BIAS spread bench, bandgap alone, one mismatch sample a run
.include ../cells/bandgap.spice

* Supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* Block under test and its consumer diodes
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
xload_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_casc ibias_casc ibias_casc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_vbias vbias 0 20f

* V_BIAS over the last 10 us, printed in mV
.tran 0.2u 60u
.save v(vbias)

.control
set num_threads=1
echo "vbias: running 60 us"
run
meas tran vbias_v avg v(vbias) from=50u to=60u
let vbias_mv = vbias_v * 1000
print vbias_mv
.endc
.end
