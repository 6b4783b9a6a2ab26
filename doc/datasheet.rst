Hohscal datasheet
=================

Hohscal is a rate-scaled bias generator for the switched-capacitor ADC of a
wearable biopotential chip, on SKY130 (sky130A). It sources three currents
in the ratios 1 : 2/3 : 1/3 of a unit

    I = C_B * f_CLK * V_BIAS = 2 pF * 10 MHz * 0.5 V = 10 uA

that follow the ADC's conversion clock from 2 to 20 MHz and the chip's MIM
capacitance, so the ADC's amplifiers draw only the current that their load
and rate need. The technique is the switched-capacitor bias current circuit
of *A 12-bit, 110 MS/s pipeline ADC in 0.18 um digital CMOS*, section 3.

An OTA holds node BIAS at V_BIAS from the bandgap. C_B, two cap_mim_m3_1
units, is charged from BIAS on phi1 and emptied to vss on phi2, so BIAS sees
1/(f_CLK * C_B). The pass device M0 supplies that current, and a common
centroid mirror bank copies it to the three outputs. A small controller
sequences enable and ready.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -20 to 85 C
   * - clk
     - input
     - conversion clock, 2 to 20 MHz, CMOS levels, duty 45 to 55 %
   * - rst_n
     - input
     - asynchronous reset, active low, from the chip's power-on reset
   * - en
     - input
     - enable, the outputs fall to zero while it is low
   * - ready
     - output
     - high 4096 clk cycles after rst_n, en and bandgap_ok are all high
   * - iout_unit
     - output
     - sources C_B * f_CLK * V_BIAS
   * - iout_two_thirds, iout_one_third
     - output
     - source 2/3 and 1/3 of the unit

Each output must be held at or below vdd - 0.65 V (the compliance voltage)
by its load. The benches load the outputs with diode-connected nfet_01v8
tails, scaled 3 : 2 : 1, as the ADC's OTA tails would.

Using the IP
------------

Power-up
~~~~~~~~

Hold rst_n low until vdd has reached 1.62 V, and start the clock. bandgap_ok
rises early in the supply ramp, before V_BIAS has settled, so the ready
count relies on rst_n for the supply, and its 4096 cycles then cover the
settling of V_BIAS and of the outputs. The bandgap_startup rows of Results
time the bandgap alone on two diode loads, not loaded by the core as in
the circuit, so they give no start-up time of the whole IP. Raise en. run
rises on the second clk edge after en, the switched capacitor starts, and the
outputs rise. The bandgap raises its internal bandgap_ok once its core
carries current, and ready rises on the 4096th clk edge after rst_n, en and
bandgap_ok are all high: 205 us at 20 MHz, 410 us at 10 MHz and 2 ms at
2 MHz. Do not use the outputs before ready.

Rate change and clock stop
~~~~~~~~~~~~~~~~~~~~~~~~~~

ready assumes a running clock. It does not fall when the clock stops or
changes rate, while the outputs then take tens of microseconds to follow.
After a clock stop or a rate change, your ADC controller must take en low
for at least one clk cycle and wait for ready again. An en pulse while the
clock is stopped clears run and the count at once, and the count starts
again with the clock.

Clock duty
~~~~~~~~~~

The OTA regulates the mean of BIAS, while the current follows the voltage on
C_B when phi1 opens, so the output depends slightly on the duty of clk.
Supply a duty between 45 and 55 %. With the nominal seed the unit output is
held to its 3 % limit at both ends of that range. Over mismatch, 30 samples
at slow_cold, 2 MHz and 55 % duty reach 3.51 % as mean plus 3 sigma
(section Accuracy over mismatch).

Results
-------

