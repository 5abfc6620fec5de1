Sensor attempt 6: every summing part inside the chop, blank edges from matched flops
====================================================================================

Attempt 5 was taken as the sensor of the IP and corrected where its record placed the misses: the level resistors
outside the chop, the two blanks of a chop period made by different paths, and the supply. The cells ``xorpd`` and
``chopclk`` and the level ``spice/sensor.spice`` keep the ports of attempt 5 at the sensor level
(``vdd vss i ib q qb clk62 mode1 mode0 sense``). All figures come from the schematic block decks of
``benches/sensor.py``, run as ``signoff sim build/sensor.toml BENCH --corner CORNER --samples 0 -j 1`` with the
configuration that ``python3 benches/sensor.py config`` writes (the ``make sensor-decks`` route), unless a line
says otherwise.

Design
------

The clock rotation and the interval gates are those of attempt 5. Each of i, q, ib and qb reaches three channels
through transmission gates of 5/7.5 um, and channel k takes clock k in chop state a and clock k+1 (quadrature
mode) or k+2 (pair modes) in state b. Gate k, a NAND of channel k-1 through two inverters and channel k through
one, is low over the rising-edge interval from channel k-1 to channel k. The channel inverters (0.64/1.26 and
0.42/0.84 um) and the NANDs (0.84 um nfets, 1.26 um pfets) are about two thirds of attempt 5's widths.

The sums are no longer switched with the chop state. In each mode gates 1 to 3 are steered, once, by the mode bits
onto one of two sums, x and y, each through a transmission gate of 0.42/0.84 um and its own 60 kohm res_high_po,
and gate 0 reaches y through an always-on gate of the same size and its own resistor. Each sum has a 60 kohm level
resistor to vss. In quadrature mode x takes gates 1 and 3 and y gates 0 and 2, in the I pair x takes 1 and 2, and
in the Q pair x takes 2 and 3. In state a, x carries the compared interval (I to Q and Ib to Qb, I to Ib, or Q to
Qb) and y its partner, and in state b the rotation makes x carry the partner. The demodulation is a crossbar
after the sums, which sends x to sn and y to sp in state a and x to sp and y to sn in state b, so every gate,
steering gate and resistor, the level resistors included, reaches both averages in turn and its mismatch arrives
as a square wave.

Each of the crossbar's four paths is two transmission gates of 1.0/2.0 um in series. The one on the average's
side is driven by e1 and opens at the start of the blank, and the one on the sum's side is driven by e2 and closes
at its end. The path of state a conducts when e1 and e2 are both low, the path of state b when both are high, so
both averages are held while e1 and e2 differ. Behind the crossbar, 20 kohm resistors (sp to avp, sn to avn) feed
the averages, each with an 8.5 by 8.5 um cap_mim_m3_1, as in attempt 5.

