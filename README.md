# Hohscal

Hohscal is a rate-scaled bias generator for the switched-capacitor ADC of a
wearable biopotential chip, on SKY130 (sky130A). Its three output currents
follow the ADC's conversion clock from 2 to 20 MHz and track the chip's MIM
capacitance, so that the ADC's amplifiers draw only the current that their
load and rate need. The unit output is

    I = C_B * f_CLK * V_BIAS = 2 pF * 10 MHz * 0.5 V = 10 uA

and the other two outputs are 2/3 and 1/3 of it.

The technique is the switched-capacitor bias current circuit of *A 12-bit,
110 MS/s pipeline ADC in 0.18 um digital CMOS*, section 3 (its Fig. 3 and
equation 1), ported to SKY130 as doc/datasheet.rst describes in its section What the port changed.

```
            +-----------+ V_BIAS 0.5 V  +--------------------------- core ---------------------------+
 vdd ------>|  bandgap  |-------------->| ota: folded cascode, PMOS pair --gate--+--> M0 (3 cells)     |
            | Banba +   |--bias currents|      ^ sense           Rz + Cc <--BIAS |    + cascode -> BIAS |
            | start-up  |--bandgap_ok   |      |                                 +-R_F--> mirror gates |--> iout_unit       (3 cells)
            +-----------+               |   sc_resistor: C_B (2 MIM units) + switches, C_H = 20 pF   |--> iout_two_thirds  (2 cells)
 clk (2-20 MHz) -> clock_gen -phi1/phi2->                                                             |--> iout_one_third   (1 cell)
 rst_n, en -> bias_ctrl -run-^          +-------------------------------------------------------------+
              (bandgap_ok in, ready out)
```

## Results

Every figure below is the worst of its runs at each corner, from the CI run
of commit d459051 (`make test` on a clean clone with an empty HOME, which
runs `signoff run` on signoff/core.toml and signoff/hohscal.toml). The view says which netlist
made it. "extracted core" means that the core is the netlist extracted from
its drawn layout, with its wiring capacitance, while the bandgap and the
clock generator stay schematic in the same run. signoff's own table gives
such rows the netlist "schematic", because of those two blocks, so the rows
unit_on_extracted_core, loop_on_extracted_core, match_on_extracted_core
and model_on_extracted_core show that the core in the runs was the
extracted one. The function bench co-simulates the controller's RTL, and
the power and control benches hold its transistor netlist. The corners are tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V,
85 C, resistors and capacitors low). doc/datasheet.rst gives the same
results with the recorded runs, the noise estimate and the plots.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| unit_accuracy, 2 and 20 MHz | at most 3 % | 0.6 | 0.582 | 0.609 | extracted core |
| bandgap_startup, V_BIAS within 0.5 % of its final value, 10 us and 1 ms ramps | at most 50 us | 14.2 | 19.3 | 10.7 | schematic, bandgap alone on diode loads |
| ota_phase_margin, 2 and 20 MHz | at least 50 deg | 64.2 | 72.5 | 56.7 | extracted core |
| output_mismatch_two_thirds, sigma of 30 samples | at most 1.5 % | 0.454 |  |  | extracted core |
| output_mismatch_one_third, sigma of 30 samples | at most 1.5 % | 0.787 |  |  | extracted core |
| vbias_mismatch, sigma of 30 samples | at most 8 mV | 3.9 |  |  | schematic |
| vbias_drift, -20 to 85 C | at most 70 ppm/C | 17.5 | 17.5 | 17.2 | schematic |
| power, 10 MHz | at most 165 uW | 42.3 |  |  | extracted core |
| line_regulation (stretch) | at most 0.5 % | 0.0342 | 0.0262 | 0.00812 | extracted core |
| output_ripple, 2 MHz (stretch) | at most 1 % | 0.539 | 0.312 | 0.808 | extracted core |
| function_typical | at most 3 % | 0.472 |  |  | extracted core |
| function | at most 3 % | 0.472 | 0.354 | 0.5 | extracted core |
| bandgap_phase_margin | at least 50 deg | 73.7 | 77.2 | 69.8 | schematic |
| model_agreement, 10 MHz unit output | at most 2 % | 0.0104 | 0.0775 | 0.0655 | model against extracted core |
| logic_bench, failures | at most 0 | 0 |  |  | RTL in Icarus |
| logic_reset, unknown outputs | at most 0 | 0 |  |  | RTL in Icarus |
| logic_slack, slow and fast, 5 % derate | at least 0 ns | 0.155 |  |  | routed controller |
| logic_routing, violations | at most 0 | 0 |  |  | routed controller |