Every figure is the worst of its runs at each corner, from the CI run of
commit d459051 (``make test`` on a clean clone with an empty HOME, which runs
``signoff run`` on signoff/core.toml and signoff/hohscal.toml).
On an earlier version, before the OTA was resized and C_B redrawn, ``make
function-transistors`` gave 1.548 % at tt with the controller as
transistors. The corners
are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The
view names the netlist. "extracted core" is the netlist extracted from the
drawn core, with its wiring capacitance, beside the schematic bandgap and
clock generator. "controller transistors" is the transistor netlist of the
controller's sky130_fd_sc_hd cells. The function bench co-simulates the
controller's RTL. The first table holds the specification's rows, the second
the project's own.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - View
   * - unit_accuracy, 2 and 20 MHz
     - at most 3 %
     - 0.6
     - 0.582
     - 0.609
     - extracted core
   * - bandgap_startup, V_BIAS within 0.5 % of its final value, 10 us and 1 ms ramps
     - at most 50 us
     - 14.2
     - 19.3
     - 10.7
     - schematic, bandgap alone on diode loads
   * - ota_phase_margin, 2 and 20 MHz
     - at least 50 deg
     - 64.2
     - 72.5
     - 56.7
     - extracted core
   * - output_mismatch_two_thirds, sigma of 30 samples
     - at most 1.5 %
     - 0.454
     - 
     - 
     - extracted core
   * - output_mismatch_one_third, sigma of 30 samples
     - at most 1.5 %
     - 0.787
     - 
     - 
     - extracted core
   * - vbias_mismatch, sigma of 30 samples
     - at most 8 mV
     - 3.9
     - 
     - 
     - schematic
   * - vbias_drift, -20 to 85 C
     - at most 70 ppm/C
     - 17.5
     - 17.5
     - 17.2
     - schematic
   * - power, 10 MHz
     - at most 165 uW
     - 42.3
     - 
     - 
     - extracted core
   * - line_regulation (stretch)
     - at most 0.5 %
     - 0.0342
     - 0.0262
     - 0.00812
     - extracted core
   * - output_ripple, 2 MHz (stretch)
     - at most 1 %
     - 0.539
     - 0.312
     - 0.808
     - extracted core
   * - function_typical
     - at most 3 %
     - 0.472
     - 
     - 
     - extracted core
   * - function
     - at most 3 %
     - 0.472
     - 0.354
     - 0.5
     - extracted core
   * - bandgap_phase_margin
     - at least 50 deg
     - 73.7
     - 77.2
     - 69.8
     - schematic
   * - model_agreement, 10 MHz unit output
     - at most 2 %
     - 0.0104
     - 0.0775
     - 0.0655
     - model against extracted core
   * - logic_bench, failures
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - logic_reset, unknown outputs
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - logic_slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.155
     - 
     - 
     - routed controller
   * - logic_routing, violations
     - at most 0
     - 0
     - 
     - 
     - routed controller
   * - bandgap_startup_ramps, 20, 30, 50 and 100 us ramps
     - at most 50 us
     - 16.8
     - 14.5
     - 21.6
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_crossings, 10 us and 1 ms ramps to 1.62 and 1.98 V at -20 and 85 C
     - at most 50 us
     - 15.1
     - 19.3
     - 15.4
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_mismatch, 10 us ramp, each of 30 samples
     - at most 50 us
     - 14.7
     - 
     - 
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_steady, V_BIAS peak to peak over the last 20 us, six ramps
     - at most 0.5 %
     - 5.6e-08
     - 3.6e-08
     - 3.41e-08
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_steady_crossings
     - at most 0.5 %
     - 9.22e-08
     - 5.8e-08
     - 3.01e-08
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_steady_mismatch, each of 30 samples
     - at most 0.5 %
     - 8.66e-08
     - 
     - 
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_level, final V_BIAS against 0.5 V, six ramps
     - at most 5 %
     - 0.0211
     - 0.0946
     - 0.306
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_level_crossings
     - at most 5 %
     - 0.216
     - 0.101
     - 0.33
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_level_mismatch, each of 30 samples
     - at most 5 %
     - 1.72
     - 
     - 
     - schematic, bandgap alone on diode loads
   * - bandgap_startup_ready, bandgap_ok at the end, six ramps
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - schematic, bandgap alone on diode loads
   * - unit_precharge_agreement, gate pre-charged 2 mV low and high
     - at most 0.2 %
     - 0.0296
     - 0.0689
     - 0.0106
     - extracted core
   * - unit_accuracy_duty, clk duty 45 and 55 %, one run from the expected gate
     - at most 3 %
     - 1.06
     - 1.04
     - 1.06
     - extracted core
   * - function_settled, 10 us before the end
     - at most 0.2 %
     - 0
     - 0.000975
     - 0
     - extracted core
   * - clock_gap_max
     - at most 1 ns
     - 0.406
     - 0.678
     - 0.308
     - schematic
   * - clock_gap_min
     - at least 0.2 ns
     - 0.405
     - 0.678
     - 0.307
     - schematic
   * - clock_hold, run low
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - schematic
   * - core_connected, lone nets of core
     - at most 0
     - 0
     - 
     - 
     - schematic
   * - cascode_saturation, 2, 10 and 20 MHz
     - at least 0 mV
     - 433
     - 181
     - 528
     - extracted core
   * - source_saturation, 2, 10 and 20 MHz
     - at least 0 mV
     - 85.8
     - 88.8
     - 82.2
     - extracted core
   * - cascode_saturation_vbias_high
     - at least 0 mV
     - 431
     - 179
     - 530
     - extracted core
   * - source_saturation_vbias_high
     - at least 0 mV
     - 85.8
     - 85.9
     - 82.2
     - extracted core
   * - first_stage_tail, V_BIAS 3 sigma high
     - at least 120 mV
     - 508
     - 217
     - 814
     - extracted core
   * - gate_above_floor, V_BIAS 3 sigma high
     - at least 100 mV
     - 431
     - 179
     - 696
     - extracted core
   * - gate_below_ceiling, V_BIAS 3 sigma low
     - at least 100 mV
     - 713
     - 881
     - 526
     - extracted core
   * - ota_input_offset, sigma of 30 samples, operating point
     - at most 2.5 mV
     - 1.51
     - 
     - 
     - extracted core
   * - unit_on_extracted_core
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - extracted core
   * - loop_on_extracted_core
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - extracted core
   * - match_on_extracted_core, every sample
     - at least 1
     - 1.00
     - 
     - 
     - extracted core
   * - unit_accuracy_mismatch, 10 MHz, mean plus 3 sigma of 30 samples
     - at most 3 %
     - 2.51
     - 
     - 
     - extracted core
   * - model_on_extracted_core
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - extracted core
   * - model_vbias_level, V_BIAS of the bandgap alone
     - at most 3 %
     - 0.0211
     - 0.0946
     - 0.306
     - schematic
   * - model_gain_error, mirror gains
     - at most 3 %
     - 0.0187
     - 0.0235
     - 0.018
     - extracted core
   * - model_start_agreement, 3 % times of a cold start, a gap and a step
     - at most 20 %
     - 7.96
     - 17.3
     - 7.93
     - model against extracted core
   * - ripple_on_extracted_core
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - extracted core
   * - line_on_extracted_core
     - at least 1
     - 1.00
     - 1.00
     - 1.00
     - extracted core
   * - noise_resistor_check, poly resistor noise over 4kTR
     - 0.9 to 1.1
     - 1
     - 1.00
     - 1
     - .noise
   * - control_run_edge, after the second edge
     - 0 to 5 ns
     - 0.355
     - 0.573
     - 0.279
     - controller transistors
   * - control_run_edge_again
     - 0 to 5 ns
     - 0.359
     - 0.575
     - 0.281
     - controller transistors
   * - control_run_clear
     - at most 5 ns
     - 0.392
     - 0.545
     - 0.306
     - controller transistors
   * - control_run_through_dip, fraction of vdd
     - at least 0.9
     - 0.995
     - 0.997
     - 0.993
     - controller transistors
   * - control_ready_low, fraction of vdd
     - at most 0.1
     - 0.000481
     - 0.000358
     - 0.000452
     - controller transistors
   * - supply_bounce, 10 MHz
     - at most 1 mV
     - 0.683
     - 
     - 
     - extracted core, controller transistors
   * - output_noise_estimate (stretch), rms over DC
     - none
     - 0.000785
     - 0.00067
     - 0.000931
     - .noise, extracted core