The chop toggles on falling edges of clk62 and is retimed by five TSPC flops on the inverted I clock (ckr), whose
input inverter is copied on q, ib and qb. The first flop synchronises the chop. The second gives e1 through a
0.84/1.68 um inverter, and e1b through a second inverter of the same size. The fifth, three I cycles later, gives
e2 and e2b through the same pair of inverters, and carries dummy loads equal to what e1 drives besides the
crossbar (the next flop's input and the rotation buffer), so the blank's two edges in each chop state pass
identical cells and the two blanks of a chop period are equal. The rotation follows e1 through two 1.68/3.36 um
inverters into the select drivers (5.04/10.08 um), so the crossbar has opened before the channels move, and each
complement select line is driven from the buffer chain rather than from its own line. Each select line keeps its
16 by 16 um cap_mim_m3_1 of attempt 5, because the clock edges that couple through the gates onto a line without
it let a falling edge move the channels' rising edges (see the first build below).

The detector holds 94 transistors, eleven res_high_po resistors and two cap_mim_m3_1 capacitors, the control 103
transistors and six capacitors, and the chop flop 15, 212 transistors in all against 223 in attempt 5.

Results
-------

Block decks without mismatch (``sensor_nominal`` and ``sensor_skew_duty``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature offset
     - I pair offset
     - Q pair offset
     - Gain, quadrature and pairs
     - Duty shift (10 ps)
     - Supply
   * - tt
     - -0.019 deg
     - -0.343 ps
     - +0.573 ps
     - 4.45, 2.36, 2.38 mV/ps
     - 0.071 deg
     - 1.10 mW
   * - ss
     - -0.016 deg
     - -0.033 ps
     - +0.504 ps
     - 3.17, 1.63, 1.63 mV/ps
     - 0.177 deg
     - 0.96 mW
   * - ff
     - +0.143 deg
     - -0.756 ps
     - +0.998 ps
     - 4.18, 2.10, 2.11 mV/ps
     - 0.093 deg
     - 1.22 mW

As in attempt 5, the gains of the pair modes come from their own runs with Ib or Qb 2 ps late, the duty shift is
the null's move when the falling edges of q and qb are 10 ps late, and the supply is the worst mode's mean sensor
current, the comparator included, over one chop period. The averages start at the sums' mean level of each corner
(0.532, 0.572 and 0.507 of the supply at tt, ss and ff), which these runs place within 15 mV.

Mismatch, eight samples at each corner (``sensor_mismatch``, ``--samples 8``), as standard deviations over the
samples, the detector alone and with the comparator's offset divided by the gain:

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature
     - I pair
     - Q pair
     - Comparator
   * - tt
     - 0.154, 0.132 deg
     - 0.360, 0.386 ps
     - 0.305, 0.275 ps
     - 0.71 mV
   * - ss
     - 0.207, 0.171 deg
     - 0.437, 0.616 ps
     - 0.449, 0.534 ps
     - 0.67 mV
   * - ff
     - 0.117, 0.190 deg
     - 0.460, 0.724 ps
     - 0.454, 0.676 ps
     - 0.81 mV

The means over the samples, with the comparator, are -0.142, -0.202 and +0.071 degree in quadrature mode, -0.43,
-0.19 and -0.74 ps in the I pair and +0.42, +0.24 and +0.94 ps in the Q pair at tt, ss and ff. One tt sample
(6) reads -0.43 degree from the detector alone, and one ff sample (7) -1.58 ps in the I pair. The pair-mode gains
of these runs were scaled from each sample's quadrature gain by the ratios of the first build (0.554, 0.534 and
0.523), about 4 % above this build's (0.532, 0.513, 0.502), so the pair offsets and their sigma read about 4 % low.
The ss and ff runs started the averages 15 and 8 mV from this build's sum level. A sample (comparator deck and
four block-deck runs) took 85 to 94 CPU-seconds.

With the chop edge moved across one I cycle in 25 ps steps (``sensor_sweep_quadrature``, tt), the quadrature null
took one of two values, -0.047 degree while the synchroniser caught the chop on one ckr edge and -0.017 degree on
the next, and stayed within 0.029 degree of its value at the first position (-0.019 degree). The pair modes, in
the same 25 ps steps, stayed within 0.066 ps (I pair, ``sensor_sweep_i_pair``) and 0.067 ps (Q pair,
``sensor_sweep_q_pair``), in the same two groups.

