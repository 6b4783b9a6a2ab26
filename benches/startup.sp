* Hohscal bandgap start-up from a supply ramp

* Default ramp for a run by hand
.param ramp=1e-5

* Largest time step
* Steps of 2 ns gave the same settling times within 0.6 us. Coarser steps
* can miss the start-up's relaxation and report a settled run.
.param maxstep=20n

* Supply ramp through the source resistance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10

* Block under test
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap

* Consumer diodes and flag load
xload_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_casc ibias_casc ibias_casc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_vbias vbias 0 20f
cload_ok bandgap_ok 0 10f

* Source definition for the log, as node voltages echoed once
vparameter_ramp parameter_ramp 0 {ramp}
vparameter_vdd parameter_vdd 0 {vdd}

* Ramp plus 100 us
.tran {maxstep} {ramp+100u} 0 {maxstep}
.save v(vbias) v(bandgap_ok) v(parameter_ramp) v(parameter_vdd)

.control
set num_threads=1
echo "startup: running ramp plus 100 us"
run
let source_ramp = v(parameter_ramp)[0]
let source_vdd = v(parameter_vdd)[0]
echo "source_ramp = $&source_ramp"
echo "source_vdd = $&source_vdd"
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vbias) v(bandgap_ok)
echo "startup: wrote startup.dat"
.endc

.end
