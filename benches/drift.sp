* Hohscal V_BIAS drift bench, bandgap alone at eight temperatures
* The corner sets the process, supply and passives. The temperature steps
* from -20 to 85 C in 15 C steps, one 60 us transient each.
.include ../cells/bandgap.spice

* Supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* Block under test and its consumer diodes
xbandgap vdd 0 vbias ibias_ota ibias_casc bandgap_ok bandgap
xload_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_casc ibias_casc ibias_casc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_vbias vbias 0 20f

.tran 0.2u 60u
.save v(vbias)

.control
set num_threads=1
echo "temperature vbias" > drift.dat

* Run each temperature and keep the last 10 us average
foreach temperature -20 -5 10 25 40 55 70 85
  option temp = $temperature
  run
  meas tran vbias_at avg v(vbias) from=50u to=60u
  echo "drift: $temperature C, V_BIAS $&vbias_at V"
  echo "$temperature $&vbias_at" >> drift.dat
end
echo "drift: wrote drift.dat"
.endc
.end
