Sensor attempt 5: level-driven interval gates, select lines held by capacitors, blank at the averages
=====================================================================================================

A rising-edge detector whose interval gates take the channel levels directly, without edge pulses or latches,
was built as ``xorpd`` with its chop control in ``chopclk`` and simulated in the block decks of
``benches/sensor.py`` at tt, ss and ff. It keeps its gain at every corner, its quadrature null is within 0.05
degree of the edge-timing null at tt, and a 10 ps duty error moves that null by 0.045 degree. It misses the
pair-mode offsets, the supply and the device count.

Design
------

Each of i, q, ib and qb reaches three channels through full transmission gates of 5/7.5 um. Channel k takes clock
k in chop state a, and clock k+1 (quadrature mode) or k+2 (pair modes) in state b, so every clock and every
channel carries three gates. Each select line has a 16 by 16 um cap_mim_m3_1 (about 0.55 pF) and a 5/10 um
driver, so that the clock edges coupled through the gates on one line hardly move it.

Every channel drives an inverter (1.26/2.52 um) and a second one (0.84/1.68 um) behind it. Gate k, a NAND of
channel k-1 through both inverters and channel k through the first, is low from the rising edge of channel k-1
to that of channel k. It falls through its nfet stack, a quarter cycle after channel k fell, and it rises through
one pfet when channel k rises. The falling edge of channel k-1 arrives a quarter cycle and two inverter delays
after that, when the gate is already high, so no falling edge sets either of its transitions.

Each gate drives two transmission gates of 0.42/0.84 um, one to a 60 kohm res_high_po into rp and one to a 60
kohm resistor into rn. The routing lines c1 to c3 (and sa, sab for gate 0) choose one side in each chop state and
mode, and the other resistor floats. A third 60 kohm resistor from each sum to vss brings the sums to about half
the supply. Behind the sums, transmission gates of 1/2 um (sp, sn) open during the blank, and 20 kohm resistors
feed the averages avp and avn, each with an 8.5 by 8.5 um cap_mim_m3_1. The averages therefore hold during the
blank, and the demodulation and the rotation's disturbance both stay ahead of them.

The chop toggles on falling edges of clk62. Six TSPC flops clocked by the inverted I clock retime it: t2 starts
the blank, t3 rotates the clocks and the routing, and t6 ends the blank, three I cycles after the rotation. A
pass-gate XOR of t2 and t6 gives the blank. The routing lines are sa or sab passed by transmission gates set by
the mode bits. The detector holds 84 transistors, the control 124 and the chop flop 15, 223 in all against 370
in attempt 4.

The block decks are those of attempt 4, except that the drive difference is now read from the pull of each sum
on its average. The voltage across each 20 kohm series resistor is half the difference between its sum's
Thevenin voltage and the average while the blank switch is closed, and zero while it is open, so the null is
where twice the difference of those voltages, plus the averages' own difference while connected, has zero mean
over one chop period. The averages start at 0.53 of the supply.

Results
-------

Block decks without mismatch (benches ``sensor_nominal`` and ``sensor_skew_duty`` of ``benches/sensor.py``,
``signoff sim build/sensor.toml BENCH --corner CORNER -j 1``):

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
     - -0.030 deg
     - -0.561 ps
     - -0.444 ps
     - 4.17, 2.16, 2.16 mV/ps
     - 0.045 deg
     - 1.38 mW
   * - ss
     - +0.102 deg
     - +0.349 ps
     - +0.259 ps
     - 4.84, 2.49, 2.49 mV/ps
     - 0.047 deg
     - 1.23 mW
   * - ff
     - -0.050 deg
     - -0.016 ps
     - -0.138 ps
     - 4.05, 2.03, 2.03 mV/ps
     - 0.061 deg
     - 1.50 mW

The gains of the pair modes are read from their own runs with Ib or Qb 2 ps late. The duty shift is the null's
move when the falling edges of q and qb are 10 ps late, against a run with their rising edges 2 ps late; the
load moved the rising edges at the clock nodes by less than 0.01 ps. The supply is the worst mode's mean sensor
current, the comparator included, over one chop period.

Read without the first 2 ns and the last 0.5 ns of each chop state, the tt nulls are -0.087 ps in quadrature
mode (-0.063 degree), -0.176 ps in the I pair and -0.140 ps in the Q pair (the same runs, analysed again). The
rest of each pair-mode offset comes from the blank's edges (see below).

