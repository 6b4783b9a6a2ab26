Design notes
============

Each note records a design failure met while building Hohscal, its cause and
the fix. Figures come from runs of ``signoff sim`` at the corner named, on
the schematic unless the note names the extracted core.

Simulation cost
---------------

With the drawn core, every bench that holds the core simulates its
extracted netlist, which runs about 1.6 times slower than the schematic
(three unit runs at slow_cold, 20 MHz took 29.7 CPU minutes against 18.5).
The first CI run with the extracted core took 31 min, over the 30 min aim,
so the unit runs went from 30 to 25 us and the match runs from 15 to 10 us.
A cut of the unit runs to 20 us failed the pre-charge agreement row
(0.208 % at slow_cold, 20 MHz) and was undone.

The controller's transistors cost far more than its size suggests (see
Controller below), so only the power and control benches hold them in CI.
The CI run of commit af1e936 took 24 min 31 s on an idle machine and used
10951 s of bench time, and that of eb8ff90 took 34 min 27 s and 14537 s.
Later versions added the start comparison of the model against the
extracted core and a longer line bench. The CI run of be302ad, with two
more simulations on the machine, passed signoff's 30 minute limit in each
function run, and the CI run of 2549bcc took 48 min.

signoff starts the runs in the order of the rows, the specification's first
and the project's own after them, and each run of a bench in the order of
its corners and points. A bench that serves only the project's own rows
therefore starts last. Three changes followed.

* Every transient bench solves with KLU (``option klu``). 30 us of the
  function bench at tt took 141 s against 157 s with ngspice's default
  solver, and a control, ripple, line and unit run each gave the figures of
  the CI run of be302ad to the three digits that its tables give.
* The model bench runs the start comparison after its 10 MHz comparison, so
  the block runs are made once per corner, and the comparison starts with
  the specification's rows instead of last. It had run as a bench of its
  own, model_start.
* The function run ends at 125 us, not 150 us (see Slow rise of the outputs
  after run).

The CI run of 461e1b2 took 45 min on 8 cores and used 19217 s of bench
time, with a recorded run on one core for its first 33 minutes. Two CI runs
of the same benches on an idle machine (9e5e078 and 763d496) took 37 min
41 s and 33 min 1 s, with 15579 and 13969 s of bench time. The same deck
took up to a fifth longer in one run than in another.

The unit, match and line decks then printed every 2 ns, which ngspice also
takes as their largest time step. In trial runs with a 5 ns step
(``signoff sim`` at slow_cold) a line run took 410 s against 618 s in the
CI run of 461e1b2, and three unit runs at 20 MHz 411 s each against about
590 s, with figures within 0.003 %. The three decks now print every 5 ns.
The CI run of df589bb took 33 min 25 s on an idle machine and used 14383 s
of bench time, and that of 488ef4b 28 min 19 s and 12010 s. That is about
30 minutes of the 8 cores before signoff's own steps, the core's
configuration and the tests, so no order of the runs could bring the whole
within 30 minutes. The same deck took up to a fifth longer in one run than
in another.

The resized OTA and the redrawn C_B added the offset bench (30 operating
points) and row unit_accuracy_mismatch, which reads the match bench's runs.
The power bench now prints every 5 ns, which took 539 s against 693 s in
trial runs at tt, for figures within 0.1 %. A trial of the unit bench at 10 ns ran 9 % faster at
slow_cold, 20 MHz, but moved the 2 MHz figure by 0.004 % and its pre-charge
spread from 0.00006 to 0.0025 %, so the unit bench stays at 5 ns. A line
bench that stepped the supply at 20 us in place of 40 us read its first
window 0.028 % above the settled output, more than the 0.020 % figure at
slow_cold, and was not taken.

The CI run of 89660c1 took 37 min 19 s on an idle machine and used 15597 s
of bench time. The ``signoff run`` of 2e199d8, with the same benches and
three more unit runs beside it for its first 12 minutes, used 13106 s an
hour before.

The CI run of 0e817e0 then took 34 min 8 s with 15192 s of bench time. It
already ran the duty points and the line ends from one pre-charge each (see
below), but the machine ran about a fifth slower than in the run of 89660c1
(the match bench took 1809 s against 1519 s). The changes below cut the
bench time without changing a limit, a corner or a sample count. Three of
them change what a row reads, and each says by how much.

* The co-simulated benches keep ngspice's truncation tolerance. ngspice
  lowers trtol from 7 to 1 in any deck that holds an XSPICE device, and
  prints "Reducing trtol to 1 for xspice 'A' devices". In ngspice runs of
  a 5 us copy of the model bench's 10 MHz core deck at tt, the deck took
  3950 time steps alone, and 7223 with either an adc_bridge on a constant
  input or an unconnected digital inverter added. With the bridge and
  ``.option xtrtol=7`` it took 3950 again, at the same current to 7
  digits. benches/cosim.spice sets that option. The function bench then
  took 540 to 560 s a corner (``signoff sim``, three corners at once), where
  a copy 8.5 us shorter without the option had taken 910 to 1010 s, and
  its worst errors moved by at most 0.005 % from the CI run of 0e817e0
  (0.4719, 0.3527 and 0.4999 % at tt, slow_cold and fast_hot), with row
  function_settled at 0.0147 %.
* The duty rows run the unit bench once, from the expected gate
  (``precharges = 1`` in row unit_accuracy_duty), in place of the two runs
  from 2 mV below and above it. The loop is close to linear over those
  4 mV, so the one run ends near the mean of the two. At slow_cold, 20 MHz
  and 45 % duty (``signoff sim``) it read 22.404 uA, against 22.412 and
  22.397 uA from the two pre-charges in the CI run of 89660c1, and an
  error of 0.328 % against their worst of 0.362 %. The row's figure at
  this point is therefore 0.034 % lower than the worse pre-charge gave. An
  ngspice run of a copy of that deck, outside signoff, read its 10 to 15,
  15 to 20 and 20 to 25 us windows as 22.430, 22.413 and 22.407 uA, so the
  last window is about 0.02 % above the settled current. An unchanged copy
  of the deck, run with signoff's command line outside signoff, also read
  22.407 uA, 0.013 % above signoff's own run, so the offset lies in how
  signoff starts ngspice. It was not traced.
  Row
  unit_precharge_agreement still holds the two pre-charges at 50 % duty,
  where the loop is the same. The model bench's 10 MHz run of the core
  also starts from the expected gate now.
* The line bench runs each end of the supply range from its own
  pre-charge for 25 us and reads 20 to 25 us, as the unit bench does, in
  place of one 90 us run with a step. At slow_cold (``signoff sim``) it
  read 0.0262 %, against 0.0317 % from the 90 us run in the CI run of
  89660c1. The new windows read 0.009 % higher at the low end and 0.004 %
  higher at the high end than the 90 us run's, which is taken as the
  settling that the 20 us leave. No longer run of the new bench was made.
* The start comparison of the model bench runs 195 us in place of 225 us.
  Its cold start and its recovery from the clock gap each end 15 us
  earlier, and the 20 MHz step keeps its 40 us. At slow_cold (``signoff
  sim``) the core's final currents of those two parts came 0.10 and
  0.12 % above those of the 225 us run, well inside the 3 % band, each
  part still held its band for the 10 us that the measure asks for, and
  row model_start_agreement read 17.30 % against 17.81 %. At fast_hot it
  read 7.94 % as before.