The bench reads each null from two runs of two chop periods, while the averages settle with a time constant of
about 62 ns, so it extrapolates from the pull on the averages (attempt 5's method). Runs of 230 ns at tt with no
skew, read as the mean difference of the averages over each chop period and fitted with a geometric approach
(ratio 0.61 a period in every mode), settle to -0.26 mV in quadrature mode, +0.42 mV in the I pair and -2.68 mV in
the Q pair (hand runs of the bench's deck with the sign-off start-up file, 111 to 112 CPU-seconds each). With the
nominal gains these put the nulls at +0.047 degree, -0.11 ps and +1.08 ps, against -0.019 degree, -0.34 ps and
+0.57 ps from ``sensor_nominal``. The bench's offsets therefore carry errors of up to 0.07 degree and 0.5 ps of
their own, which were not traced. The sweeps, the slowed flop and the mismatch spread compare runs read the same
way, so they are probably less affected, but this was not checked.

A 1 fF load on e2, which delays the blank's end by 3.4 ps, moved the quadrature null by 0.0007 degree
(``sensor_slowed``, tt), so a mismatch of the two blank flops costs little.

Each retiming flop after the synchroniser takes an input that changed at least 71 ps after its last clock edge
and at least 272 ps before its next one: 272 and 123 ps at ss and 368 and 71 ps at ff (``sensor_margins``), and
329 and 94 ps at tt from the nominal quadrature run. These are the input's arrival times against the clock edges,
not margins over the flop's own setup and hold requirement, which was not measured.

With the averages started 100 mV apart in quadrature mode their difference decayed with a time constant of 61.9
ns at tt, the blanks' holds included (``sensor_settle``), so a full-range difference falls below 2 % in 16 clk62
cycles, which is the wait after a mode change.

A 35.7 ns block-deck run took 15 to 23 CPU-seconds, 0.51 CPU-seconds a nanosecond over the six runs of
``sensor_nominal`` at tt (0.48 at ss, 0.53 at ff) and 0.51 to 0.58 over the 32 runs of each corner's mismatch
samples, with the machine shared. The first build's nominal runs, at a time when every core was busy, took 1.38 to
1.45 CPU-seconds a nanosecond, so the load of the machine moves these figures by up to three times. Attempt 5 read
1.55 to 1.72 in its own nominal runs.

First build, without the select-line capacitors
-----------------------------------------------

The circuit first committed for this attempt had no capacitors on the select lines, which took 0.2 to 0.3 mW off
the supply. Its figures, from the same benches:

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature offset
     - I pair offset
     - Q pair offset
     - Duty shift (10 ps)
     - Supply
   * - tt
     - -0.031 deg
     - -0.533 ps
     - +0.515 ps
     - 0.244 deg
     - 0.890 mW
   * - ss
     - -0.061 deg
     - -0.155 ps
     - +0.211 ps
     - 0.358 deg
     - 0.744 mW
   * - ff
     - +0.100 deg
     - -0.828 ps
     - +0.873 ps
     - 0.246 deg
     - 1.016 mW

Without the capacitors a 10 ps duty error on q and qb moved the quadrature null five times as far as in attempt
5, since each clock edge that couples through the gates moves its select line and with it the delay of the
channels that it selects. That trades offset for supply, so the capacitors were put back. Over eight mismatch
samples this build read (``sensor_mismatch``; the tt samples started the averages at 0.53 of the supply, the ss
and ff samples at the corner's sum level):

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature, detector and with comparator (sigma)
     - I pair, detector and with comparator (sigma)
     - Q pair, detector and with comparator (sigma)
   * - tt
     - 0.213, 0.266 deg
     - 0.241, 0.423 ps
     - 0.386, 0.451 ps
   * - ss
     - 0.233, 0.283 deg
     - 0.244, 0.392 ps
     - 0.526, 0.582 ps
   * - ff
     - 0.196, 0.225 deg
     - 0.354, 0.404 ps
     - 0.513, 0.496 ps

With the chop edge moved across one I cycle in 25 ps steps (``sensor_sweep_quadrature``, tt), the quadrature null
took one of two values, -0.059 degree while the synchroniser caught the chop on the first ckr edge and -0.029
degree on the next, and stayed within 0.029 degree of its value at the first position. The I-pair sweep was
stopped after 11 of its 19 positions to free its core, and those read -0.595 and -0.530 ps in the same two
groups (within 0.065 ps of each other). The Q-pair sweep was not run.

Its slowed-flop, flop-timing and settling figures were the same as this build's within 0.0001 degree, 9 ps and
0.1 ns.

Tried and not kept
------------------

The first two rows are ``sensor_nominal`` runs at tt. The others are hand runs of the bench's functions at tt,
without the select-line capacitors and without the start-up file that ``signoff sim`` writes (``ngbehavior=hsa``),
so only their differences count: the same netlist read -0.27 ps in the I pair by hand and -0.53 ps under
``signoff sim``, and -0.533 ps by hand once the start-up file was given (-0.542 ps with reltol 1e-4).

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - blank from the second to the fifth flop, rotation on the third, complement select lines driven from their
       lines
     - I pair -4.04 ps, rotation spread over 0.8 ns (design notes)
   * - six flops, blank to the sixth, complements driven in parallel
     - I pair -1.15 ps, Q pair -0.08 ps, 1.15 mW
   * - 30 kohm units and level resistors (faster sums)
     - I pair -0.81 ps against -0.27 ps with 60 kohm
   * - the crossbar's sum-side switches on e1 and average-side switches on e2 (30 kohm)
     - I pair -0.81 ps against -0.79 ps the other way round
   * - on each average, one path opening at the sum first and the other at the average first
     - I pair -0.35 ps against -0.27 ps
   * - averages started at the sums' level instead of 0.53 of the supply (tt)
     - I pair -0.2693 ps against -0.2698 ps
   * - rotation on the third flop and six flops, against the rotation behind e1 and five flops
     - I pair -0.27 ps both, Q pair +0.51 and +0.36 ps, 0.93 and 0.89 mW

Offsets by part
---------------

One device at a time was changed on a copy of the netlist and the quadrature null read again at tt with the
nominal gain (hand runs of the bench's functions with the sign-off start-up file, on copies of the netlist that
``sensor_nominal`` simulated):

.. list-table::
   :header-rows: 1

   * - Change
     - Null move
     - Where
   * - nfet of the rotation gate from i to channel 0, 4 % wider
     - -0.038 deg
     - outside the chop
   * - nfet of channel 0's first inverter, 4 % wider
     - +0.015 deg
     - inside
   * - level resistor on x, 1 % longer
     - -0.011 deg
     - inside
   * - gate 1's resistor onto x, 1 % longer
     - +0.005 deg
     - inside
   * - series resistor from sp to avp, 1 % longer
     - +0.002 deg
     - after the demodulation

A 1 % level resistor would move an unchopped sum by about 3 mV, about 0.45 degree, so the chop takes about 97 %
of it away.

In the I pair the same rotation gate moved the null -0.108 ps, the level resistor -0.026 ps and gate 1's resistor
+0.012 ps.

Why it misses
-------------

It meets the quadrature offset with its comparator at tt (0.132 degree sigma), the chop-edge sweeps in all three
modes, the slowed flop and the settling wait (16 clk62 cycles, at the limit). It misses the quadrature sigma at
ss and ff (0.171 and 0.190 degree), every pair-mode sigma (0.28 to 0.72 ps against 0.1 ps), the duty shift
(0.071 to 0.177 degree against 0.05), the nominal pair offsets, and the supply at tt and ff (1.10 and 1.22 mW
against 1 mW). The bench's own reading of a null is uncertain by up to 0.5 ps in the pair modes (see the 230 ns
runs above).

The comparator's offset (0.67 to 0.81 mV sigma over the samples) is 0.10 degree in quadrature mode, but in the
pair modes, where the gain is about half, it is 0.27 to 0.37 ps on its own, three times the pair-mode limit. The
pair rows can't be met with this comparator unless the pair-mode gain is raised about four times or the
comparator's offset is removed with the chop, and neither was tried.

The detector alone gives 0.12 to 0.21 degree and 0.31 to 0.46 ps. The rotation's transmission gates are outside the
chop by construction, because each clock edge passes a different gate in each chop state, and a 4 % change in one
of them moves the null 0.038 degree. Inside the chop the suppression is about 97 %, so the channel inverters and
NANDs (0.64 to 1.26 um wide, smaller than in attempt 5) still leave a part. Which of the two dominates was not
separated over the samples.

The nominal pair offsets (-0.76 to +1.0 ps at ff) are probably set by the charge that the crossbar's middle nodes
and sp and sn hold at the blank's edges, which sample the sums' 2 GHz ripple at a fixed phase of I (design
notes), and the same charge depends on each sample's devices. Holding the interval gates during the rotation, so that the sums can be filtered to a
small ripple without a rotation transient after the blank, is the next step.

The duty shift comes back through the select lines: the capacitors of attempt 5 keep it to 0.071 degree at tt,
against 0.244 without them, but not to the 0.045 degree of attempt 5, and the cause of the difference was not
found. The capacitors cost about 0.2 mW, which, with the five flops on the 2 GHz clock, keeps the supply above
1 mW at tt and ff. The averages' time constant is 62 ns against about 40 ns, because the comparator's inputs load
them.
