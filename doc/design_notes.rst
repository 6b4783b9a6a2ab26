Design notes
============

Each note records a design failure met while building Hohscal, its cause and
the fix. Figures come from schematic runs of ``signoff sim`` at the corner
named.

Simulation cost
---------------

The ``function`` bench at tt simulates 150 us of the whole circuit at 10 MHz,
which is 1500 clock cycles. In the CI run (``make test`` on a clean clone,
eight runs sharing the eight cores) it took 228 s, which is 0.15 s per clock
cycle. Every clocked bench is sized from that figure, and the whole CI run
took 10 min 16 s, of which the benches used 4227 s of run time in all.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14

   * - bench
     - simulated time
     - clock cycles
   * - function
     - 150 us at 10 MHz
     - 1500
   * - unit
     - two runs of 30 us
     - 120 at 2 MHz, 1200 at 20 MHz
   * - match
     - 15 us at 10 MHz, each of 30 samples
     - 150
   * - power
     - 20 us at 10 MHz
     - 200
   * - line
     - 60 us at 10 MHz
     - 600
   * - ripple
     - 30 us at 2 MHz
     - 60

The bandgap benches are unclocked and take seconds.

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

Benches
-------

A parameter measure evaluated twice
   A ``.meas ... param`` line in a deck that also runs from its control
   section is evaluated a second time and prints ``failed``, which voided
   the V_BIAS spread figure. The ``vbias`` bench computes its figure with
   ``meas`` and ``let`` in the control section.

Line bench measured the recovery, not the regulation
   The line bench stepped the supply at 20 us and read the unit output at
   35 to 40 us, while the bandgap and the OTA loop were still recovering
   from the step, so it printed 0.52 % at tt. The output is settled 35 us
   after the step, where the change is 0.026 %. The bench now runs for
   60 us and reads the output at 55 to 60 us.

String comparison in a control section
   ``if $side eq below`` does not compare strings in ngspice control
   blocks, so the unit bench's two pre-charge runs are written out in turn
   instead of in a loop.

One bench folder per bench
   Two ``signoff sim`` runs of the same bench at once write into the same
   folder and spoil each other. Runs of one bench are made one after
   another.