In that run both configurations ended SIGNOFF PASS, and all four planted
faults were caught, the layout fault by signoff/core.toml and the other
three by signoff/hohscal.toml. Every stretch row is met with the extracted
core. signoff/core.toml judges the drawn core alone: zero DRC
errors, an LVS match, and an OTA loop margin of at least 56.7 deg (fast_hot,
2 MHz) on its extracted netlist. The run took 12 min 34 s on 8 cores,
within the 30 minute aim.

At 10 MHz the function run's unit output is 10.05 uA at tt, 11.28 uA at
slow_cold and 8.84 uA at fast_hot, because C_B follows the MIM corner
(2.000, 2.250 and 1.764 pF). The extracted wiring on C_B's top plate,
9.4 fF, adds about 0.47 % to every unit figure.

Accuracy over mismatch
----------------------

The nominal-seed rows above see no random mismatch. Two rows of the
project's own hold the accuracy over 30 mismatch samples at tt. The table
gives their figures in the CI run of d459051, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Row
     - Limit
     - Mean
     - Sigma
     - Figure
   * - Unit output against C_B * f_CLK * V_BIAS of each sample, 10 MHz,
       match bench (row unit_accuracy_mismatch)
     - 3 %
     - 0.619 %
     - 0.632 %
     - 2.51 % (mean plus 3 sigma)
   * - BIAS against V_BIAS in the operating point, offset bench (row
       ota_input_offset)
     - 2.5 mV
     -
     - 1.51 mV
     - 1.51 mV (sigma)

