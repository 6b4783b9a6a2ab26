* Hohscal bandgap loop bench
* The bandgap is wired here from its two subcircuits as in cells/bandgap.spice,
* so that the probe can sit between the amplifier output and the source gates.
* A break at one amplifier input would leave the other input's loop closed.
.include ../cells/bandgap.spice

* Supply through 10 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 10

* Core and amplifier of the bandgap
xcore vdd 0 gate tap_a tap_b bias_p vbias ibias_ota ibias_casc bandgap_ok bandgap_core
xamplifier vdd 0 tap_a tap_b out bias_p bandgap_ok bandgap_amplifier

* Consumer diodes as in the OTA and the mirror bank
xload_ota ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_casc ibias_casc ibias_casc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_vbias vbias 0 20f

* Double-injection probe, return side the amplifier output, forward side the gates
vprobe gate out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Voltage injection
op
echo "bandgap_loop: vbias $&v(vbias) gate $&v(gate)"
ac dec 40 10 100meg
set voltage_run = $curplot

* Current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg
let probe_v = {$voltage_run}.v(out)
let probe_i = i(vprobe)
wrdata bandgap_loop.dat probe_v probe_i
echo "bandgap_loop: wrote bandgap_loop.dat"
.endc
.end