Both stretch rows are met with the extracted core, since M0's cascodes
left the output rows of the drawn mirror bank (doc/design_notes.rst).

That run ended SIGNOFF PASS on both configurations, passed all 58 row
items of signoff/hohscal.toml, caught all four planted faults and passed
337 of 337 measurement tests. It took 12 min 34 s on an idle machine with
8 cores, within the 30 minute aim. doc/design_notes.rst (Simulation cost)
gives the bench times and those of earlier CI runs. On an earlier version,
before the OTA was resized and C_B redrawn, `make function-transistors` gave
1.548 % at tt with the controller as transistors. Only SIGNOFF PASS on both
configurations signs the IP off.

The project's own rows guard the benches, the operating point, the view,
the model's parameters and the controller's transistor netlist.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| bandgap_startup_ramps, 20, 30, 50 and 100 us ramps | at most 50 us | 16.8 | 14.5 | 21.6 | schematic, bandgap alone on diode loads |
| bandgap_startup_crossings, 10 us and 1 ms ramps to 1.62 and 1.98 V at -20 and 85 C | at most 50 us | 15.1 | 19.3 | 15.4 | schematic, bandgap alone on diode loads |
| bandgap_startup_mismatch, 10 us ramp, each of 30 samples | at most 50 us | 14.7 |  |  | schematic, bandgap alone on diode loads |
| bandgap_startup_steady, V_BIAS peak to peak over the last 20 us, six ramps | at most 0.5 % | 5.6e-08 | 3.6e-08 | 3.41e-08 | schematic, bandgap alone on diode loads |
| bandgap_startup_steady_crossings | at most 0.5 % | 9.22e-08 | 5.8e-08 | 3.01e-08 | schematic, bandgap alone on diode loads |
| bandgap_startup_steady_mismatch, each of 30 samples | at most 0.5 % | 8.66e-08 |  |  | schematic, bandgap alone on diode loads |
| bandgap_startup_level, final V_BIAS against 0.5 V, six ramps | at most 5 % | 0.0211 | 0.0946 | 0.306 | schematic, bandgap alone on diode loads |
| bandgap_startup_level_crossings | at most 5 % | 0.216 | 0.101 | 0.33 | schematic, bandgap alone on diode loads |
| bandgap_startup_level_mismatch, each of 30 samples | at most 5 % | 1.72 |  |  | schematic, bandgap alone on diode loads |
| bandgap_startup_ready, bandgap_ok at the end, six ramps | at least 1 | 1.00 | 1.00 | 1.00 | schematic, bandgap alone on diode loads |
| unit_precharge_agreement, gate pre-charged 2 mV low and high | at most 0.2 % | 0.0296 | 0.0689 | 0.0106 | extracted core |
| unit_accuracy_duty, clk duty 45 and 55 %, one run from the expected gate | at most 3 % | 1.06 | 1.04 | 1.06 | extracted core |
| function_settled, 10 us before the end | at most 0.2 % | 0 | 0.000975 | 0 | extracted core |
| clock_gap_max | at most 1 ns | 0.406 | 0.678 | 0.308 | schematic |
| clock_gap_min | at least 0.2 ns | 0.405 | 0.678 | 0.307 | schematic |
| clock_hold, run low | at least 1 | 1.00 | 1.00 | 1.00 | schematic |
| core_connected, lone nets of core | at most 0 | 0 |  |  | schematic |
| cascode_saturation, 2, 10 and 20 MHz | at least 0 mV | 433 | 181 | 528 | extracted core |
| source_saturation, 2, 10 and 20 MHz | at least 0 mV | 85.8 | 88.8 | 82.2 | extracted core |
| cascode_saturation_vbias_high | at least 0 mV | 431 | 179 | 530 | extracted core |
| source_saturation_vbias_high | at least 0 mV | 85.8 | 85.9 | 82.2 | extracted core |
| first_stage_tail, V_BIAS 3 sigma high | at least 120 mV | 508 | 217 | 814 | extracted core |
| gate_above_floor, V_BIAS 3 sigma high | at least 100 mV | 431 | 179 | 696 | extracted core |
| gate_below_ceiling, V_BIAS 3 sigma low | at least 100 mV | 713 | 881 | 526 | extracted core |
| ota_input_offset, sigma of 30 samples, operating point | at most 2.5 mV | 1.51 |  |  | extracted core |
| unit_on_extracted_core | at least 1 | 1.00 | 1.00 | 1.00 | extracted core |
| loop_on_extracted_core | at least 1 | 1.00 | 1.00 | 1.00 | extracted core |
| match_on_extracted_core, every sample | at least 1 | 1.00 |  |  | extracted core |
| unit_accuracy_mismatch, 10 MHz, mean plus 3 sigma of 30 samples | at most 3 % | 2.51 |  |  | extracted core |
| model_on_extracted_core | at least 1 | 1.00 | 1.00 | 1.00 | extracted core |
| model_vbias_level, V_BIAS of the bandgap alone | at most 3 % | 0.0211 | 0.0946 | 0.306 | schematic |
| model_gain_error, mirror gains | at most 3 % | 0.0187 | 0.0235 | 0.018 | extracted core |
| model_start_agreement, 3 % times of a cold start, a gap and a step | at most 20 % | 7.96 | 17.3 | 7.93 | model against extracted core |
| ripple_on_extracted_core | at least 1 | 1.00 | 1.00 | 1.00 | extracted core |
| line_on_extracted_core | at least 1 | 1.00 | 1.00 | 1.00 | extracted core |
| noise_resistor_check, poly resistor noise over 4kTR | 0.9 to 1.1 | 1 | 1.00 | 1 | .noise |
| control_run_edge, after the second edge | 0 to 5 ns | 0.355 | 0.573 | 0.279 | controller transistors |
| control_run_edge_again | 0 to 5 ns | 0.359 | 0.575 | 0.281 | controller transistors |
| control_run_clear | at most 5 ns | 0.392 | 0.545 | 0.306 | controller transistors |
| control_run_through_dip, fraction of vdd | at least 0.9 | 0.995 | 0.997 | 0.993 | controller transistors |
| control_ready_low, fraction of vdd | at most 0.1 | 0.000481 | 0.000358 | 0.000452 | controller transistors |
| supply_bounce, 10 MHz | at most 1 mV | 0.683 |  |  | extracted core, controller transistors |
| output_noise_estimate (stretch), rms over DC | none | 0.000785 | 0.00067 | 0.000931 | .noise, extracted core |