* ``make test`` runs signoff/core.toml and the measurement tests beside
  signoff/hohscal.toml and prints their logs when it has ended, since the
  whole circuit's first checks keep only one core busy.

Four other cuts were tried and dropped.

* A clock source with the same 100 ps edges written as a behavioural
  source, which sets no breakpoints, took 0.5 to 0.75 of the time of the
  pulse source at 20 MHz with largest steps of 1 to 5 ns. It read the unit
  output 0.07 to 0.2 % high at slow_cold, 20 MHz and 45 % duty, and came
  within 0.02 % only with 0.5 ns steps, where it took longer than the
  pulse source. These runs were ngspice runs of copies of signoff's decks,
  compared with the CI run's figures. Run the same way, the pulse source
  with 1 and 2 ns largest steps read 0.013 % above the CI run, the same
  offset as the untraced one above, so the pulse source stays at 5 ns.
* The power bench read over 5 to 10 us in place of 10 to 20 us gave the
  power within 0.01 %, but a supply bounce of 0.651 mV against 0.682 mV.
  The bounce depends on the window, most likely through how many of the
  ready counter's bits toggle in it (doc/design_review.rst, finding 32), so
  the window stays at 100 cycles.
* The function bench with en raised at 11.56 us in place of 20.06 us, and
  its run and windows 8.5 us earlier, gave the same worst errors within
  0.006 % at the three corners (``signoff sim``), but its two windows at
  slow_cold differed by 0.060 % against 0.015 %, so the outputs were less
  settled at its end. The function bench keeps its timing.
* The control bench with a 5 ns largest step in place of 1 ns took 24 %
  less time, with its edge times within 0.005 ns, but read the largest
  glitch on ready as 0.76 mV against 0.87 mV, so it keeps 1 ns.

The CI run of ea42cb4 took 21 min 47 s on an idle machine and used 9585 s
of bench time, of which its spec check took 1228 s. The table gives both CI
runs' times. The machine ran faster in the second run as well: the match
bench, which did not change, took 1422 s against 1519 s.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 14 14

   * - bench
     - simulated time in ea42cb4
     - clock cycles
     - 89660c1, all runs
     - ea42cb4, all runs
   * - unit
     - two runs of 25 us at 50 % duty, one at 45 and 55 %
     - 100 or 50 at 2 MHz, 1000 or 500 at 20 MHz
     - 4677 s, 18 runs
     - 2706 s, 18 runs
   * - model
     - block runs, a 25 us run at 10 MHz and the 195 us start comparison
     - 250 and about 1070
     - 2626 s, 3 runs
     - 1784 s, 3 runs
   * - match
     - 10 us at 10 MHz, each of 30 samples
     - 100
     - 1519 s, 30 runs
     - 1422 s, 30 runs
   * - function
     - 125 us at 10 MHz, controller as RTL
     - 1250
     - 3248 s, 3 runs
     - 1353 s, 3 runs
   * - line
     - two runs of 25 us at 10 MHz
     - 500
     - 1467 s, 3 runs
     - 651 s, 3 runs
   * - power
     - 20 us at 10 MHz, controller as transistors
     - 200
     - 837 s, 1 run
     - 647 s, 1 run
   * - ripple
     - 30 us at 2 MHz
     - 60
     - 244 s, 3 runs
     - 260 s, 3 runs
   * - control
     - 2 us at 20 MHz, controller as transistors
     - 40
     - 331 s, 3 runs
     - 224 s, 3 runs
   * - flow
     - the stock OpenROAD flow on 2 threads
     -
     - 143 s, 1 run
     - 110 s, 1 run

The other benches took 505 and 428 s together. The bandgap benches are
unclocked, and the offset and operating benches run operating points.

The CI run of d459051 took 12 min 34 s on an idle machine and used 5415 s
of bench time, of which its spec check took 696 s. The start-up bench there
ran 72 runs with steps of at most 20 ns (six ramps at each corner, the
supply and temperature crossings and 30 samples) in 296 s. The machine ran
faster than in the runs above: the match bench, whose deck did not change,
took 799 s.

Core
----

Pass gate above vdd at the start of a run
   A transient started with ``uic`` left the pass gate and BIAS at zero, so
   the OTA drove the gate past vdd before the loop took hold. The benches
   now find an operating point with BIAS and the gate pre-charged through
   large resistors, remove the resistors and start the transient from that
   point.

Loop break opened the compensation
   Breaking the OTA loop at the single BIAS input of the OTA also cut Rz and
   Cc from BIAS, so the loop bench measured a circuit without its
   compensation. The OTA has separate ``sense`` and ``bias`` ports, joined
   at BIAS in the core, so that the loop bench breaks the path into the pair
   while Cc stays on BIAS.

Fatal model error for a long narrow PMOS at ss
   pfet_01v8 of 0.42/20 um stops ngspice at ss with a negative Pclm. The
   cascode bias diodes use two 0.42/8 um devices in series instead.

Top-mirror headroom
   The OTA's top mirror had 35 mV of drain-source margin at slow_cold. The
   PMOS cascode bias was moved lower and the cascodes widened to 4/1 um,
   which gives 131 mV at tt.

Separate cascode bias for M0
   A cascode bias for M0 apart from the output cells was tried to reduce
   the unit error at 2 MHz. It changed nothing measurable and was removed.

Output ripple from supply bounce
   The unit output showed 89 % peak-to-peak ripple at 2 MHz, tt, and 155 %
   at fast_hot, against the 1 % stretch limit. The peaks were
   sub-nanosecond spikes. The clock drivers pulled the supply through the
   bench's 10 Ohm source at each edge, and the bounce reached the output
   through the drain and well capacitance of the output cascodes. With a
   stiff supply the ripple was 0.33 %. The clock generator now runs from
   its own supply node, fed through about 500 Ohm of res_high_po and held
   by 10 pF of NMOS gate decoupling, so the drivers draw their edge
   currents locally. In the CI run the ripple is 0.60 % at tt, 0.36 % at
   slow_cold and 0.89 % at fast_hot.

OTA loop margin at 2 MHz
   The loop had 50.9 deg at fast_hot, 2 MHz, and 51.2 deg at ff, 1.62 V,
   85 C with passives low, too little for the capacitance that drawing adds.
   The second pole comes from the inner loop through M0, C_H and Cc, near
   gm0 * Cc / (2 pi C_H (Cc + C_gate)), and with Cc of 2 pF against about
   6 pF on the gate it sat near the 90 kHz crossover. Cc is now 3.65 pF (two
   30 um MIM units), which raises that pole and lowers the crossover. Rz
   went from 200k to 236k so that Rz * Cg, which sets the gate ripple above
   the Rz-Cc corner, stays where it was. The schematic loop now has at least
   66.3 deg at every corner and crossed corner, and the ripple and unit rows
   did not move.

