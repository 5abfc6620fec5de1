Design review
=============

The plan was reviewed before design work by reviewers who received only the requirements and the plan. Each
finding below was shown with a concrete failing case, and the plan was fixed before any circuit was drawn. A
second reading of the plan added case 10. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 64-cycle band count (62.5 MHz a count) ended the search one or two bands off, and the preset tap at 1.71 V
       plus one band step and 0.35 V of drift left the 0.4 to 1.4 V control range.
     - high
     - Five 256-cycle search steps, then the nearest of three bands from 512-cycle counts. Drift budget
       0.25 V times Kvco. Window flags at 0.24 and 0.74 of vdd.
     - ``logic`` bench cases with the target at a band edge and at the worst band-search residual over 12 feedback
       start phases; ``model`` bench ramps after a real search and lock at every corner (rows ``ramp_*``).
   * - 2
     - With the detector running during the search, about 50 uA of pump current against the ladder's 4 kOhm moved
       vctrl by 0.2 V, so counts were taken one or two bands away from the preset.
     - high
     - The preset also holds the detector in reset, and the divider with it.
     - ``pump`` bench figure ``preset_drift_mv`` (preset asserted, feedback 5 % off, 512 reference cycles),
       held to 5 mV by the row ``preset_hold``.
   * - 3
     - The sensor took three of its four inputs from the output nets, so I carried more load than Ib and lagged it
       by 6.5 to 8.8 ps, a 2.4 degree error that the trim cannot see.
     - high
     - Four equal tap inverters on i, ib, q and qb, with dummies where a tap is unused.
     - ``quadrature`` bench figure ``sensor_load_deg`` (sensor attached against detached), held to 0.1 degree
       by the row ``sensor_load``.
   * - 4
     - A chop state that alternates every trim step leaves a dead band as wide as the sensor offset, and the code
       can stop 15/14 without raising the failure flag.
     - high
     - Chopping in analog ahead of the averages at clk62/2, a large-area comparator preamp, a plain sign-sign
       trim, and failure when the code stands at a rail in 8 of 16 steps.
     - ``quadrature`` bench prints the sensor offset in degrees for every sample where its decisions bracket the
       null. ``logic`` bench cases with a sensor offset and with the code toggling 15/14 at the end of the range.
   * - 5
     - Large-signal alpha pairs give 0.19 to 0.25 degree a code, so 15 codes cover less than the untrimmed error.
     - high
     - The DAC unit is sized from the simulated phase per code at the lowest-swing corner.
     - ``quadrature`` bench prints the phase per code and the phase at codes -15 and +15 for every sample.
   * - 6
     - The figure took the worst of the final code and both neighbours, one of which lies two codes from the
       null.
     - medium
     - ``spacing_deg`` is the worse of the two codes that the sign-sign loop alternates between, found from the
       comparator decisions.
     - ``quadrature`` bench figure definition.
   * - 7
     - A -100 dBc/Hz in-band floor integrated to 1.22 to 1.60 ps before divider and buffer noise.
     - high
     - In-band floor -106 dBc/Hz, Kvco at most 210 MHz/V, 0.8 ps left for dividers and buffers.
     - ``model`` bench prints the jitter by contributor at every corner (row ``jitter``). Runs of the estimate with
       Kvco at 150 and 210 MHz/V gave 0.20 to 0.30 ps at tt, ss and ff, outside CI and mostly with the start
       parameter values.
   * - 8
     - Icp doubling over temperature and 0.3 pF of varactor on vctrl pushed the bandwidth to 8.3 MHz and the
       pole/zero ratio to 11.9.
     - high
     - Icp 200 uA, C2 counted with the vctrl node, positive-TC bias resistor section, Kvco 150 to 210 MHz/V.
     - ``pump`` bench figures ``icp_ua``, ``cnode_pf`` and ``pole_zero_ratio`` (row ``pole_zero``). ``model``
       bench bandwidth and margin at the lock voltage of every lockable band at every corner (rows
       ``bandwidth_low``, ``bandwidth_high``, ``phase_margin``).
   * - 9
     - A quadrature run waiting for the 40 ns averages at every decision took 9 to 18 CPU-minutes, and CI
       would have taken 65 to 100 minutes.
     - medium
     - Coarse edge-timing sweep, then decisions only around the null with the averages preset.
     - Every command bench prints the CPU time of each ngspice run.
   * - 10
     - One comparator with a single preamp pair serves the sensor near vdd/2 and the window at 0.24 and 0.74 of
       vdd. At 1.71 V one of the two window thresholds leaves an NMOS or a PMOS pair cut off at the slow and
       cold corner, so a flag can stick or follow the latch offset. No row tested the flags.
     - high
     - Complementary NMOS and PMOS preamp pairs in ``comp``.
     - ``window`` bench: vctrl 20 mV on each side of each threshold at 1.71 and 1.89 V and at -40 and
       125 degrees C, held to no wrong decision by the row ``window_flags``.