The match bench reads its window from 5 to 10 us after the pre-charge,
where three samples run on to 25 us read 0.20 % above their settled output,
so the row's figure stands about that much high. The V_BIAS spread (sigma
3.90 mV, about 0.8 %) comes on top of these figures, since the rows compare
each sample with its own V_BIAS. The mirror cells give the two smaller
outputs 0.45 and 0.79 % sigma against the unit.

``make mismatch-corners`` runs the same bench to 25 us with 30 samples at
slow_cold and fast_hot, 2 and 20 MHz, and both ends of the clk duty range,
outside CI, on the extracted core. The figures below come from its run on
commit 2e199d8. Seven of the eight points hold 3 %, and slow_cold at 2 MHz with
55 % duty misses it. signoff/pending lists the miss.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Mean plus 3 sigma
     - 2 MHz, 45 %
     - 2 MHz, 55 %
     - 20 MHz, 45 %
     - 20 MHz, 55 %
   * - slow_cold
     - 2.57 %
     - 3.51 %
     - 1.31 %
     - 2.21 %
   * - fast_hot
     - 2.05 %
     - 2.97 %
     - 1.38 %
     - 2.28 %

Recovery and ready
------------------

Two whole-circuit runs outside CI give the times for the rules above. Both
simulate the schematic core and co-simulate the controller's RTL through
d_cosim. Their records are in doc/design_notes.rst, section Recorded runs.
Both were recorded before the OTA was resized and C_B redrawn (section
Accuracy over mismatch of doc/design_notes.rst), which moved the OTA
loop's crossover, and neither has been run again on this version. They
also ran with ngspice's truncation tolerance lowered to 1 by the
co-simulation, which benches/cosim.spice now holds at 7
(doc/design_notes.rst, Simulation cost).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Event at tt (``make recovery-run``)
     - Within 3 %
     - Within 1 %
     - Settled value
   * - clock restarts at 2 MHz after a 20 us gap
     - 31.7 us
     - 34.8 us
     - 2.00 uA
   * - clock steps from 2 to 20 MHz
     - 19.6 us
     - 24.5 us
     - 19.94 uA

