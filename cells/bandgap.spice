* Hohscal bandgap reference

.subckt bandgap vdd vss vbias ibias_ota ibias_casc bandgap_ok

* Source degeneration, 200k per 1 uA branch
xdegen_a vdd deg_a vss sky130_fd_pr__res_high_po w=1 l=461
xdegen_b vdd deg_b vss sky130_fd_pr__res_high_po w=1 l=461
xdegen_out vdd deg_out vss sky130_fd_pr__res_high_po w=1 l=461
xdegen_feed vdd deg_feed vss sky130_fd_pr__res_high_po w=1 l=922
xdegen_ota vdd deg_ota vss sky130_fd_pr__res_high_po w=1 l=922
xdegen_casc vdd deg_casc vss sky130_fd_pr__res_high_po w=1 l=922

* Matched current sources
xsource_a src_a gate deg_a vdd sky130_fd_pr__pfet_01v8 w=48 l=3 ad=13.9 as=13.9 pd=96.6 ps=96.6
xsource_b src_b gate deg_b vdd sky130_fd_pr__pfet_01v8 w=48 l=3 ad=13.9 as=13.9 pd=96.6 ps=96.6
xsource_out src_out gate deg_out vdd sky130_fd_pr__pfet_01v8 w=48 l=3 ad=13.9 as=13.9 pd=96.6 ps=96.6
xsource_feed src_feed gate deg_feed vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=7 as=7 pd=48.6 ps=48.6
xsource_ota src_ota gate deg_ota vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=7 as=7 pd=48.6 ps=48.6
xsource_casc src_casc gate deg_casc vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=7 as=7 pd=48.6 ps=48.6

* Cascodes
xcascode_a core_a cascode src_a src_a sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xcascode_b core_b cascode src_b src_b sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xcascode_out vbias cascode src_out src_out sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
xcascode_feed bias_n cascode src_feed src_feed sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xcascode_ota ibias_ota cascode src_ota src_ota sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xcascode_casc ibias_casc cascode src_casc src_casc sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6

* Core branch a
xq_center vss vss core_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xtop_a core_a spare_a vss sky130_fd_pr__res_high_po w=1 l=122
xupper_a spare_a tap_a vss sky130_fd_pr__res_high_po w=1 l=1952
xlower_a tap_a vss vss sky130_fd_pr__res_high_po w=1 l=1586

* Core branch b
xr1 core_b emitter_b vss sky130_fd_pr__res_high_po w=1 l=348
xq_ring1 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_ring2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_ring3 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_ring4 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_ring5 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_ring6 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_ring7 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_ring8 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xtop_b core_b tap_check vss sky130_fd_pr__res_high_po w=1 l=122
xupper_b tap_check tap_b vss sky130_fd_pr__res_high_po w=1 l=1952
xlower_b tap_b vss vss sky130_fd_pr__res_high_po w=1 l=1586

* Output
xr3 vbias vss vss sky130_fd_pr__res_high_po w=1 l=1477
xfilter vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwire_vbias vbias vss 5f
cwire_ota ibias_ota vss 5f
cwire_casc ibias_casc vss 5f

* Bias for the amplifier and the cascodes
xfeed_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6
xsink_p bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6
xdiode_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xsink_cascode cascode bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6
xdegen_cascode vdd deg_cascode vss sky130_fd_pr__res_high_po w=1 l=1844
xdiode_cascode cascode cascode deg_cascode deg_cascode sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6

* Amplifier first stage
xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xinput_a mirror tap_a tail tail sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.3 as=9.3 pd=64.6 ps=64.6
xinput_b first tap_b tail tail sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.3 as=9.3 pd=64.6 ps=64.6
xload_a mirror mirror load_a vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.2 as=1.2 pd=8.6 ps=8.6
xload_b first mirror load_b vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.2 as=1.2 pd=8.6 ps=8.6
xdegen_load_a load_a vss vss sky130_fd_pr__res_high_po w=1 l=610
xdegen_load_b load_b vss vss sky130_fd_pr__res_high_po w=1 l=610

* Amplifier second stage
xdrive amp_out first vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.3 as=2.3 pd=16.6 ps=16.6
xload_drive amp_out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xzero first zero vss sky130_fd_pr__res_high_po w=1 l=3600
xmiller zero amp_out sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xramp_match vdd mirror sky130_fd_pr__cap_mim_m3_1 w=31 l=31

xgate_line amp_out gate vss sky130_fd_pr__res_high_po w=1 l=60

* Start-up check
xcheck_tail check_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6
xcheck_sink ready bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xcheck_ref check_mirror tap_check check_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.6 as=4.6 pd=32.6 ps=32.6
xcheck_emitter ready emitter_b check_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.6 as=4.6 pd=32.6 ps=32.6
xcheck_diode check_mirror check_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6
xcheck_mirror ready check_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6

* Start-up kick and ready flag
xleak_1 vdd vss leak_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.13 as=0.13 pd=1.4 ps=1.4
xleak_2 leak_1 vss leak_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.13 as=0.13 pd=1.4 ps=1.4
xleak_3 leak_2 vss leak_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.13 as=0.13 pd=1.4 ps=1.4
xleak_4 leak_3 vss start vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.13 as=0.13 pd=1.4 ps=1.4
xstart_delay vdd start sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrelease start ready release vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.4 ps=1.4
xrelease_sink release bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.6 as=0.6 pd=4.6 ps=4.6
xrun_p run start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.4 ps=1.4
xrun_n run start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.4 ps=1.4
xkick_p kick run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.4 ps=1.4
xkick_n kick run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.4 ps=1.4
xkick_first first run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.25 as=0.25 pd=2.3 ps=2.3
xkick_cascode cascode kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
xok_p bandgap_ok kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.25 as=0.25 pd=2.3 ps=2.3
xok_n bandgap_ok kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.4 ps=1.4

.ends bandgap