A 35.7 ns block-deck run took 50 to 70 s of CPU on the shared machine, 1.55 to 1.72 CPU-s a nanosecond on
average over the six runs of ``sensor_nominal`` at each corner, against 75 to 105 s for 37 ns in attempt 4. The
quadrature deck, the chop-edge sweeps, the slowed-gate case and the fit's offsets were not run with this
design.

With the averages started 100 mV apart in quadrature mode, their difference decayed with a time constant of 51 ns
at tt, read from a straight-line fit to its logarithm from 2 ns to the end of a 60 ns run (``sensor_settle``, 87
CPU-s). The blank's holds, 4 of every 32 I cycles, are included. A full-range difference falls below 2 % in 13
clk62 cycles, which is the settling wait after a mode change.

Mismatch at tt, three of the eight samples (``sensor_mismatch``; the run was stopped after the third sample, and
the pair-mode gains are the quadrature gain scaled by 0.57):

.. list-table::
   :header-rows: 1

   * - Sample
     - Comparator
     - Quadrature, detector and with comparator
     - I pair
     - Q pair
   * - 1
     - +0.25 mV
     - +0.899, +0.856 deg
     - +1.835, +1.731 ps
     - +1.765, +1.660 ps
   * - 2
     - +0.75 mV
     - +0.031, -0.099 deg
     - -0.405, -0.721 ps
     - -0.928, -1.244 ps
   * - 3
     - -0.75 mV
     - +0.688, +0.818 deg
     - +0.821, +1.137 ps
     - +1.342, +1.658 ps

The quadrature offset with the comparator has a standard deviation of 0.54 degree over these three samples, and
the pair offsets 1.28 and 1.68 ps, against 0.15 degree and 0.1 ps. A sample (comparator deck and four runs) took
about 4 CPU-minutes.

Tried and not kept
------------------

Each was simulated at tt in the block decks or in a 5 ns probe deck with the same sources and loads.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - NOR latches on the channel levels, read on the reset side
     - read node peaked at 0.5 to 1.3 V, quadrature gain 1.0 mV/ps, null 17.8 degree
   * - NOR of the inverted earlier channel and the later channel (2.52 um pfets)
     - read node peaked at 1.1 V
   * - NAND of the earlier channel and the inverted later channel, no delay
     - duty shift 0.58 degree (drive difference read without the averages' own difference)
   * - the same with the earlier channel through two inverters
     - quadrature null -0.14 degree, I pair -0.027 ps, duty shift 0.23 degree
   * - select-line capacitors with the blank ending two cycles after the rotation
     - duty shift 0.026 degree, quadrature null +0.57 degree, pair nulls +0.47 and -0.47 ps
   * - 50 fF cap_mim_m3_1 on rp and rn against the blank-edge ripple
     - I-pair null -2.95 ps (-1.26 ps without the state edges)

Why it misses
-------------

The offsets with mismatch are three to seventeen times their limits. The resistors that set the sums' level
(60 kohm from rp and from rn to vss) are fixed to one side and outside the chop, so a mismatch of 1 % between
them moves the difference of the sums by about 3 mV, or about 1.5 ps in a pair mode. This is the likely cause,
because the I-pair and Q-pair offsets of each sample have the same sign and similar size, but it was not
simulated on its own. Sums whose level is set by the chopped paths alone (for example each gate's complement
on the other side, as in attempt 4) would remove it.

Without mismatch, the pair-mode offsets reach 0.56 ps at tt and 0.35 ps at ss. The blank switch opens when
the pass-gate XOR's output rises and closes when it falls, through different paths, so the two blanks of a chop
period last 1.919 and 1.985 ns at tt instead of 2 ns. The drive difference carries a square wave of about 0.6 V
at the channel spacing, and the part of it in the missing fraction falls at the same phase of the clocks in both
chop states, so the chop does not remove it. A blank whose two edges pass matched paths (for example two switches
in series, one opened and one closed by the rising output of identical XOR cells) is the next step. The steady
part of each state still leaves about -0.15 ps in the pair modes, whose source was not found.

The supply is 1.23 to 1.50 mW against 1 mW. Six TSPC flops and their clock buffer run at 2 GHz all the time and
probably take a third of it, and the interval gates' inverters most of the rest. A retiming chain on a 1 GHz copy
of I, and gates of about two thirds the present widths, would likely meet the budget but were not tried.

The detector and its control hold 223 transistors against about 150, because the select lines' drivers, the
routing multiplexers and the six flops of the retiming chain were kept. The duty shift at ff is 0.061 degree
against 0.05.