All three outputs recover together, since they share the pass gate. The
ready count after en returns, 4096 cycles, is longer than either time at
every rate (205 us at 20 MHz).

``make ready-run`` checks ready on a 1 ms supply ramp at 20 MHz, with
rst_n released as the supply passes 1.4 V, earlier than the 1.62 V to which
you must hold it. ready rose after every output was within 3 % of its final
value at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event on a 1 ms ramp (us)
     - tt
     - slow_cold
     - fast_hot
   * - bandgap_ok rises
     - 412.9
     - 582.6
     - 246.3
   * - every output within 3 %
     - 799.5
     - 921.5
     - 751.4
   * - supply valid
     - 900.4
     - 999.0
     - 818.5
   * - ready rises
     - 982.7
     - 1069.1
     - 912.0
   * - margin of ready over the outputs
     - 183.2
     - 147.7
     - 160.6

``make ready-transistors`` runs the controller's transistor netlist alone
at tt, clocked at 20 MHz through 50 Ohm, with en and bandgap_ok high. ready
rose 0.3 ns after the 4098th rising clk edge after the rst_n release (two
synchroniser edges and 4096 counted ones), as on the RTL, and run rose on
the second edge. The run took 4890 s of one core.

Output noise
------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the output noise is an estimate from ``.noise`` of the
linearised circuit: the bandgap and the core with C_B replaced by its mean
resistance 1/(f_CLK * C_B) at 10 MHz (benches/noise.sp, which ``make
noise`` runs at tt on the extracted core). The figures below come from the
noise bench's tt run in the same run as the results table. The
estimate leaves out the sampled kT/C noise of C_B and the folding of noise by
the clock, so treat it as a lower bound.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt, 10 MHz
     - Value
     - Against the 10.00 uA output
   * - iout_unit noise density at 1 kHz
     - 33.7 pA/sqrt(Hz)
     - 3.37e-6 /sqrt(Hz)
   * - iout_unit noise density at 100 kHz
     - 13.7 pA/sqrt(Hz)
     - 1.37e-6 /sqrt(Hz)
   * - iout_unit rms noise, 1 kHz to 1 MHz
     - 7.85 nA
     - 0.078 %