Second round
------------

The first transistor loop was read as a designer reads it (netlists, benches, the lock transient and the pending
list), which gave cases 11 to 14. The changed plan was then read against the specification by one reviewer who
had no part in it, which gave cases 15 to 19.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Six single-ended CML-to-CMOS converters gave 1.6 to 1.9 degrees rms of I to Ib and Q to Qb skew over 12
       mismatch seeds. The I/Q code moves both intervals together and can't see it, so two of five tt samples
       missed the 1.5 degree spacing row.
     - high
     - One ``cml2cmos_pair`` for each phase pair, with complementary outputs and a rising-edge skew corrector.
     - ``quadrature`` bench prints the I/Ib and Q/Qb skew of every sample.
   * - 12
     - The transistor loop started where the oscillator was computed to be on frequency, so it never pulled in the
       residual of the band search (up to half a band step, about 0.07 V).
     - high
     - The settling run starts from the vdd/2 tap in the band that the search picks.
     - ``loop`` bench settling run, figure ``lock_error_ps``.
   * - 13
     - The first loop's CI took 77 minutes, and the model, logic, flow and drawn divider would take it past the
       120 minute limit of a landing, twice that on a 2-core machine.
     - high
     - The split loop bench, a shorter quadrature method, and a budget of 200 CPU-minutes for the whole run.
     - CPU table in the README, summed from the CPU time that each bench prints in the CI log.
   * - 14
     - The XOR detector had 226 transistors, drew 2.1 mW against 0.5 mW and made a transient of the whole IP
       about four times slower.
     - medium
     - Fewer and smaller devices, within the offset that case 16 sets.
     - ``quadrature`` bench prints the sensor's power for every sample.
   * - 15
     - A corrector that compares the averages of out and outb sets only the duty cycle. An outb driver 0.6 ps slow
       leaves both averages at vdd/2 and I to Ib 0.43 degree off.
     - high
     - The pair's corrector senses rising edges at the outputs and corrects after the split.
     - ``quadrature`` bench case with 1 fF more on ib, printing the skew it leaves.
   * - 16
     - Unchopped tap inverters moved the sensor null by about 0.5 ps sigma (0.37 degree at tt), and a decision
       every 16 clk62 cycles always fell in the same chop state.
     - high
     - The chop swaps at the sensor's inputs, ahead of the taps. Decisions fall mid-state and alternate between
       the chop states.
     - ``quadrature`` bench prints the sensor offset in degrees for every sample at every corner. ``logic``
       bench sensor offset case.
   * - 17
     - Ten transistor cycles started where the fitted oscillator is on frequency carry a 0.1 % fit error as a
       frequency offset, and end before the response's zero crossing, so a model with half of C1 differs by
       only 7 %.
     - high
     - The transistor run starts where the transistor oscillator is on frequency, and ``step_error_pct`` is the
       worse of the comparison over the ten transistor cycles and over the whole settling run.
     - ``loop`` bench figure ``step_error_pct`` (row ``model_agreement``).
   * - 18
     - A settling run with behavioural oscillator and dividers gives the corrector, buffers and sensor no
       2 GHz drive, and driving them for the 0.8 us that the band residual needs costs 33 to 45 CPU-minutes.
     - medium
     - The settling run holds the detector, pump, filter, bias, references and window comparators. The
       corrector, buffers and sensor run in the ten-cycle transistor run.
     - ``loop`` bench settling deck, which holds no corrector, buffer or sensor.
   * - 19
     - The listed CI budgets summed to 202 CPU-minutes, and the quadrature figure of 5 CPU-minutes a run had no
       change of method behind it.
     - medium
     - A budget that adds up to 200, and one quadrature run timed with the new cells before the method was
       chosen.
     - The timed quadrature run in the design notes, and the CPU table in the README.

Third round
-----------

