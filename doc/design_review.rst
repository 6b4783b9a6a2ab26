Design review
=============

Before design the plan was read against the specification, and concrete
cases were worked out from it. This table keeps each finding, how the
design answers it, and the run or test that covers it. Status describes the
state of the repository, and a figure in it names the run that made it. "CI
run", where no commit is named, is ``make test`` on a clean clone of commit
eb8ff90, where every bench that holds the core simulates its extracted
layout. Its figures for the benches that it shares with earlier versions
are the same.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - A Miller capacitor on M0's own cascode source splits no poles, so
       the BIAS pole stays at 32 kHz and the margin at 2 MHz is 18 to 31 deg.
     - fatal
     - Cc senses BIAS through Rz (200 kOhm, 2 pF) into the first-stage
       output, which is the pass gate.
     - ``loop`` bench at 2 and 20 MHz, every corner (row ota_phase_margin).
     - Met at every corner on the extracted core in the CI run. Least
       margin 65.6 deg at fast_hot, 2 MHz, and 72.7 deg at tt, 2 MHz.
   * - 2
     - Pole splitting carries the BIAS ripple onto the pass gate, and M0
       averages a rippled gate that the filtered mirrors do not see, so the
       unit output reads low.
     - fatal
     - Rz puts a pole at 400 kHz in the Cc path, so the gate sees little of
       the 2 MHz ripple while the loop keeps its crossover (90 kHz at 2 MHz, tt).
       R_F with C_F filters the mirror gates at about 60 kHz.
     - ``unit`` bench at 2 MHz, and the ``loop`` bench. The unit bench no
       longer reads M0's current, since the extracted core numbers its
       devices, so the unit output against C_B * f_CLK * V_BIAS carries
       this error.
     - Met in the CI run: unit error at most 1.79 % on the extracted core,
       of which about 1.5 % is the wiring on C_B's top plate. The schematic
       run of the previous version had M0 within 0.023 % of the unit
       output at tt, 2 MHz.
   * - 3
     - ready counted cycles before the supply and the bandgap were good.
     - serious
     - The controller counts only while rst_n, en and bandgap_ok are all
       high, each synchronised, and drops ready when any falls.
     - Logic bench with the model, and a recorded whole-circuit run with a 1 ms
       ramp at 20 MHz.
     - Built. rtl/bias_ctrl.sv clears each synchroniser and the count at
       once and synchronises only the release. The logic bench (row
       logic_bench) checks ready on the 4098th edge after all three inputs,
       with every model output within 3 %, and the control bench checks run
       on the transistor netlist at every corner. ``make ready-run`` at tt
       raised ready 183.2 us after every output was within 3 %
       (doc/design_notes.rst, Recorded runs).
   * - 4
     - ready stays high through a clock stop or a rate step.
     - serious
     - None in the circuit. The ADC's controller cycles en after a clock
       stop or rate change, and the datasheet gives the recovery time.
     - Recorded whole-circuit run with a 20 us clock gap and a 2 to 20 MHz
       step.
     - Run. ``make recovery-run`` at tt (schematic core, controller as RTL)
       gives the unit output back within 3 % 31.7 us after a 20 us gap at
       2 MHz, and within 3 % of its 20 MHz value 19.6 us after the step.
       The datasheet states the rule for en and these times.
   * - 5
     - The corner's C_B left out the MIM edge term.
     - serious
     - Benches read the kit's sw_cap_mim_ca and sw_cap_mim_dw, and the post
       script computes C_B from the units of the simulated netlist.
     - tcltest of mim_capacitance at the three cap corners and of the
       netlist reader. Every clocked bench prints cb_pf.
     - Tests pass, and cb_pf is 1.99988 pF at tt.
   * - 6
     - The start-up origin does not exist at slow_cold, where the ramp ends
       at 1.62 V.
     - serious
     - t0 = ramp * min(1, 1.62/vdd), taken from the source definition.
     - tcltest of startup_origin at 1.62, 1.8 and 1.98 V, and of a waveform
       that never settles.
     - Tests pass.
   * - 7
     - The plan assumed a PMOS threshold 0.4 V too low, so the pair had no
       headroom and the pass gate could not reach 0.39 V.
     - serious
     - PMOS pair of L = 0.5 um with its well on the common source, and mirror
       cells of 40/2.5 um so that 7.6 uA a cell needs a gate of 0.41 V at
       slow_cold.
     - ``operating`` bench at every corner, and an operating-point check at
       slow_cold, 20 MHz, cap high and V_BIAS + 3 sigma.
     - Met in the CI run on the extracted core. At slow_cold, 20 MHz, cap
       high and V_BIAS 3 sigma high, the tail has 156 mV of V_SD and the
       gate sits 178 mV above the floor. The gate stays at least 518 mV
       below its ceiling (fast_hot, 2 MHz, V_BIAS 3 sigma low).
   * - 8
     - The accuracy budget left out switch lag and the non-overlap gap at
       20 MHz.
     - serious
     - Charge switch of 5/0.15 um and discharge switch of 2/0.15 um (about
       420 Ohm each at slow_cold), and a gap of at most 1 ns.
     - ``clock`` bench (gap rows), the ``unit`` bench at slow_cold, 20 MHz, on
       the extracted core, and a switch-width sweep target.
     - Gap 0.41 ns at tt and 0.68 ns at slow_cold in the CI run. On the
       extracted core the unit error at slow_cold, 20 MHz is within
       1.47 %. ``make switch-sweep`` is recorded in doc/design_notes.rst:
       wider switches lag less but add to the top plate's capacitance, so
       the widths stay.
   * - 9
     - Whole-circuit transients may not fit the CPU budget.
     - serious risk
     - Benches are pre-charged from an operating point, the start-up bench
       is unclocked, and run lengths are set from the measured cost.
     - The CI log prints each bench's run time, and doc/design_notes.rst
       records the seconds per clock cycle.
     - Fixed. The CI run of commit ea42cb4 took 21 min 47 s on eight
       cores of an idle machine with 9585 s of bench time, against 37 min
       19 s and 15597 s for 89660c1 (doc/design_notes.rst, Simulation
       cost). The co-simulated benches keep ngspice's truncation tolerance
       of 7, the duty points and the line ends run from one pre-charge
       each, and the core's sign-off and the tests run beside the whole
       circuit's.
   * - 10
     - The port table did not close.
     - minor
     - Ports listed for every block.
     - ``operating`` bench: lone_nets of core and saturation margins of
       every cascode and current source.
     - Met at every corner and rate in the CI run. No lone net, least
       cascode margin 180 mV and least source margin 87.2 mV (slow_cold,
       20 MHz).
   * - 11
     - The unit-cell mismatch limit was written as 1.5 %.
     - minor
     - Cell limit 1.3 %, target 1.0 % (40/4 um cells).
     - ``match`` bench, 30 samples at tt, on the extracted core.
     - Met in the CI run: sigma 0.571 % for the 2/3 output and 0.770 % for
       the 1/3 output.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 25 22 20

   * - Case
     - Failing case
     - Fix
     - Row or test
     - Status
   * - A
     - A bandgap stuck in its false state passes the start-up row, and no
       row holds V_BIAS near 0.5 V.
     - The start-up bench also judges the final V_BIAS against 0.5 V and
       the level of bandgap_ok.
     - Rows bandgap_startup_level (at most 5 %) and bandgap_startup_ready
       (bandgap_ok high), both ramps, every corner.
     - Fixed. The level row caught a false state of an earlier bandgap at
       slow_cold (80 % low), now mended (doc/design_notes.rst).
   * - B
     - The unit bench ends before the loop has corrected a pre-charged gate.
     - Each unit run is made twice, from a gate 2 mV below and 2 mV above
       the expected value, and both must agree.
     - Row unit_precharge_agreement (at most 0.2 %).
     - Fixed.
   * - C
     - Cycling en with the clock stopped leaves ready high over unsettled
       outputs.
     - en low and bandgap_ok low clear their synchronisers and the counter
       at once, en low also clears run, and only the release is
       synchronised.
     - A logic bench case with an en pulse while clk is stopped.
     - Not built yet: the rule stands in the controller's description and
       in signoff/pending.
   * - D
     - The output current depends on the clock's duty cycle.
     - The clk port is specified for a duty of 45 to 55 %, and the error at the
       ends is budgeted and simulated.
     - Row unit_accuracy_duty at 45 and 55 %, same 3 % limit.
     - Fixed. The worst figure is 1.02 % at fast_hot, 55 %, 2 MHz, in the
       CI run.