Mirror cells near the edge of saturation at 20 MHz
   The operating bench loaded BIAS with a nominal 2 pF, which understated
   the current by 13 % at cap high. With the corner's C_B the mirror cells
   had 17.8 mV of drain-source margin at slow_cold, 20 MHz, and 14.3 mV with
   V_BIAS 3 sigma high. The cascode bias diode went from 1/4 to 1/8 um, which
   raises the cells' V_SD by about 100 mV, and the cells went from 40/2.5 to
   40/4 um for matching. The bench now loads BIAS with the corner's C_B and
   runs each corner at V_BIAS nominal and 3 sigma high and low.

Extracted MIM top plates add to C_B
   Magic's extraction counts metal4 over metal3 as wiring capacitance even
   inside a MIM unit, where the MIM's own top plate lies between them
   (84 aF/um2 and 70 aF/um of edge). With the generator's full top-plate
   metal4, the switched top node of C_B carried 120 fF to vss, 6 % of C_B,
   in ``signoff extract`` of the first C_B cell alone, and the unit output
   follows it. The C_B units are now drawn with the
   generator's contact coverage at 5 %, which leaves a metal4 strip of
   0.33 um, the metal3 sheet is cleared under the top node's bus and riser,
   and C_B is four units of 15.66 um in place of eight of 11.03 um, which
   shortens the strips. The node now carries 31 fF, 1.5 % of C_B, read from
   ``signoff extract signoff/core.toml core``. The other MIM arrays keep full
   plates, since their extra capacitance only adds to C_H, Cc, Cg and C_F.

Clock edges on the output tracks
   The first drawn core ran phi1 and phi2 in the channel right beside the
   three output tracks, and the outputs beside each other. The extraction
   gave 5.5 fF from phi1 to iout_one_third and about 25 fF between
   neighbouring outputs, and the unit output showed 58 % peak-to-peak
   ripple at 2 MHz at tt and 82 % at fast_hot in the first CI run, in
   spikes at the phi1 edges (against 0.60 and 0.89 % on the schematic). The
   channel now carries phi1 and phi2 below the vss track, and a quiet bias
   track lies between each pair of outputs, which took the ripple to 13.1 %
   at tt and 15.8 % at fast_hot (``signoff sim``, ripple bench). The rest
   came through the mirror bank (next note).

BIAS beside the outputs in the mirror bank
   M0's cascodes were interleaved with the output cascodes, so the BIAS
   track ran 0.5 um beside iout_unit and beside the cascode gate bar, with
   20 fF to each in the extraction. BIAS steps by 45 mV at each phi1 rise at
   2 MHz, which is C_B / (C_B + C_H) of 0.5 V, and the step gave 13.1 %
   ripple at tt. Copies of the ripple deck with chosen capacitors removed
   from the extracted netlist gave 1.21 % without the BIAS to iout_unit
   coupling and 0.62 % without the cascode bar's as well. Three layouts
   were tried, each with ``signoff sim`` of the ripple bench:

   .. list-table::
      :header-rows: 1
      :widths: 50 25 25

      * - layout
        - tt
        - fast_hot
      * - M0's cascodes in a well of their own, outputs out of the channel
        - 0.686 %
        - 1.053 %
      * - and a vdd track between the cascode bar and the unit track
        - not run
        - 1.007 %
      * - the shield track on vss in place of vdd
        - 0.525 %
        - 0.794 %

   The first layout put the unit track beside the cascode bar (19 fF),
   which carries about 0.6 mV of BIAS ripple through M0's cascodes. The vdd
   shield cut that coupling but added 17 fF to vdd, which bounces 0.3 mV
   behind the bench's 10 Ohm. The third layout stands. BIAS now couples
   0.003 fF to iout_unit and 2.5 fF to the cascode bar, and the ripple is
   0.309 % at slow_cold. signoff/core.toml passed DRC and LVS on it with no
   change of the schematic.

Resistor extracted as the wrong device
   Magic left out the RPM implant of a res_high_po generator cell where
   paint in the parent overlapped the cell, so LVS saw res_generic_po. The
   mirror bank is drawn in a draft cell and flattened at the end, and
   core.tcl paints only between the blocks.

Outline drawn at twice its size
   ``box values`` gives Magic's internal units of 5 nm, while the
   FIXED_BBOX property takes lambda of 10 nm, so the mirror bank's first
   outline came out doubled. The property is now written in lambda.

Initial condition on an inner net of the extracted core
   The benches set ``.ic`` on the gate filter node
   ``xdut.xcore.xmirror.filtered``, which the flat extracted core names
   ``xmirror_filtered``. ngspice ignored it and then stopped with an .ic
   syntax error. The filter node follows the gate through R_F in the
   initial operating point, so the benches now set only the gate and BIAS.

Device reads in the extracted core
   The extracted core numbers its devices (x0, x1 and on), so the
   operating bench's reads such as ``@m.xcore.xota.xmtail`` do not exist
   there. benches/operating.tcl finds each cascode and current source in
   the simulated netlist by its gate and channel nets, schematic or
   extracted, and writes the reads into the deck. The unit bench no longer
   reads M0's current, and judges the unit output alone.

Accuracy over mismatch
----------------------

The match bench prints each sample's unit output against C_B * f_CLK *
V_BIAS of that sample, with V_BIAS averaged over the sample's own window.
Row unit_accuracy_mismatch holds the mean plus 3 sigma of the 30 samples at
tt, 10 MHz, on the extracted core, to 3 %. Each attempt below is a
``signoff sim`` of the match bench, or of the whole configuration, at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 16 20

   * - design
     - mean
     - sigma
     - mean + 3 sigma
     - run
   * - OTA pair 4/0.5 um, 31.8 fF on C_B's top plate
     - 2.03 %
     - 1.82 %
     - 7.49 %
     - match bench, 30 samples
   * - OTA sized for 1.27 mV sigma, 31.8 fF
     - 1.50 %
     - 0.74 %
     - 3.72 %
     - match bench, 10 samples, V_BIAS from the operating point
   * - OTA sized, C_B redrawn with 9.4 fF
     - 0.843 %
     - 0.553 %
     - 2.50 %
     - ``signoff run`` of commit 2e199d8, 30 samples

The match bench reads 5 to 10 us after the pre-charge. Three samples of the
last design run on to 25 us read 0.20 % lower there, so the row's figure
stands about 0.2 % high, and ``make mismatch-corners`` reads 20 to 25 us.

OTA offset of 8.6 mV sigma
   The OTA's input pair was 4/0.5 um, two fingers of 2 um a side. The new
   offset bench (benches/offset.sp, row ota_input_offset) gave 8.62 mV
   sigma over 30 samples at tt, against an estimate of 6 mV, because the
   kit scales the PMOS mismatch by about 1.48 for fingers of 2/0.5 um. The
   pair is now 96/1 um a side in eight fingers of 12 um, the folding sinks
   8.6/16 um and the top mirror 4/8 um, each interdigitated with dummies at
   the ends. The offset was 1.27 mV sigma in the bench's first draw and is
   1.54 mV in the CI run of 89660c1, whose deck draws other samples (see
   Mismatch draws follow the netlist). The bench gives -0.0165 mV with
   no mismatch, the operating bench's BIAS less V_BIAS, and -5.016 mV in a
   copy with 5 mV in series with the core's vbias.

Sinks on a short reference
   The first 9.6/16 um sinks, mirrored from the 4/4 um reference diode,
   carried 0.435 uA in place of 0.28 uA, because NMOS of equal W/L but
   different length do not carry equal currents. Every NMOS on ibias is now
   16 um long, with widths fitted to the former currents at tt.