The model, controller and corners were read after they landed (every netlist, most of the benches and the CI
logs), which gave cases 20 to 26, and a reading of the changed plan gave cases 27 to 31. Case 32 was found while
the fixes of cases 25 to 27 were built. Cases 20 to 24, 27, 28 and 31 are fixed in the design. Cases 25, 26, 29, 30
and 32 are in part open, and each open part is in ``signoff/pending``. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The transistor run's count was oscillator cycles per reference period, rounded, in a run started on
       frequency. A div16 dividing by 15 or 17 (N = 30 or 34) moves vctrl by a few mV in ten cycles, while the
       rounded count changes only beyond 62.5 MHz, so ``count`` read 32.
     - high
     - Tank cycles between successive fb rising edges, 32 in each of the ten cycles of both transistor runs.
     - ``tests/test_measure_loop.py`` (ratios of 30 and 34 read as such, one missing cycle, fb on a tank edge);
       ``loop`` bench figure ``count`` (row ``lock_count``).
   * - 21
     - The settling run added the fitted node capacitance less the drawn filter, though the fit held the pump, the
       preset switch and both window comparators that the settling deck has on transistors, so about 0.8 pF too
       much shunted vctrl. The pump bench's node had no window comparators (pole/zero 39.6 at ss), and the kit's
       varactor model carries almost no well capacitance.
     - high
     - The settling run adds the fit's whole node less its own deck's node, read at the same frequency. The pump
       bench puts both clocked comparators on vctrl, the vco cell carries its wells as the kit's n-well diode,
       and C1 grew to 24 units (43.2 pF) so that pole/zero stays above 20.
     - ``loop`` bench prints both node readings; ``pump`` bench figure ``pole_zero_ratio`` (row ``pole_zero``)
       with the whole node, which falls to 4.7 at tt with the ``filter_units`` fault applied (a ``signoff sim`` run
       of the pump bench on a patched copy, schematic).
   * - 22
     - The idle-branch buffer drove about 48 uA against the 200 uA pump, and the up and down drivers were sized
       unequally, so the pump left 27 to 30 ps of static phase offset that the model lacked. The model's reset
       time read the idle switch's gate at vdd/2.
     - high
     - A class-AB buffer that sources and sinks the pump current; drivers sized for matched conduction windows at
       each switch's own threshold; the reset time and the static offset fitted from charge into a held vctrl,
       and the offset carried by the behavioural detector.
     - ``pump`` bench figure ``static_offset_ps`` at every corner; ``model`` and ``loop`` benches print the
       fitted offset and the model's own settled offset; ``tests/test_behavioural.py``.
   * - 23
     - Bandwidth and margin took the pump current and the node capacitance at 0.9 V for every band, while bands
       lock anywhere from 0.4 to 1.4 V. The parameter sets that the logic bench and the long run read were
       written about 100 commits before the present filter.
     - medium
     - Up and down currents and the node on a grid of five vctrl values, each band taken at its lock voltage.
       Parameter sets carry the sha256 of the netlists they were fitted from, and every loader refuses a set
       whose netlists differ.
     - ``model`` bench prints each band's lock voltage, Icp and C2 beside its bandwidth and margin;
       ``tests/test_equations.py``, ``tests/test_fit.py`` (a changed netlist fails the load) and
       ``tests/test_logic.py``.
   * - 24
     - Each feedback stage's jitter density used its own clock rate, while the detector samples every feedback
       edge once a reference period, so the divider feed was 16 times low. The reference path had no term, and
       the assembly had no known-answer test.
     - low
     - Feedback and reference stages at 125 MHz, the divide-by-2 and corrector at both rates, output stages at
       2 GHz; reference input and reference flop as contributors.
     - ``tests/test_jitter.py`` known-answer cases of the assembly; ``model`` bench prints every contributor.
   * - 25
     - The XOR detector is high from I to Q on both edges, so its null is the mean of the rising and falling
       intervals and follows each pair's duty error, while the spacing row counts rising edges. In CI at tt,
       sample 2, the edge-timing null lay at code -3.6 and the decisions at +2.2, and 9 of 15 samples got worse
       with the trim.
     - high
     - A detector whose null is the trimmable null by rising edges, chopped by a rotation of the clocks.
     - In part. The sensor in place takes each interval from the rising edges of two channel levels behind the
       rotation (``doc/attempts/sensor_6.rst``). In its block decks a 10 ps duty error moves its null 0.071 to
       0.177 degree against 0.05 (``make sensor-decks``, case ``sensor_skew_duty``), and the quadrature bench
       prints each sample's sensor offsets against the edge-timing nulls. Pending ``sensor_limits`` and
       ``spacing``.
   * - 26
     - Each output of the pair converter is decided by a single-ended threshold on an AC-coupled sine of about
       1.8 mV/ps, so a trip mismatch of a few mV moves its rising and falling edges apart (1.5 to 2.2 ps sigma a
       pair), which cross-coupling can't remove. Half the sum of the two skews reached 2.37 degrees.
     - high
     - A preamp with gain at 2 GHz, four times the threshold devices' area and a signed 4-bit skew trim in each
       pair, read by the sensor's pair modes.
     - Pair decks (``make pair-decks``, eight samples a corner): raw skew sigma 1.20 and 0.95 ps at tt, 2.33 and
       1.89 ps at ss, 0.88 and 0.64 ps at ff. The controller runs both trims through the sensor's pair modes,
       and the quadrature bench prints both skews before and after their trims for every sample. Pending
       ``pair_trim_step``.
   * - 27
     - A chop rotation moves each flop's clock by one interval while the ring runs, which adds up to 0.7 degree
       to the quadrature null and 3.9 to 7.8 ps to the pair nulls, with a sign that drifts with corner.
     - high
     - Rotation retimed on the I clock, outputs blanked for two I cycles after each rotation.
     - The sensor in place retimes its rotation on I and blanks it for two I cycles through two series switches
       opened and closed by matched flops. The chop edge swept across one I cycle in 25 ps steps kept the null
       within 0.029 degree in quadrature mode and 0.066 and 0.067 ps in the pair modes, and a flop slowed by
       3.4 ps moved it 0.0007 degree (``make sensor-decks``, cases ``sensor_sweep_*`` and ``sensor_slowed``, tt,
       schematic).
   * - 28
     - With demodulation after the averages, a 16 ns chop state against a 40 ns average gives sign(0.2S + D) and
       sign(0.2S - D), a dead zone of five times the mismatch D.
     - high
     - Demodulation ahead of the averages, and one decision from each chop state for every step.
     - The sensor in place demodulates by a crossbar behind its sums, ahead of the averages. The controller
       steps a trim only when the decisions of both chop states agree: ``logic`` bench case ``chop_hold`` for
       each trim, and the ``logic_even_decisions`` fault (decisions from one chop state) fails it.
   * - 29
     - At 0.3 degree a code, code 15 reaches 4.5 degrees, the worst untrimmed error with no margin. A loop that
       alternates between 14 and 15 stands at 15 in 8 of 16 steps, so the failure rule flags a trimmed sample.
     - medium
     - DAC units copied from the beta pair's bias and length, 0.37 to 0.45 degree a code. A failure only when
       the code stands at 15 and the sensor still asks for more.
     - The units copy the tail device. The phase per code reads 0.387 to 0.445 degree between the range ends
       at tt, ss and ff at both temperature ends, but 0.475 degree between codes -1 and +1 at ss and -40 C
       (pending ``alpha_step``). A step counts toward the failure only where the code stands at an end and the
       sensor asks past it, for each of the three trims: ``logic`` bench cases ``end_toggle`` and
       ``end_ripple`` (no flag) and ``fail``, ``fail_low`` and ``cal_fail_toggle`` (flag) for each trim. The
       ``logic_end_code`` fault (the earlier rule) and the ``logic_pair_flags`` fault (pair trims without a
       failure history) each fail the bench.
   * - 30
     - The spacing sum took half a step of dither where ``spacing_deg`` takes the worse of two codes, and a
       sensor sigma beside a worst-of-15 skew. Restated it summed to 1.30 degrees.
     - medium
     - Whole steps and worst-of-15 terms, 1.10 degrees.
     - The budget only. Spacing itself is pending.
   * - 31
     - The differential step response needs each ten-cycle whole-IP run twice, which put the CI at 220 to 250
       CPU-minutes.
     - medium
     - No on-frequency search runs, the loop bench timed on one corner before adoption.
     - The README's CPU table from the CI log.
   * - 32
     - The pair trim's step spreads about sevenfold over the corners (1.01 ps at tt, 2.10 ps at ss, 0.41 ps at
       ff), because a bank's delay depends on the drive edges. With a fixed 4-bit code a step of at most 0.3 ps
       and a range of at least 4.5 ps hold together only where the step is exactly 0.3 ps.
     - medium
     - None yet. A step that tracks the drive over the corners, or more bits.
     - Pair decks; pending ``pair_trim_step``.