Review of the first whole circuit
---------------------------------

The first whole circuit was read device by device and its benches were run
at extra corners and rates. Each finding below has a row or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 12
     - The OTA loop has 50.9 deg at fast_hot, 2 MHz, and 51.2 deg at ff,
       1.62 V, 85 C with passives low, and drawing adds capacitance on
       gate, BIAS and the Cc path.
     - serious
     - Cc from 2 to 3.65 pF and Rz from 200k to 236k, so that the inner
       pole through M0 and C_H moves above the crossover and the gate
       ripple stays where it was.
     - ``loop`` bench on the extracted core at 2 and 20 MHz, every corner
       (row ota_phase_margin, and core_loop_margin in signoff/core.toml),
       and ``make crossed``.
     - Schematic at least 66.3 deg at every corner and crossed corner, with
       one 0 dB crossing (``signoff sim``, loop bench). Extracted core in
       the CI run: 72.7, 79.4 and 65.6 deg at tt, slow_cold and fast_hot,
       2 MHz, and at least 101.5 deg at 20 MHz.
   * - 13
     - The mirror cells have 29 mV of drain-source margin at slow_cold,
       20 MHz, cap high (17.8 mV once the bench used the corner's C_B), and
       V_BIAS 3 sigma high adds 3.7 % of current.
     - serious
     - Cascode bias diode from 1/4 to 1/8 um, cells from 40/2.5 to 40/4 um.
       The operating bench loads BIAS with the corner's C_B and runs V_BIAS
       nominal and 3 sigma high and low.
     - Rows cascode_saturation and source_saturation at 2, 10 and 20 MHz,
       their V_BIAS high twins, and the finding-7 rows first_stage_tail,
       gate_above_floor and gate_below_ceiling, every corner.
     - Met in the CI run on the extracted core: least source margin
       72.9 mV with V_BIAS 3 sigma high (slow_cold, 20 MHz), and the mirror
       cells keep at least 79.6 mV on the schematic (``signoff sim``). The
       least source margin found is the OTA's tail, 32.8 mV at the crossed
       corner slow_passives_low with V_BIAS 3 sigma high (``make
       crossed``).
   * - 14
     - V_BIAS sigma is 6.21 mV, which alone gives the untrimmed output
       1.24 % sigma, and its contributors were unknown.
     - serious
     - Breakdown by device group with the same seeds (doc/design_notes.rst):
       the amplifier's pair and loads made 73 % of the variance. The pnp
       ratio went to 1:24, which lowers the offset's gain to V_BIAS from
       10.6 to 7.5, and the pair and loads grew.
     - ``vbias`` bench, 30 samples (row vbias_mismatch), with the
       start-up, drift and bandgap loop rows at every corner.
     - Sigma 4.84 mV in the CI run, with start-up at most 39.7 us, drift
       17.5 ppm/C and bandgap margin 63.4 deg. The breakdown is in
       doc/design_notes.rst.
   * - 15
     - Output mismatch was unmeasured at 2 MHz, where the cells sit deeper
       in weak inversion.
     - serious
     - Cells of 40/4 um (160 um2) aimed at 1.0 % for the one-third output at
       10 MHz.
     - ``match`` bench on the extracted core, 30 samples (rows
       output_mismatch_two_thirds and output_mismatch_one_third), and
       ``make match-2mhz``.
     - At 10 MHz on the extracted core in the CI run, 0.571 % and
       0.770 %, under the 1.0 % target. At 2 MHz, 0.683 % and 0.922 %
       (``make match-2mhz``).
   * - 16
     - The loop bench wired the OTA and mirror bank itself, so it could not
       simulate the drawn core.
     - serious
     - core has ports sense and bias, joined one level up in
       cells/hohscal.spice, and the loop bench instantiates core and breaks
       the loop between them.
     - ``loop`` bench, whose runs in the CI log list the extracted core.
     - Met. Row loop_on_extracted_core reads 1 at every corner in the CI
       run, and signoff/core.toml's table gives its loop row the netlist
       ``layout``. signoff's table for signoff/hohscal.toml calls these runs
       schematic because the bandgap is in them (signoff/pending,
       extracted_view_label).
   * - 17
     - ``.meas tran NAME param=...`` lines print a value and then
       ``failed``, so the tables showed cap_ca, cap_dw and clock_hz as none.
     - minor
     - The decks set those parameters as node voltages
       (benches/parameters.spice) and echo them once from the control
       section.
     - Every clocked bench's table line.
     - Fixed. cap_ca, cap_dw and clock_hz print once in every bench's
       line.

Review of the controller and the model
--------------------------------------

The placement of bias_ctrl in the top level, the co-simulated controller in
the long whole-circuit runs and the model's parameter runs were read again
against the specification. Two ripple decks were run at tt on the schematic
core, and the rest was reasoned from the netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 20 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 18
     - The controller drew its clock-edge currents from the raw vdd. At tt,
       2 MHz it bounced vdd by 13.6 mV and put 429 % of peak-to-peak ripple
       on the unit output (0.60 % without it), and no bench saw it.
     - serious
     - The controller has its own supply filter in cells/hohscal.spice, as
       the clock generator does (about 500 Ohm and 10 pF).
     - Row supply_bounce of the power bench, which holds the controller's
       transistor netlist, and a run of the ripple bench with the
       controller in.
     - Fixed. The ripple bench with hohscal and the controller's
       transistors gave 13.45 % at tt on the extracted core, against
       13.1 % without the controller (``signoff sim`` of a copy). The CI
       ripple bench stays without the controller, for time.
   * - 19
     - No CI run showed the controller's transistors at slow_cold or
       fast_hot, and none reaches ready. The power bench could pass with
       run stuck low.
     - serious
     - A control bench runs the transistor netlist with the clock generator
       at every corner. The power bench refuses a run whose outputs did not
       flow. ``make ready-transistors`` counts to ready on the transistor
       netlist alone at 20 MHz.
     - Rows control_run_edge, control_run_edge_again, control_run_clear,
       control_run_through_dip and control_ready_low, a post test, and the
       recorded rows ready_count_edge, ready_count_low_before and
       ready_count_run_edge of sweeps/records.toml.
     - Fixed. In the CI run of eb8ff90 run rises 0.28 to 0.57 ns after the
       second edge and clears 0.31 to 0.55 ns after en falls. In ``make
       ready-transistors`` at tt ready rose on the 4098th edge after the
       rst_n release, as on the RTL (doc/design_notes.rst, Recorded runs).
   * - 20
     - bandgap_ok rises at about 1.08 V, before V_BIAS settles, so with
       rst_n released at 1.4 V the margin of ready over V_BIAS depends on
       the ramp. ready rises before V_BIAS settles for ramps longer than
       1.41 ms at tt and 1.22 ms at slow_cold.
     - serious
     - rst_n must stay low until vdd reaches 1.62 V, as the port table
       and the datasheet's Power-up section say. Then ready comes at least
       4098 cycles after that.
     - ``make ready-run`` with rst_n at 1.4 V, at tt, slow_cold and
       fast_hot.
     - Fixed. ready rose 183.2, 147.7 and 160.6 us after every output was
       within 3 % at tt, slow_cold and fast_hot (doc/design_notes.rst,
       Recorded runs).
   * - 21
     - The model reaches 3 % in 7.5 us after run, while the transistors
       take 60 to 90 us from a cold start, and the model ignores V_BIAS
       settling.
     - serious
     - The model carries the hold node, the gate slew, the coupling
       through Cc, the gate filter and a cold start with the bandgap's
       start-up as a step of equal area, each parameter from a block run at the same corner.
       The model bench compares it with the extracted core from a
       10 us supply ramp, through a clock gap and a rate step, in place of
       the function bench, which cannot hold the model's block runs.
     - Row model_start_agreement (at most 20 %).
     - Fixed. 11.09, 14.23 and 11.06 % at tt, slow_cold and fast_hot in
       the CI runs of be302ad and 461e1b2, against 64 to 77 % for the first
       model.
   * - 22
     - The model's gains come out as 1 by construction, so it left out the
       extracted wiring on C_B's top plate and read 1.72 % from the core at
       fast_hot against the 2 % limit.
     - serious
     - The model's C_B adds the extracted capacitance of the top plate net
       xsc_top (31.8 fF), a block figure and not the compared run.
     - Row model_agreement.
     - Fixed. 0.021, 0.164 and 0.055 % at tt, slow_cold and fast_hot in
       the CI run of eb8ff90.
   * - 23
     - The co-simulation bridges switched at 30 and 70 % of the final
       supply, so during a ramp they saw bandgap_ok later than the logic
       would, and
       the recovery run holds en high although the datasheet tells the ADC
       to cycle it.
     - minor
     - The bridge now switches at half the final supply, one threshold,
       because the band between two thresholds also doubled the count (see
       doc/design_notes.rst). The ready run releases rst_n at 1.4 V, above
       that threshold. The recovery run gives the circuit's own recovery,
       and the datasheet adds the 4096 cycles of ready after en returns.
     - The recovery and ready records.
     - Accepted, stated in the datasheet.

Review of the drawn core, the model and the controller
------------------------------------------------------

The drawn core, the model and the controller were run from a clean clone
and read again, with more runs beside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 20 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 24
     - The unit output misses 3 % over mismatch. 10 samples of the unit
       bench at tt, 10 MHz, on the extracted core gave -0.91 to 3.11 %
       against C_B * f_CLK * V_BIAS of each sample, a mean plus 3 sigma of
       4.8 %. The OTA pair was 4/0.5 um, and C_B's switched top plate
       carried 31 fF of wiring.
     - serious
     - The OTA's pair is 96/1 um a side, its folding sinks 8.6/16 um and its
       top mirror 4/8 um, for an input offset of 1.27 to 1.54 mV sigma in
       two draws of 30 samples, against 8.62 mV before. C_B is two units of 29.99 x 16.44 um with the top
       node on metal4 alone, which cut its wiring from 31.8 to 9.4 fF. M0's
       cells share the centroid of the unit output's cells in the drawn
       array, read from the extracted devices, so they were left in place.
     - Rows unit_accuracy_mismatch (match bench, mean plus 3 sigma of 30
       samples at tt, at most 3 %) and ota_input_offset (offset bench,
       sigma of 30 samples, at most 2.5 mV). ``make mismatch-corners``
       records 30 samples at slow_cold and fast_hot, 2 and 20 MHz, both
       duty ends (doc/design_notes.rst, Recorded runs).
     - Fixed at tt. 2.50 % (mean 0.843 %, sigma 0.553 %) and 1.54 mV in
       the ``signoff run`` of commit 2e199d8. The attempts are in
       doc/design_notes.rst, Accuracy over mismatch. Open at the corners.
       ``make mismatch-corners`` holds 3 % at seven of its eight points
       and gives 3.51 % at slow_cold, 2 MHz, 55 % duty, which
       signoff/pending lists.
   * - 25
     - bandgap_ok toggles during start-up and V_BIAS overshoots to 1.08 to
       1.16 V on the 10 us ramp.
     - serious
     - Not built yet.
     - None yet.
     - Open.
   * - 26
     - CI had 3 minutes to spare in 30.
     - serious risk
     - The co-simulated benches set ``.option xtrtol=7``, since ngspice
       otherwise lowers its truncation tolerance to 1 when a deck holds an
       XSPICE device. The duty points and the line ends run from one
       pre-charge each, the start comparison's settled parts end 15 us
       earlier, and ``make test`` runs the core's sign-off and the tests
       beside the whole circuit's. No limit, corner or sample count
       changed. The duty rows now read one run in place of the worse of
       two (0.034 % lower at slow_cold, 20 MHz, 45 %), the line ends are
       read 20 us after their pre-charge, and the start comparison's cold
       start and gap recovery end 15 us earlier (doc/design_notes.rst,
       Simulation cost).
     - The CI log's wall time and bench times.
     - Fixed. The CI run of ea42cb4 took 21 min 47 s on an idle machine
       with 9585 s of bench time, and that of 0e817e0, before the
       truncation tolerance and the start comparison changed, 34 min 8 s
       with 15192 s on a machine that ran about a fifth slower
       (doc/design_notes.rst, Simulation cost).
   * - 27
     - The unit bench's pre-charges did not straddle the settled gate at
       slow_cold, because they were found with the nominal 2 pF against
       2.29 pF of C_B with its wiring.
     - minor
     - The pre-charge takes the corner's C_B and the top plate's wiring
       from benches/parameters.spice, and post.tcl refuses a run whose C_B
       differs from the netlist's by more than 0.1 %, or whose wiring
       differs from the extracted by more than 5 fF.
     - Row unit_precharge_agreement, post tests post-precharge-1.1 to 1.6,
       and ``make unit-long`` (the unit bench at slow_cold, 20 MHz, for
       60 us).
     - Fixed. At slow_cold, 20 MHz, on the layout with 31.8 fF, the two
       25 us runs read 1.218 and 1.134 %, either side of the 1.166 % of
       the 60 us run, where the nominal pre-charge gave 0.999 and 0.917 %.
   * - 28
     - The ripple row is read without the controller.
     - minor, stretch
     - Not built yet.
     - Row output_ripple at every corner.
     - Open.
   * - 29
     - layout/mirror_bank.tcl and layout/ota.tcl each defined their own
       rect, via, device, ring and pin procedures.
     - minor
     - One set in layout/common.tcl, with layout::ring, layout::tie and
       layout::device_at_origin added, serves the OTA, mirror bank, C_B and
       core scripts, which define no primitives of their own.
     - ``make layout`` and the DRC and LVS of signoff/core.toml.
     - Fixed. signoff/core.toml passed DRC, LVS and its fault on the
       merged layout (commit 320f5df).
   * - 30
     - bandgap_ok, not the outputs, gates nothing during start-up, and the
       outputs follow the V_BIAS overshoot.
     - minor
     - Not built yet, follows finding 25.
     - The function run's first 60 us, recorded.
     - Open.
   * - 31
     - ``make sim`` failed in a fresh clone, because it did not draw the
       core first.
     - serious for a new user
     - Every target that simulates the core depends on ``make layout``.
     - ``make sim`` in a fresh clone with an empty HOME.
     - Fixed. In a fresh clone of commit aed6515 with an empty HOME, it
       drew the core, printed the three output currents and a worst error
       of 0.467 %, in 13 min 28 s. In a fresh clone of ea42cb4 it took
       6 min 43 s on an otherwise idle machine, with 0.472 %.

   * - 32
     - Row supply_bounce reads the power bench from 10 to 20 us, which by
       the RTL and the bench's reset release holds counts of about 100 to
       200 of the ready counter, where at most 8 of its 12 bits toggle on
       one clk edge. The count was not read from the run. The edges where
       11 or 12 bits toggle can draw more charge from the controller's
       decoupling and are not simulated.
     - minor
     - Not built yet. Shortening the power bench's window to 50 cycles
       lowered the bounce from 0.682 to 0.651 mV, which showed that the
       figure depends on the window.
     - None yet. signoff/pending lists it as bounce_counter_rollover.
     - Open.
   * - 33
     - The start-up kick refired on the loop's undershoot, so V_BIAS
       oscillated on many ramps.
     - fatal
     - 0.8 pF on sense delays the re-arm.
     - Rows bandgap_startup_ramps, _crossings, _mismatch and their steady
       rows.
     - Fixed, 21.6 us at most in CI of d459051.
   * - 34
     - The start-up rows read as the circuit's, but their bench loads the
       bandgap with two diodes, not the core.
     - minor
     - Results name the bandgap alone on diode loads.
     - README and datasheet, Results.
     - Fixed in the documents.

Planted faults
--------------

Each planted fault is a patch that signoff applies to a copy of the project.
Its first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Fault
     - Slip
     - Caught by
     - Status
   * - bandgap_kick_gate (signoff/hohscal.toml)
     - The bandgap's start-up kick takes its gate from bandgap_ok instead of
       the sense node, so it holds the source gates low once the core runs.
     - Row bandgap_startup_level
     - Caught in the CI runs of af1e936, eb8ff90 and 461e1b2 (faults check
       of signoff/hohscal.toml).
   * - hold_capacitor_columns (signoff/core.toml)
     - layout/core.tcl draws the hold capacitor with three columns of units
       instead of four.
     - LVS of the drawn core
     - Caught in the CI runs of af1e936, eb8ff90 and 461e1b2 (faults check
       of signoff/core.toml).

   * - bandgap_output_resistor (signoff/hohscal.toml)
     - The bandgap's output resistor R3 is typed as 1141 squares in place of
       1411. V_BIAS falls to 0.404 V, and with it the model's V_BIAS and all
       three of the model's outputs.
     - Row model_vbias_level (bench model_blocks)
     - Caught in the CI runs of eb8ff90 and 461e1b2 (faults check of
       signoff/hohscal.toml). With the patch applied to a copy, V_BIAS fell
       to 0.404 V at tt, 19.1 % against 3 %.
   * - bias_ctrl_ready_clear (signoff/hohscal.toml)
     - The controller's settle counter and ready are cleared by rst_n alone,
       so ready stays high when en or bandgap_ok falls.
     - Row logic_bench
     - Caught in the CI runs of eb8ff90 and 461e1b2 (faults check of
       signoff/hohscal.toml). With the patch applied to a copy, the logic bench
       counted 18 failures.