On the version before the OTA's pair was widened, about 60 % of the noise
power at 1 kHz came from the bandgap (its amplifier, resistor chains and
the pnps' flicker noise), and at 1 MHz nearly all of it from the core's
output mirror cells and resistors. That breakdown was not run again. The
stretch row output_noise_estimate prints the rms fraction at every corner
in CI.

Real-number model
-----------------

model/hohscal_model.sv is a timed real-number model of the analog part for
chip-level simulation in Icarus Verilog (``iverilog -g2012``). It measures
the clock period and steps the loop every 10 ns as five equations, which
the file gives at its top: the hold node BIAS charged by M0 and emptied by
C_B at f_CLK, M0's exponential law, the OTA as an integrator with slew
limits and the coupling of BIAS onto the pass gate through Cc, the mirror
gate filter, and the outputs g_k times M0's current at the filtered gate.
In steady state each output is g_k * C_B * f_CLK * V_BIAS. From power-up
the loop starts cold, with BIAS empty, and the reference V_BIAS reaches the
loop as a step after T_R, the delay of a step with the same area as
V_BIAS's start-up in the bandgap-alone run. The model holds the
outputs at zero while run is low, and raises bandgap_ok after the bandgap's
start-up time.

The model bench's start comparison (row model_start_agreement) runs the
extracted core with the bandgap and the clock generator from a 10 us supply
ramp, through
a 20 us clock gap at 2 MHz and a step from 2 to 20 MHz, and compares each
time to come within 3 % with the model's, driven the same way.

The model bench (``model`` in signoff/hohscal.toml) takes the parameters
from block runs at each corner. C_B comes from the kit's MIM parameters and
the two drawn units, V_BIAS from the bandgap alone, the gains from the
extracted core's operating point with C_B replaced by 1/(f_CLK * C_B), and
the time constant from that loop's crossover at 10 MHz. The extracted
wiring on C_B's switched top plate is charged and emptied with C_B, so the
model counts it in C_B. The bench then compares the model's 10 MHz unit
output with the whole circuit's extracted core (row model_agreement) and
runs the start comparison above. The tables give the parameters that it
wrote and the times of the start comparison in the CI run of commit
d459051. V_BIAS overshoots in the bandgap-alone run by more area than it
falls short, so T_R is zero at every corner and the model's V_BIAS steps
in at the supply's crossing of 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter or figure
     - tt
     - slow_cold
     - fast_hot
   * - C_B of the two MIM units (pF)
     - 2.0001
     - 2.2499
     - 1.7643
   * - extracted wiring on the top plate (fF)
     - 9.40
     - 9.40
     - 9.40
   * - V_BIAS of the bandgap alone (V)
     - 0.4999
     - 0.4995
     - 0.4985
   * - gain of iout_unit
     - 1.0002
     - 1.0002
     - 1.0002
   * - gain of iout_two_thirds
     - 0.6668
     - 0.6668
     - 0.6668
   * - gain of iout_one_third
     - 0.3334
     - 0.3334
     - 0.3334
   * - loop time constant at 10 MHz (us)
     - 1.5936
     - 1.9092
     - 1.4157
   * - C_H with the wiring on BIAS (pF)
     - 21.07
     - 23.52
     - 18.75
   * - pass gate at 10 MHz (V)
     - 0.69
     - 0.4182
     - 0.9836
   * - M0 current at 10 MHz (uA)
     - 9.9982
     - 11.239
     - 8.7944
   * - gate slope, per e-fold of current (mV)
     - 66.14
     - 59.34
     - 73.93
   * - pass gate with the clock stopped (V)
     - 1.7999
     - 1.6199
     - 1.6279
   * - BIAS with the clock stopped (V)
     - 1.5525
     - 1.5536
     - 0.49855
   * - gate slew up (mV/us)
     - 18.61
     - 14.83
     - 23.98
   * - gate slew down (mV/us)
     - 18.09
     - 14.66
     - 23.05
   * - gate coupling to BIAS through Cc
     - 0.3714
     - 0.3435
     - 0.3350
   * - gate filter time constant (us)
     - 3.5549
     - 4.1542
     - 2.9832
   * - bandgap_ok delay after 1.62 V (us)
     - 0
     - 0
     - 0
   * - model unit output at 10 MHz (uA)
     - 10.047
     - 11.289
     - 8.8444
   * - extracted core unit output at 10 MHz (uA)
     - 10.046
     - 11.28
     - 8.8386
   * - model against core (%)
     - 0.01042
     - 0.07754
     - 0.06547

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Time to within 3 %
     - tt
     - slow_cold
     - fast_hot
   * - V_BIAS delay after 1.62 V (us)
     - 0
     - 0
     - 0
   * - pass gate after a cold ramp (V)
     - 1.2347
     - 1.1938
     - 1.3183
   * - cold start, core (us)
     - 37.39
     - 56.87
     - 22.42
   * - cold start, model (us)
     - 40.03
     - 59.08
     - 22.76
   * - after the gap, core (us)
     - 32.05
     - 31.57
     - 31.67
   * - after the gap, model (us)
     - 29.59
     - 26.11
     - 30.05
   * - after the step, core (us)
     - 19.45
     - 22.28
     - 16.75
   * - after the step, model (us)
     - 17.90
     - 20.64
     - 15.42
   * - worst error of the model (%)
     - 7.96
     - 17.31
     - 7.93

``make model-sweep MODEL_PARAMETERS=FILE`` runs the model over 2 to 20 MHz,
clock stops and rate steps, with a parameter file that the model bench
wrote. With the tt parameters of the run in the tables above, the unit
output was 2.009 uA at 2 MHz, 10.047 uA at 10 MHz and 20.095 uA at 20 MHz.
From power-up the model came within 3 % of its final value 48 to 62 us
after the supply was valid (2 to 20 MHz). It came back within 3 % 29.6 to
29.9 us after a 20 us clock stop at 2, 10 and 20 MHz, 60.9 us after a
200 us stop at 2 MHz, 17.9 us after a step from 2 to 20 MHz and 13.3 us
after a step from 20 to 2 MHz. The recovery run of the whole circuit at tt,
recorded before the OTA was resized, gave 31.7 and 19.6 us for the first
stop and step (``make recovery-run``, schematic core).

What the port changed
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Published circuit
     - Hohscal
     - Why
   * - 0.18 um CMOS, bias for pipeline stages at 20 to 140 MS/s
     - SKY130, 2 to 20 MHz
     - the ADC of a wearable chip runs slower
   * - two-stage Miller OTA driving M0
     - folded-cascode first stage with a wide PMOS pair of 96/1 um a side,
       its well on the common source
     - a 0.5 V input common mode leaves little headroom for a PMOS pair at
       1.62 V and -20 C, so the pair takes its area (1.54 mV offset sigma)
       in width at a short length
   * - Miller capacitor
     - Cc from BIAS through Rz (pole at about 185 kHz)
     - keeps the clock ripple off the pass gate, which M0 would rectify into
       a current that the filtered mirrors do not copy
   * - unfiltered mirror gates
     - R_F and C_F between the pass gate and the mirror gates (about 46 kHz)
     - the outputs see the mean of the gate, not its ripple
   * - C_B of unspecified type
     - two cap_mim_m3_1 units of 29.99 x 16.44 um in a ring of dummies,
       bottom plate on vss
     - tracks the ADC's MIM sampling capacitors, and two short units carry
       9.4 fF of extracted top-plate wiring, 0.47 % of C_B
   * - V_BIAS from the chip's bandgap
     - own current-mode Banba bandgap with start-up and bandgap_ok
     - the IP stands alone
   * - bias always on
     - controller with en, synchronisers and a 4096-cycle ready
     - the ADC can stop the bias, and knows when the outputs are valid

Plots
-----

.. figure:: unit_vs_clock.png

   Unit output against f_CLK at tt, slow_cold and fast_hot, each with its
   ideal line C_B * f_CLK * V_BIAS from the run's own C_B and V_BIAS.
   ``make plots``: unit bench, duty 50 %, extracted core with the schematic
   bandgap and clock generator, mean of the two pre-charged runs.

.. figure:: startup.png

   V_BIAS and bandgap_ok after a 10 us supply ramp at the three corners.
   ``make plots``: start-up bench, schematic bandgap alone on two diode
   loads. bandgap_ok rises while the supply ramps, before V_BIAS settles.

.. figure:: loop_gain.png

   OTA loop gain at tt for 2 and 20 MHz, with the crossover and phase
   margin marked. ``make plots``: loop bench, C_B replaced by
   1/(f_CLK * C_B), extracted core with the schematic bandgap.

.. figure:: core_layout.png

   The drawn core, 302.8 x 270.0 um, with the OTA at the top right, the
   mirror bank at the left, C_H at the bottom left and C_B with its
   switches beside it. ``make picture`` renders build/layout/core.gds
   through KLayout.

The unit and loop curves were drawn by ``make plots`` from runs of the unit
and loop benches on commit 2e199d8, and were not drawn again after the
bandgap's start-up repair. The start-up curve was drawn from runs of
commit d459051. At tt the unit output's error
runs from 0.60 % at 2 MHz to 0.33 % at 20 MHz, and the loop crosses over
at 79.1 kHz with 64.2 deg at 2 MHz and at 93.0 kHz with 99.7 deg at
20 MHz.