Phase margin lost to the larger pair
   With the 96/1 um pair and an 8/16 um top mirror, the schematic loop had
   52.8 deg at fast_hot, 2 MHz, against 66.5 deg before. The pair's gm/I
   rose from 17.2 to 21.3, which moved the crossover from 71 to 88 kHz, and
   the top mirror's gate capacitance is a pole in the sense path. A 6/12 um
   mirror gave 54.1 deg and the 4/8 um mirror gives 56.7 deg on the
   extracted core, for 0.2 mV more offset. A third Cc unit would give
   68.4 deg on the schematic, but it slows the start-up and was not taken.

Top-plate wiring of C_B
   The switched top plate carried 31.8 fF of extracted wiring, 1.55 % of
   the unit output. A scratch extraction with signoff's settings, cut into
   labelled pieces, put 14.4 fF in the four units' own metal4 strips, about
   0.2 fF per um of strip, 13.1 fF in the metal5 bus and riser, and the
   rest in straps, vias and the switches. C_B is now two units of
   29.99 x 16.44 um in one column, whose strips are the generator's
   narrowest and only 16 um long. The top node runs up a channel between
   the dummies on metal4 alone, with no metal5, to the switches just above
   the ring. The wiring is 9.4 fF, of which 6.4 fF are the two strips. Two
   square units of 22.21 um gave 11.6 fF.

Benches that declared C_B themselves
   After the first redraw of C_B the loop row failed at slow_cold, because
   the loop deck still declared four units of 15.66 um and differed from
   the netlist by 0.34 %. benches/parameters.spice now declares C_B's units
   and its top plate's wiring once for every bench. LVS passed with the
   stale schematic of four units too, since netgen merges parallel MIM
   units and their areas differed by 0.58 %, inside its 1 %, so only the
   benches' check of C_B against the extracted netlist (0.1 %) caught it.

Pre-charge from the nominal C_B
   The pre-charged benches loaded BIAS with 1/(f_CLK * 2 pF) to find the
   gate, while C_B with its wiring is 2.29 pF at slow_cold. At slow_cold,
   20 MHz, both 25 us runs then came from below the settled output: 0.999
   and 0.917 % against 1.166 % after 60 us (CI run of 488ef4b and
   ``make unit-long``). The pre-charge now takes the corner's C_B and the
   wiring from benches/parameters.spice, and post.tcl refuses a run whose
   C_B differs from the netlist's by more than 0.1 % or whose wiring differs
   from the extracted by more than 5 fF. The two runs then give 1.218 and
   1.134 %, either side of 1.166 % (``signoff sim`` of the unit bench at
   slow_cold, 20 MHz, on the layout with 31.8 fF).