signoff/core.toml judges the drawn core alone. In the same CI run it passed
DRC (KLayout deck and Magic's rules), LVS and its planted layout fault, and
its loop row core_loop_margin read 56.7 deg at fast_hot, 2 MHz (64.2 and
72.5 deg at tt and slow_cold, and at least 96.0 deg at 20 MHz) on the
extracted core, with the netlist "layout" in signoff's table.

The unit output at 10 MHz in the function run is 10.05 uA at tt, 11.28 uA
at slow_cold and 8.84 uA at fast_hot, because C_B follows the MIM corner
(2.000, 2.250 and 1.764 pF). The extracted core adds about 0.5 % to every
unit figure, mostly the 9.4 fF that its wiring puts on the switched top
plate of C_B. Items that are not built or not run yet are listed in
signoff/pending.

## Getting started

You need the sign-off command `signoff`, ngspice (with its d_cosim code
model and Icarus Verilog's ivlng library), Magic, netgen, KLayout, yosys,
Icarus Verilog 13 (iverilog and vvp), OpenROAD with the stock flow in
$FLOW_HOME, the sky130A kit under $PDK_ROOT, tclsh with tcllib, gnuplot and
make. `signoff` is a tool that the project
needs. It judges every figure against the specification, and only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that
failed is on the pending list in signoff/pending, which `make test` prints.

```
make sim     # function bench at tt, prints the three output currents
make test    # everything that CI runs: sign-off, bench times, pending list, tests
```

In a fresh clone of commit ea42cb4 with an empty HOME, `make sim` drew the
core and printed a worst output error of 0.472 % (function bench at tt,
extracted core) in 6 min 43 s on an otherwise idle machine. Most of it is
the function bench's 125 us of the whole circuit at tt.

`make bench BENCH=loop CORNER=slow_cold` runs one bench at one corner.
`make test` draws the core first (`make layout`), synthesises the
controller into build/logic/bias_ctrl.spice (`make logic`, which signoff
compares with the committed cells/bias_ctrl.spice) and then runs
`signoff run` on both configurations in signoff/: core.toml judges the
drawn core alone (DRC, LVS, extraction and its loop margin), and
hohscal.toml judges the whole circuit with the extracted core, the model,
the controller's logic benches and its OpenROAD flow (`make flow` runs the
flow alone).

These targets run outside CI, and their recorded results are in
doc/design_notes.rst:

| target | what it runs |
|---|---|
| `make crossed` | each block's shortest bench at four crossed corners (sweeps/crossed.toml) |
| `make switch-sweep` | the unit bench at slow_cold, 20 MHz, with both switch widths scaled by 0.5 to 2 |
| `make match-2mhz` | the match bench at 2 MHz with 30 samples |
| `make mismatch-corners` | the match bench run to 25 us with 30 samples at slow_cold and fast_hot, 2 and 20 MHz, clk duty 45 and 55 % (SWEEP_CORES cores at a time, 3 unless set) |
| `make unit-long` | the unit bench at slow_cold, 20 MHz, clk duty 45, 50 and 55 %, run to 60 us |
| `make picture` | doc/core_layout.png from the drawn core |
| `make plots` | the datasheet's curves, doc/unit_vs_clock.png, doc/startup.png and doc/loop_gain.png |
| `make noise` | the .noise estimate of the output noise |
| `make model-sweep` | the model over 2 to 20 MHz, a 20 us clock stop and rate steps, with MODEL_PARAMETERS from a model bench run |
| `make function-transistors` | the function bench at tt with the controller as its transistor netlist |
| `make ready-run` | a 1 ms supply ramp at 20 MHz, ready against the outputs (sweeps/records.toml), at the corners in READY_CORNERS (default tt) |
| `make ready-transistors` | the controller's transistor netlist alone at tt, clocked at 20 MHz through 50 Ohm until ready rises (sweeps/records.toml) |
| `make recovery-run` | a 20 us clock gap and a 2 to 20 MHz step (sweeps/records.toml) |

## Signals

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -20 to 85 C |
| clk | input | conversion clock, 2 to 20 MHz, CMOS levels, duty 45 to 55 % |
| rst_n | input | asynchronous reset, active low, held low by the chip's power-on reset until vdd reaches 1.62 V |
| en | input | enable, the outputs fall to zero while it is low |
| ready | output | high 4096 clk cycles after rst_n, en and bandgap_ok are all high, low at once when any of them falls |
| iout_unit | output | sources C_B * f_CLK * V_BIAS (10 uA at 10 MHz) |
| iout_two_thirds | output | sources 2/3 of the unit output |
| iout_one_third | output | sources 1/3 of the unit output |

The output current depends slightly on the clock's duty cycle, because the
OTA regulates the mean of BIAS while the current follows the voltage on C_B
when phi1 opens. You must therefore supply a clock whose duty lies between
45 and 55 %. With the nominal seed the unit output is held to its 3 % limit
at both ends of that range. Over mismatch, 30 samples at slow_cold, 2 MHz
and 55 % duty reach 3.51 % as mean plus 3 sigma (doc/datasheet.rst,
Accuracy over mismatch).

The controller bias_ctrl (rtl/bias_ctrl.sv) sequences the outputs. Each of
rst_n, en and the bandgap's internal bandgap_ok passes a two-flop
synchroniser that is cleared at once when its input falls, so only the
release is synchronised.

| rule | behaviour |
|---|---|
| en rises | run rises on the second clk edge, and the phases start |
| en falls | run and ready fall at once, the phases hold phi1 low and phi2 high, and the outputs fall to zero |
| bandgap_ok falls | ready falls at once and the count restarts, run stays |
| rst_n falls | every flop clears at once |
| all three high | a 12-bit counter raises ready on the 4096th clk edge (205 us at 20 MHz, 2 ms at 2 MHz) |

ready assumes a running clock. It stays high through a clock stop or a rate
change, so your ADC controller must cycle en after either and wait for ready
again. An en pulse while clk is stopped clears run and the count at once,
and the count starts again when the clock returns.

## How it works

The OTA holds node BIAS at V_BIAS. C_B is charged from BIAS while phi1 is
high and emptied to vss while phi2 is high, so BIAS sees a resistance of
1/(f_CLK * C_B). The pass device M0 supplies that current, and the mirror
bank copies M0 in the ratios 1 : 2/3 : 1/3. Only the top plate of C_B
switches, and its bottom plate stays on vss. C_H (20 pF, ten times C_B)
keeps the BIAS ripple near 48 mV peak to peak.

The OTA is a folded cascode whose output is the gate of M0, so the OTA and
M0 form a two-stage amplifier. Its compensation capacitor Cc (3.65 pF)
senses BIAS through Rz (236 kOhm), which gives the Cc path a pole at about
185 kHz. The pass gate then sees little of the BIAS ripple, which M0 would
otherwise rectify into a current that the filtered mirrors do not copy.
R_F (538 kOhm) with C_F (2 pF) and the gates of the six output cells filters
the mirror gates at about 46 kHz (a small AC run of the schematic at tt). Every mirror cell is the same 40/4 um
PMOS, so the ratios come from cell counts.

The bandgap is a current-mode Banba core on pnp_05v5 (1 : 24) and res_high_po,
fed by degenerated and cascoded PMOS sources. A two-stage amplifier senses
the two R2 branches at a tap of 0.43, because a PMOS pair cannot take the
full emitter voltage at 1.62 V and -20 C. R2 of the single-pnp branch is
20 % longer than the other, so that the loop raises the current whenever the
pnps are off. A weak pull-up against a sink mirrored from the core holds a
sense node high while the core is off, which pulls the source gates low and
holds the amplifier's first stage high. The inverted sense node is
bandgap_ok. A capacitor from the sense node to vdd makes the pull-up take
microseconds to raise it again when the core current falls, so that the kick
cannot fire on the undershoot that follows it, while a supply rise lifts
the node at once. The bandgap also sources 0.5 uA each to the OTA and to the
mirror bank's cascode bias.

The clock generator runs from its own supply node, fed from vdd through
about 500 Ohm and held by 10 pF of gate decoupling. Its drivers draw their
edge currents from that node, so the supply of the mirror cells does not
bounce at each clock edge.

## Blocks

| block | file | contents |
|---|---|---|
| bandgap | cells/bandgap.spice | current-mode Banba reference with its two-stage amplifier and start-up, V_BIAS, bias currents, bandgap_ok |
| ota | cells/ota.spice | folded-cascode error amplifier, Rz and Cc |
| mirror_bank | cells/mirror_bank.spice | M0, output cells, cascodes, R_F and C_F |
| sc_resistor | cells/sc_resistor.spice | C_B and its two switches |
| clock_gen | cells/clock_gen.spice | sky130_fd_sc_hd cells: buffer, run gate, NOR-latch non-overlap, drivers |
| core | cells/core.spice, layout/core.tcl | ota, mirror_bank, sc_resistor and C_H, and the drawn core |
| bias_ctrl | rtl/bias_ctrl.sv, cells/bias_ctrl.spice | synchronisers, run and the ready counter, and its sky130_fd_sc_hd transistor netlist generated by scripts/logic_netlist.tcl |
| hohscal | cells/hohscal.spice | bias_ctrl and hohscal_analog (bandgap, clock_gen and core, and the clock generator's supply filter) |
| model | model/hohscal_model.sv | timed real-number model of the analog part, run by Icarus Verilog |

## Drawn core

The core (OTA, M0 and the mirror bank, C_B with its switches, and C_H) is
drawn by layout/core.tcl, which Magic runs in batch (`make layout`). Each
block is a cell of its own, drawn from the kit's device generators by its
file in layout/, and core.tcl places the cells and joins their pins in a
channel of metal3 tracks. The bandgap and the clock generator stay
schematic.

| cell | file | size (um) | arrangement |
|---|---|---|---|
| mirror_bank | layout/mirror_bank.tcl | 175.8 x 61.8 | cells in two rows of eleven columns, each cell as two fingers of 10/4 um, rows in mirrored order so that every output's centroid is the array's centre, dummies at both ends, output cascodes matched the same way, M0's cascodes in a well of their own beside the output joins, a vss track between the cascode gate bar and the output tracks |
| ota | layout/ota.tcl | 107.0 x 140.9 | four device rows, each in its own tap ring: the input pair as eight 12 um fingers a side, A B B A four times, in its own well, the folding sinks and the top mirror A B B A, dummies at every row's ends, Rz from the resistor generator, Cc and Cg as a 2 x 2 MIM array |
| sc_resistor | layout/sc_resistor.tcl | 54.8 x 65.3 | two C_B units of 29.99 x 16.44 um in one column, ringed by dummies, the top node up a channel between the dummies on metal4 alone to the two switches above the ring |
| hold_capacitor | layout/core.tcl | 128.9 x 96.7 | C_H as twelve MIM units of 28.75 um |
| core | layout/core.tcl | 302.8 x 270.0 | the four cells, the routing channel, and the three outputs on tracks above the mirror bank, clear of BIAS |

signoff/core.toml judges the drawn core alone: zero DRC errors in the
kit's KLayout deck and in Magic's rules, an LVS match, and the OTA loop's
phase margin on the extracted netlist. In the CI run signoff gives the drawn
core an area of 81750 um2 (core.area_um2) and 3754 fF of extracted wiring
capacitance (core.wiring_fF).

![Drawn core](doc/core_layout.png)

doc/core_layout.png is generated by `make picture` (scripts/layout_picture.py
through KLayout) from build/layout/core.gds.

## What the port changed

doc/datasheet.rst, section What the port changed, lists what the port from
the published circuit changed and why.