Mismatch draws follow the netlist
   The first match run after benches/parameters.spice gained C_B's
   parameters drew other samples than the CI runs before it, with the same
   seeds (sample 1's two-thirds error went from 0.565 to -0.081 %). ngspice
   draws the mismatch in the order in which it evaluates parameters, so a
   change of the deck can change every sample. Compare sigma and mean
   across versions, never single samples. The capacitor and resistor that
   the start-up repair added to the bandgap moved the CI run's figures in
   this way, from those of commit ea42cb4 to those of d459051: V_BIAS
   sigma from 4.84 to 3.90 mV, the two smaller outputs from 0.552 and
   0.913 % to 0.454 and 0.787 %, the unit accuracy's mean plus 3 sigma
   from 2.50 to 2.51 %, and the OTA offset from 1.54 to 1.51 mV.

Generator origin of the resistor
   The first common procedure that places a kit device by its own origin
   moved R_F by 0.265 um, because the resistor generator places its
   instance by a fixed outline that its paint overhangs. A layer-by-layer
   comparison with the former GDS showed it before DRC. layout::device_at_origin
   now compares the paint's bounding boxes on both sides.

Bandgap
-------

Relaxation oscillation at tt
   The first bandgap compared a tap of branch b with the emitter of branch b
   to decide whether the core was on, and kicked the cascode bias from a
   delayed edge. At tt, V_BIAS swung between 0.26 and 1.33 V and
   bandgap_ok toggled. The cause was not isolated further, and the check and
   the kick acting on the loop are the likely cause. The start-up was
   replaced by a sense node with a weak pull-up and a sink
   mirrored from the feed branch. The sense node kicks the source gates and
   the cascode gate while the core is off, and its inverter is bandgap_ok.

Start-up pull-up turned off by a low-current state
   With the pull-up gates on the NMOS bias, a core carrying a few tens of
   nanoamperes at slow_cold held the pull-up off, and the core stayed near
   zero current. The pull-up gates now sit on vss.

Degenerate state with the pnps off
   While the pnps conduct nothing, both branches are R2 alone and their taps
   agree at any current, so the loop has no force to raise the current.
   At slow_cold the core stayed at about 0.2 uA a branch. R2 of branch a is
   20 % longer than R2 of branch b, with the same tap ratio, so in that
   state tap_a sits above tap_b and the amplifier raises the current. R1 and
   R3 were then trimmed for a drift peak near 30 C and 0.5 V.

Amplifier windup during the kick
   While the kick held the current high, the amplifier drove its output to
   the rail. When the kick let go, the amplifier threw the core back to zero
   current. The kick now also holds the first stage high through a PMOS on
   bandgap_ok, and the gate kick is a weak 0.42/4 um device, so the release
   starts from an amplifier that agrees with the kick.

Starved amplifier at low core current
   The amplifier's tail is mirrored from the core, so at slow_cold a core at
   low current left the input pair below threshold, and the amplifier took
   longer than 50 us to recover. A floor of eight 0.42/8 um PMOS in series
   feeding the tail cured that, but its current rises with vdd and moved
   the amplifier's systematic offset, so V_BIAS changed by 1.7 mV from 1.6
   to 2.0 V at tt instead of 0.16 mV. With the windup fix and the 20 %
   imbalance of R2 the start-up meets its row without the floor, so the
   floor was removed.

V_BIAS error on a slow supply ramp
   The amplifier output follows vdd, so a 1.8 V/ms ramp drives Cc * dV/dt
   into the first stage, and V_BIAS read 1.3 % high while the supply rose.
   The 1 ms start-up then missed the 0.5 % band for 100 us after the
   crossing. An equal capacitor from vdd into the mirror diode is mirrored
   out of the first stage's output and cancels that current. Its pole cost
   24 deg of margin, which a nulling resistor of 1.2 MOhm and Cc of 1.5 pF
   recovered.

Loop break at one amplifier input
   Breaking the bandgap loop at one amplifier input leaves the loop through
   the other input closed, and that loop is positive. The loop bench breaks
   at the amplifier output, where every path of the loop passes.

V_BIAS spread from the amplifier
   V_BIAS sigma was 6.21 mV over the row's 30 samples. Mismatching one
   group of devices at a time with the same seeds (a scratch copy of the
   kit's models in which each device's mismatch term takes a factor of 0 or
   1) gave the amplifier's input pair 3.75 mV and its mirror loads 3.76 mV,
   73 % of the variance together, then R2 1.76 mV and the PMOS sources
   1.10 mV. An offset at the amplifier input reached V_BIAS with a gain of
   10.6, set by R3/R1 and the 0.43 tap. The pnp ratio went from 1:8 to 1:24
   (a 5 x 5 array), which raises V_T ln N across R1 from 54 to 82 mV and
   lowers that gain to 7.5. R1 and R3 were retrimmed (510 and 1411 squares),
   the loads went from 4/20 to 6/20 um and the pair from 32/16 to 36/16 um,
   and Cc and the ramp-match capacitor went from 1.5 to 2.0 pF to keep the
   crossover near 65 kHz. Sigma was then 4.84 mV, with the pair 3.33 mV,
   the loads 2.00 mV and R2 1.41 mV.

Stronger load degeneration
   Raising the amplifier's load degeneration from 200k to 800k put the
   mirror diode above the second stage's gate level, and V_BIAS settled at
   1.3 V at tt and fast_hot. The degeneration stays at 200k.

Loads longer than the models
   Loads with L = 40 um stop ngspice with "could not find a valid
   modelname", because nfet_01v8 has no bin above L = 20 um. More area
   comes from width.

Larger Cc slows the start-up
   Cc of 2.3 pF stretched the 10 us start-up at slow_cold to 69.6 us: the
   kick overshoots V_BIAS to 0.87 V, the core collapses to 0.09 V and needs
   a second kick. Start-up time does not change steadily with Cc or the
   load size, so each resize was checked at all three corners. 2.0 pF gave
   39.7 us with the bench's 0.1 us steps of that time.

Start-up past 50 us at a crossed corner
   Before the resize above, the 10 us start-up took 56.8 us at ss, 1.98 V,
   -20 C with passives high, against the 50 us limit. The resize was made
   for the spread, and the start-up time does not follow the sizes
   steadily, so the crossed corners stay in the recorded runs below.

Relaxation oscillation after the kick
   On 20 to 100 us supply ramps at tt, and on 10 us ramps to 1.98 V at
   -20 C, V_BIAS swung between about 0.13 and 1.34 V with a period near
   8 us and never settled, and 9 of 30 mismatch samples at tt did the same
   on the 10 us ramp. The start-up stayed armed once the core ran. The
   first-stage hold drove the source gates to near 0 V, V_BIAS overshot,
   and the amplifier's return left the core at about a third of its
   current, where the feed branch's sink no longer held sense low. sense
   rose within a few hundred nanoseconds and fired the kick again. The
   start-up bench ran only the two locked ramps at the locked corners, with
   0.1 us steps that settled some of these runs. A 0.8 pF capacitor from
   sense to vdd now makes the pull-up take 2 to 6.5 us to re-arm the kick
   (a trial deck of the pull-up chain, the capacitor and the inverter
   alone, plain ngspice, at the three corners, at tt and ff with 1.98 V and
   -20 C, and at ss with 1.62 V and 85 C), longer than the loop takes to
   recover, while a supply rise still lifts sense at once. The start-up
   rows now cover
   ramps of 10 us to 1 ms, the supply and temperature crossings and 30
   mismatch samples with 20 ns steps. In trial runs of a copy of the
   start-up deck with plain ngspice, capacitors from 0.5 to 2 pF removed
   the oscillation from every ramp and crossing and from 30 samples at each
   corner, and 0.4 pF did not. A kick released at once by a second sense
   node and re-armed through the delay oscillated more often, because the
   slow fall of sense also lets the cascode kick act partly instead of all
   at once.

V_BIAS step at the end of a 1 ms ramp
   At ss, 1.98 V and -20 C with passives high, V_BIAS rose 0.51 % above
   its final value for about 4 us when the 1 ms supply ramp ended, 182 us
   after the 1.62 V crossing, so the settling read 186 us. The ramp match's
   current reaches the first stage through the mirror, while that of Cc
   passes Rz, so the two stopped differently when the ramp did. Three
   changes were tried in trial runs of the start-up deck with plain ngspice.
   A match capacitor 15 % wider gave a worst step of 0.48 % over the 13
   runs of 1 ms and cost 3 deg of loop margin, and 0.5 to 2 pF from the
   source gates to vdd left 0.51 %. 1000 squares (325k) in series with the
   match gave 0.21 % and raised the bandgap loop margin by 6 to 10 deg.

Benches
-------

make sim in a fresh clone
   In a fresh clone with an empty HOME, ``make sim`` stopped at once with
   "layout of core: there is no file build/layout/core.gds", since only
   ``make test`` drew the core first. ``make sim`` and ``make bench`` now
   depend on ``make layout``.

A parameter measure evaluated twice
   A ``.meas ... param`` line in a deck that also runs from its control
   section is evaluated a second time and prints ``failed``, which voided
   the V_BIAS spread figure and left cap_ca, cap_dw and clock_hz as none in
   the tables. The ``vbias`` bench computes its figure with ``meas`` and
   ``let`` in the control section, and the other decks take the kit's and
   the clock's parameters from benches/parameters.spice, which sets them as
   node voltages that the control section echoes once.

Line bench measured the recovery, not the regulation
   The line bench stepped the supply at 20 us and read the unit output at
   35 to 40 us, while the bandgap and the OTA loop were still recovering
   from the step, so it printed 0.52 % at tt. The output is settled 35 us
   after the step, where the change is 0.026 %. The bench now runs for
   60 us and reads the output at 55 to 60 us.

Line bench windows not settled at slow_cold
   The bench above read 0.501 % at slow_cold on the extracted core, against
   the 0.5 % stretch limit. Removing every coupling capacitor from the
   extracted netlist moved it only to 0.47 %, so it was not the layout. The
   pre-charge assumes the nominal 2 pF, against 2.29 pF effective at
   slow_cold, and the output recovers from it with a time constant near
   5 us, so the 15 to 20 us window sat 0.49 % low. The supply step throws
   V_BIAS more than 0.1 V off, and the 55 to 60 us window was still 0.1 %
   high. A 160 us run gave a settled change of 0.075 % on that layout. The
   bench now steps the supply at 40 us and reads 35 to 40 us and 85 to
   90 us, each within 0.01 % of the settled values, and gives 0.026 % at
   slow_cold.

Ready run stopped before ready at slow_cold
   The ready bench ran for a fixed 1.06 ms. rst_n is released as the ramp
   passes 1.4 V, which comes at 864 us on a 1.62 V ramp against 778 us at
   1.8 V, so at slow_cold the run ended before the 4096 counted edges and
   ready never rose. Its post also judged the supply valid at 1.62 V, which a
   1.62 V supply behind the bench's 10 Ohm never reaches. The bench now stops
   4400 clock periods after the release, and the post takes the supply as
   valid at 1.62 V or at 99.9 % of its final level, whichever is lower.

String comparison in a control section
   ``if $side eq below`` does not compare strings in ngspice control
   blocks, so the unit bench's two pre-charge runs are written out in turn
   instead of in a loop.

One bench folder per bench
   Two ``signoff sim`` runs of the same bench at once write into the same
   folder and spoil each other. Runs of one bench are made one after
   another.

Controller
----------

Controller as transistors in the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller synthesises to 53 sky130_fd_sc_hd cells (19 dfrtp_1 flops),
about 700 transistors, against about 270 in the bandgap, the clock generator
and the core together. With the controller's transistor netlist in the
function bench, 26 us of the run at tt took 402 s against 57 s without it
(ngspice ``rusage`` on copies of the function deck that signoff had
assembled, extracted core, 63491 against 52685 iterations). The controller adds
about 4 ms to every Newton iteration of the whole circuit, so the 150 us
function run would take about 80 minutes at tt and longer at slow_cold,
which no 30 minute CI run can hold. ``option bypass=1`` saved 12 %. The run
cannot be shortened much either, because the core's output takes 60 to 90 us
after run rises to settle from a cold start (see below).

The function, ready and recovery benches therefore co-simulate
rtl/bias_ctrl.sv in Icarus through ngspice's d_cosim (benches/cosim.spice),
with bridges at 30 and 70 % of the supply. The power bench simulates the
transistor netlist of cells/bias_ctrl.spice, so that the controller's own
current is counted, and ``make function-transistors`` records the function
run at tt with that netlist.

Count run held to 100 ps steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deck of ``make ready-transistors`` on the controller alone ran
``tran 100p``, and ngspice takes the print step as its largest time step
when none is given, so 2 us of the run (40 cycles at 20 MHz) took 8 minutes
of one core, which puts the 4120 cycles to ready at about 14 hours. With a
print step of 5 ns the same 2 us took 66 s, of which 9 s is the set-up, and
a largest step of 20 ns gave no more, since the clock edges set the steps.
The whole circuit's earlier count run, with a 10 us ramp, held 5,000 cycles
of the whole circuit and was stopped after 249 CPU minutes without a figure.

Controller clock edges on the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller first drew its current from vdd directly. A ripple deck with
its transistor netlist at tt, 2 MHz, on the schematic core (one of the two
ripple decks of doc/design_review.rst, Review of the controller and the
model) showed 13.6 mV of vdd bounce behind the bench's 10 Ohm and 429 %
peak-to-peak ripple on the unit output, against 0.60 % without the
controller, with the mean unchanged. The flops' clock-edge currents reached
the mirror bank through the shared supply, as the clock generator's had
before its filter. The controller now has the same filter, about 500 Ohm
and 10 pF of gate decoupling. The ripple bench with the controller then
gave 13.45 % at tt on the extracted core, against 13.1 % without it
(``signoff sim`` of a copy), and the power bench's row supply_bounce reads
0.70 mV in the CI run of eb8ff90.

Model without the top plate's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's first C_B was the four MIM units alone, and its gains come out
as 1 by construction, so it left out the 31.8 fF that the extracted wiring
puts on C_B's switched top plate. model_agreement read 1.53, 1.20 and
1.72 % at tt, slow_cold and fast_hot (``signoff sim``), close to the 2 %
limit. The model bench now adds the capacitance of the extracted net
xsc_top to C_B, and the agreement reads 0.021, 0.164 and 0.055 %.

Model recovery misread as a pass-gate slew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model followed every change with one first-order lag of 2.13 us
and came within 3 % 7.3 to 12.2 us after a clock stop or a rate step, while
the whole circuit took 20 to 32 us. The cause was taken to be the pass gate
slewing. A hand-assembled run of the extracted core at tt (2 MHz, a 20 us
clock stop, then a step to 20 MHz) showed more. During the stop C_B draws
nothing, so M0 keeps charging C_H and BIAS rises from 0.500 to 0.739 V,
while the OTA slews the gate up at about 18.5 mV/us, from 0.789 to 1.192 V.
After the stop C_B pulls BIAS back through V_BIAS in about 2 us, and with M0
still off BIAS falls on to 0.135 V. Cc drags the gate down with BIAS by
about a third of its move, the pair slews the rest, and the charge lost
from C_H makes the output overshoot by 12 %. At the rate step there is no
dead time, but BIAS falls by 0.27 V within 1 us and the gate filter adds a
second lag of 3.5 us.

The model now carries the hold node, M0's exponential law, the OTA as an
integrator with slew limits and the coupling through Cc, and the gate
filter, each parameter taken from a block run at the same corner. Leaving
out the coupling made the model 81 % slow on the gap at tt, and leaving out
the gate filter 53 % fast on the step. The model bench compares it
with the extracted core (row model_start_agreement).

Model reference held until the bandgap settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Holding the model's V_BIAS at zero until the bandgap settled to 0.5 %
(32.4, 39.7 and 17.1 us) made the model's cold start 44 % late at tt and
62 % at fast_hot, because the OTA integrates V_BIAS's rise long before it
settles. The model now steps its reference at T_R, the integral of
(1 - V_BIAS / V_BIAS,final) over the bandgap-alone start-up from the 1.62 V
crossing, and its cold start agrees within 3.9, 3.7 and 7.0 %. Starting
the loop from the stopped gate (1.80 V at tt) in place of the 1.25 V that a
cold ramp leaves would have added about 33 us at tt, so the model starts
cold, with the gate level from a 10 us ramp in the pass bench.

Unselected fast clock in the start run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 20 MHz source of the model_start deck ran from time zero although the
selector passed it only after the step, and ngspice set a breakpoint at
each of its edges, 81,832 time points and 236 s for the first 105 us at
fast_hot. The source now starts at its first edge after the step (32,876
points, 136 s).

Model held at its stopped BIAS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot, leakage holds the loop in regulation with the clock stopped
(BIAS 0.4987 V, gate 1.669 V). A clamp of BIAS at its stopped level kept
the model's gate from slewing, and the model recovered in 9.7 us against
the core's 32.6 us. A leakage conductance taken from the stopped operating
point, I_P(V_G,stop) / V_B,stop, replaced the clamp, and the model gives
31.2 us.

Model step that rang
~~~~~~~~~~~~~~~~~~~~

With a small C_H the explicit update of the gate was unstable, because the
product alpha V_B / S of one 10 ns step reached 3.8 in a test case. The step is now
implicit in the gate, with the pass current linearised about its present
value.

Parameter change by a vector in a control section
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``alterparam`` with a value substituted from a vector (``$&v(...)``)
followed by ``reset`` stopped ngspice with "circuit not parsed". The model
decks now select their runs with a literal parameter in a .param
expression.

Slow rise of the outputs after run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With run low, nothing loads BIAS, so the OTA drives the pass gate to vdd and
M0 turns off. When run rises, the first stage pulls the gate down through Cc
(3.65 pF) with its tail current, and M0's current grows nearly exponentially
while it is in weak inversion. In runs of the function bench of the
previous version (run driven at 20.06 us, no controller, extracted core,
``signoff sim`` at tt and slow_cold) the unit output reached 10 % of its
final value at about 47 us at tt and 63 us at slow_cold, and came within
0.01 % of it at about 100 us and 122 us. The function bench measured its
last window at 145 to 150 us for that reason. A later run of the function
bench at slow_cold (``signoff sim``, extracted core, controller RTL,
unit output written every 5 ns) rose from near 50 us and stayed within
0.06 % of its 150 us value from 115 us, so the run now ends at 125 us and
averages 120 to 125 us, with 110 to 115 us for row function_settled.

bandgap_ok before V_BIAS has settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bandgap_ok rises once the bandgap's core carries current, which on a 10 us
supply ramp happens at about 6 us (1.08 V at tt), while V_BIAS settles to
0.5 % only 32 us after the supply passes 1.62 V. The model bench therefore
finds a start-up time of zero for the model's bandgap_ok. The ready count of
4096 cycles (205 us at 20 MHz) covers the settling of V_BIAS and of the core.

Flow in an empty HOME
~~~~~~~~~~~~~~~~~~~~~

With HOME empty, yosys wrote its history to /.local and KLayout created
/.klayout. flow/run.tcl now points HOME and XDG_RUNTIME_DIR into its work
folder.

Delay buffers that break licon.8a
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resizer chose clkdlybuf4s15_1 as a port buffer. Magic's full DRC of the
finished GDS found 10 licon.8a errors in that cell's own layout. The s15
and s18 delay buffers are on the flow's DONT_USE_CELLS, and Magic's DRC of
the final GDS then showed none (one run of Magic's DRC outside CI).

Slow Liberty corner
~~~~~~~~~~~~~~~~~~~

The first flow used ss_100C_1v60 as its slow corner. On the routed
controller ss_n40C_1v60 is slower on every path group (8.86 against 9.08 ns
on the worst recovery path), because of temperature inversion at 1.60 V, so
the flow now repairs and times at ss_n40C_1v60.

Logic bench checks at time zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench's unknown-value and rise checks first fired at time zero,
where flops cleared in the same time step from x to 0 were read before they
settled. The checks now start 1 ps after reset, and the unknown-value check
reads each change 1 ps later.

Co-simulated clock counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ready run raised ready 102.4 us after run rose at 20 MHz, which is
2048 cycles, not 4098. The bridge into d_cosim had thresholds at 30 and 70 %
of the supply, so every rising clock edge passed through x, and Icarus
counts both 0 to x and x to 1 as a posedge. The bridge now has one threshold
at half the supply. The function bench's run rose one cycle early for the
same reason, which its figures at its end do not see, and the
recovery run holds en high, so its times stand.

Stretch row left unmeasured
~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the top level gained its controller, the ripple bench was restored from
an earlier version and still instantiated hohscal with the old ports.
Every ripple run stopped with "Too few parameters for subcircuit type
hohscal", and the CI run of commit af1e936 still ended SIGNOFF PASS, because
output_ripple is a stretch row and gates nothing. The bench instantiates
hohscal_analog again, and the rows ripple_on_extracted_core,
line_on_extracted_core and noise_resistor_check now fail when those benches
give no figure.

Recorded runs
-------------

These runs are make targets outside CI. Each record is written to
build/sweeps/ by the target named.

Crossed corners (``make crossed``)
   Each block's shortest bench ran once on the schematic at four corners
   that cross the locked ones: slow_cold_high_supply (ss, 1.98 V, -20 C,
   passives high), fast_hot_low_supply (ff, 1.62 V, 85 C, passives low),
   fast_passives_high (ff, 1.98 V, 85 C, passives high) and
   slow_passives_low (ss, 1.62 V, -20 C, passives low). The loop bench was
   run again on its own (``tclsh sweeps/sweep.tcl crossed loop``) after its
   C_B parameters followed the four-unit array, and the start-up and bandgap
   loop benches after the start-up repair (``tclsh sweeps/sweep.tcl crossed
   startup bandgap_loop``), whose figures the table gives. Every run gave
   its figures.

   .. list-table::
      :header-rows: 1
      :widths: 26 18 18 18 18

      * - figure
        - slow_cold_high_supply
        - fast_hot_low_supply
        - fast_passives_high
        - slow_passives_low
      * - OTA loop margin, 2 / 20 MHz (deg)
        - 80.2 / 107.8
        - 66.9 / 102.4
        - 79.5 / 105.6
        - 67.0 / 104.0
      * - unit error, 2 / 20 MHz (%)
        - 0.048 / 0.408
        - 0.037 / 0.294
        - 0.065 / 0.474
        - 0.107 / 0.240
      * - least cascode margin, 20 MHz (mV)
        - 540.5
        - 342.4
        - 608.1
        - 196.0
      * - least source margin, V_BIAS nominal / 3 sigma high (mV)
        - 85.1 / 85.1
        - 73.9 / 73.9
        - 78.9 / 78.9
        - 46.8 / 32.8
      * - OTA tail V_SD, V_BIAS 3 sigma high (mV)
        - 496.1
        - 387.8
        - 762.9
        - 126.0
      * - bandgap start-up alone on diode loads, 10 us ramp (us)
        - 18.9
        - 10.6
        - 24.6
        - 15.2
      * - bandgap level against 0.5 V (%)
        - 0.070
        - 0.326
        - 0.161
        - 0.241
      * - bandgap loop margin (deg)
        - 76.4
        - 70.2
        - 79.0
        - 66.8
      * - clock gap, least (ns)
        - 0.421
        - 0.405
        - 0.307
        - 0.678

   Nothing fails at the crossed corners. Before the V_BIAS spread work the
   bandgap started in 56.8 us at slow_cold_high_supply, which missed the
   50 us limit (see above), and before Cc grew the OTA loop had 51.2 deg at
   fast_hot_low_supply. The start-up bench then took 0.1 us steps, and its
   36.7 us at slow_cold_high_supply after the spread work was wrong. With
   20 ns steps the bandgap of that version oscillated there (section
   Relaxation oscillation after the kick). The thinnest figure is the OTA tail's source margin
   at slow_passives_low, set by the tail's V_SD at 1.62 V and -20 C.

Switch width (``make switch-sweep``)
   The unit bench ran on the schematic at slow_cold, 20 MHz, with both
   switch widths scaled together. Each figure is the worse of the two
   pre-charged runs. Wider switches lag less, so the error
   moves toward zero, but each switch also adds drain capacitance to the
   top node, which the extracted core already adds to C_B (about +1.5 %).
   The widths stay at 5 and 2 um, which keep every extracted corner inside
   the limit.

   .. list-table::
      :header-rows: 1
      :widths: 20 20 20 20

      * - width scale
        - duty 50 % (%)
        - duty 45 % (%)
        - duty 55 % (%)
      * - 0.5
        - -0.90
        - -1.36
        - -0.43
      * - 0.75
        - -0.63
        - -1.10
        - -0.16
      * - 1.0
        - -0.48
        - -0.95
        - +0.02
      * - 1.5
        - -0.30
        - -0.77
        - +0.20
      * - 2.0
        - -0.15
        - -0.63
        - +0.35

Output mismatch at 2 MHz (``make match-2mhz``)
   The match bench ran on the extracted core at tt, 2 MHz, with 30 samples.
   Sigma is 0.683 % for the 2/3 output and 0.922 % for the 1/3 output,
   against 1.5 %.

Unit bench to 60 us (``make unit-long``)
   The unit bench at slow_cold, 20 MHz, with the run and its window moved
   to 60 us and 55 to 60 us, on the layout with 31.8 fF of top-plate wiring
   and the pre-charge from the corner's C_B. The two pre-charges read
   1.1658 and 1.1656 % at duty 50 % (0.6998 and 0.6997 % at 45 %, 1.6331
   and 1.6330 % at 55 %), a spread below 0.0002 %. The 25 us runs read
   1.218 and 1.134 %, either side of it.

Unit error over mismatch at the corners (``make mismatch-corners``)
   The match bench run to 25 us and read from 20 to 25 us, 30 samples at
   each point, on the extracted core of commit 2e199d8. The cells stayed
   the same until the bandgap's start-up repair of d459051, which gives
   every sample other mismatch draws, and the run has not been repeated
   since. Each figure is the unit output against
   C_B * f_CLK * V_BIAS of its own sample. One point misses 3 %: slow_cold,
   2 MHz, duty 55 %, with 3.51 %. The duty moves the mean by about 0.45 %
   each way, as in the nominal unit runs, and the sigma is largest at
   2 MHz, where the mirror cells carry 2 uA and their gm/I is highest.

   .. list-table::
      :header-rows: 1
      :widths: 34 16 16 18 16

      * - corner, f_CLK, duty
        - mean
        - sigma
        - mean + 3 sigma
        - two-thirds sigma
      * - slow_cold, 2 MHz, 45 %
        - 0.313 %
        - 0.752 %
        - 2.57 %
        - 0.766 %
      * - slow_cold, 2 MHz, 55 %
        - 1.235 %
        - 0.759 %
        - 3.51 %, missed
        - 0.766 %
      * - slow_cold, 20 MHz, 45 %
        - -0.168 %
        - 0.493 %
        - 1.31 %
        - 0.480 %
      * - slow_cold, 20 MHz, 55 %
        - 0.728 %
        - 0.496 %
        - 2.21 %
        - 0.478 %
      * - fast_hot, 2 MHz, 45 %
        - 0.321 %
        - 0.576 %
        - 2.05 %
        - 0.582 %
      * - fast_hot, 2 MHz, 55 %
        - 1.225 %
        - 0.581 %
        - 2.97 %
        - 0.582 %
      * - fast_hot, 20 MHz, 45 %
        - 0.077 %
        - 0.433 %
        - 1.38 %
        - 0.428 %
      * - fast_hot, 20 MHz, 55 %
        - 0.971 %
        - 0.437 %
        - 2.28 %
        - 0.427 %

   The one-third output's sigma against the unit reached 1.26 % at
   slow_cold, 2 MHz. The run took about 80 minutes on six cores.

Recovery from a clock gap and a rate step (``make recovery-run``)
   The whole circuit at tt on the schematic core, with the controller's RTL
   co-simulated, powered up with a 10 us ramp and clocked at 2 MHz. The clock
   stopped low from 150.3 to 170.3 us and stepped to 20 MHz at 300.28 us,
   where both clocks were low. en stayed high. Each output was averaged over
   1 us windows, two 2 MHz periods.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - event
        - within 3 %
        - within 1 %
        - settled unit output
      * - clock back at 2 MHz after the gap
        - 31.7 us
        - 34.8 us
        - 2.00 uA
      * - step from 2 to 20 MHz
        - 19.6 us
        - 24.5 us
        - 19.94 uA

   The two-thirds and one-third outputs gave the same times. The run met
   its two stretch rows (recovery within 60 us).

Model sweep (``make model-sweep``)
   The model with the parameters that the model bench wrote at tt in the CI
   run of 461e1b2 (C_B 1.9996 pF with 31.8 fF of top-plate wiring, V_BIAS
   0.49989 V, gains 1.0002, 0.6668 and 0.3334, tau 2.13 us). The unit output
   was 2.031 uA at 2 MHz, 10.157 uA at 10 MHz and 20.313 uA at 20 MHz. From
   power-up it came within 3 % of its final value 50.2 us (2 MHz) to 61.8 us
   (20 MHz) after the supply was valid. It came back within 3 % 30.0 to
   30.2 us after a 20 us clock stop at 2, 10 and 20 MHz, 66.3 us after a
   200 us stop at 2 MHz, 18.6 us after a step from 2 to 20 MHz and 15.2 us
   after a step from 20 to 2 MHz. The recovery run of the whole circuit at
   tt gave 31.7 and 19.6 us for the first stop and step.

   With the tt parameters of the ``signoff run`` of commit 2e199d8, after
   the OTA was resized and C_B redrawn (C_B 2.0001 pF with 9.4 fF of
   wiring, tau 1.59 us), the unit output was 2.009 uA at 2 MHz, 10.047 uA
   at 10 MHz and 20.095 uA at 20 MHz. From power-up it came within 3 % 48.4
   to 61.5 us after the supply was valid. It came back within 3 % 29.6 to
   29.9 us after a 20 us clock stop, 60.9 us after a 200 us stop at 2 MHz,
   17.9 us after the step from 2 to 20 MHz and 13.3 us after the step from
   20 to 2 MHz.

Function run with the controller as transistors (``make function-transistors``)
   The function bench at tt with hohscal, whose controller is the
   transistor netlist of cells/bias_ctrl.spice, in place of the co-simulated
   RTL, on the extracted core as drawn at commit 53ef9f4, before M0's
   cascodes left the output rows. ngspice took 5265 s of one core. The worst
   output error was 1.548 % (rows function_typical and function met), against
   1.55 % with the co-simulated RTL in the CI run of eb8ff90, and the last
   two windows differed by 0.0001 % (row function_settled met). Two earlier
   tries stopped at signoff's limits of 30 and 150 minutes without a figure,
   the second after it had been held for 36 minutes while CI ran. The sweep
   now allows 400 minutes.

Count to ready on the controller's transistors (``make ready-transistors``)
   The transistor netlist of cells/bias_ctrl.spice alone at tt, with its
   supply through 10 Ohm, clk at 20 MHz through 50 Ohm with 100 ps edges,
   rst_n released at 110 ns between two rising edges, en and bandgap_ok held
   high, and run and ready loaded as in the top level (benches/ready_count.sp,
   commit 461e1b2). run rose on the second rising edge after the release,
   and ready rose at 205.0003 us, 0.3 ns after the 4098th, as the RTL does.
   ready stayed below 0.05 % of vdd until then. ngspice took 4890 s of one
   core for the 206 us. Rows ready_count_edge, ready_count_low_before and
   ready_count_run_edge of sweeps/records.toml were met.

Ready on a 1 ms supply ramp (``make ready-run READY_CORNERS="tt slow_cold fast_hot"``)
   The whole circuit on the schematic core, with the controller's RTL
   co-simulated, a 1 ms supply ramp, clk at 20 MHz from the start, rst_n
   released as the supply passed 1.4 V and en following the supply. Each
   output was averaged over 1 us windows and judged within 3 % of its last
   window. The tt and fast_hot runs stopped at 1.06 ms, and the slow_cold
   run ran with the later stop described under Benches. Row
   ready_after_settling was met at every corner.

   .. list-table::
      :header-rows: 1
      :widths: 36 21 21 22

      * - event (us)
        - tt
        - slow_cold
        - fast_hot
      * - bandgap_ok rises
        - 412.9
        - 582.6
        - 246.3
      * - supply valid
        - 900.4
        - 999.0
        - 818.5
      * - every output within 3 %
        - 799.5
        - 921.5
        - 751.4
      * - ready rises
        - 982.7
        - 1069.1
        - 912.0
      * - margin of ready
        - 183.2
        - 147.7
        - 160.6

   At slow_cold the supply ends at 1.62 V, so it counts as valid at 99.9 %
   of its final level. A first run, before the bridge fix, raised ready
   after 2048 cycles, and a first slow_cold run stopped before ready.

