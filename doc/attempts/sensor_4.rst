Sensor attempt 4: rising-edge pulses and set-reset latches behind a clock rotation
==================================================================================

A rising-edge detector with four identical channels, each a rising-edge pulse and a set-reset latch, was built
as ``xorpd`` with its chop control in ``chopclk``, and simulated in block decks (``benches/sensor.py``) at tt,
ss and ff. It nulls the rising-edge intervals within 0.05 degree in quadrature mode without mismatch, but misses
the offset, power and duty rows below.

Design
------

Each of i, q, ib and qb reaches the four channels through full transmission gates of 5/7.5 um. A channel's
selector has one gate from each clock, and the gate from the clock three places on is never on, so every
channel and every clock carries the same four gates. In chop state a channel k takes clock k, and in state b
clock k+1 (quadrature mode) or k+2 (pair modes). A NAND of the channel's clock and its clock delayed and inverted
by three inverters gives a pulse of about 100 ps at tt on each rising edge. Latch k, two NOR gates, is set by the
pulse of channel k-1 and reset by that of channel k. It is read on its set side, whose low time is the interval
plus one gate delay. NOR gates pass the interval and its complement unless the blank is asserted, and a crossbar
of four transmission gates sends the interval to one average and the complement to the other, swapped with the
chop state. Each average sums four 120 um res_high_po resistors (W 0.35 um) into rp or rn, which drives a 60 um
resistor into a 16 by 16 um cap_mim_m3_1.

The chop toggles on falling edges of clk62. Five TSPC flops on a buffered I clock retime it. The third flop
switches the selectors and the crossbar, and the blank is asserted from the second flop's change to the fifth's.
The detector holds 214 transistors and the control 156, against 81 in attempt 3.

The block deck drives i, q, ib and qb from pulse sources with 40 ps edges through 150 ohm, each node loaded by a
clkinv_8 and 30 fF, with clk62 at 62.5 MHz through 100 ohm. One run lasts 37 ns and holds one chop period from a
rotation to the rotation two later, 64 whole I cycles. The detector's null is read from the mean drive
difference over that period (rp less rn, with the averages' third taken out), interpolated between a run without
skew and one with the compared interval 2 ps longer. The comparator's offset comes from a deck of its own at
the averages' level (0.86 V), ramped 0.25 mV a decision, and is divided by the detector's gain.

Results
-------

Block decks without mismatch (``make sensor-decks``, benches ``sensor_nominal`` and ``sensor_skew_duty``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature offset
     - I pair offset
     - Q pair offset
     - Gain, quadrature and pairs
     - Supply
   * - tt
     - -0.052 deg
     - +0.269 ps
     - +0.654 ps
     - 6.17, 3.48, 3.51 mV/ps
     - 1.50 mW

A 2 ps rising-edge skew on q and qb moved the drive difference by 6.43 mV/ps, and a 10 ps duty error on q and
qb (falling edges late) by -0.355 mV/ps, so the null moved 0.42 degree for the duty error (tt).

Mismatch at tt, three of the eight samples (``sensor_mismatch``; the run was stopped to free its core):

.. list-table::
   :header-rows: 1

   * - Sample
     - Comparator
     - Quadrature, detector and with comparator
     - I pair
     - Q pair
   * - 1
     - +0.25 mV
     - -0.293, -0.320 deg
     - +0.138, +0.071 ps
     - +0.465, +0.398 ps
   * - 2
     - +0.75 mV
     - -0.191, -0.272 deg
     - -0.255, -0.452 ps
     - +0.140, -0.057 ps
   * - 3
     - -0.75 mV
     - +0.023, +0.133 deg
     - -0.038, +0.229 ps
     - +0.261, +0.527 ps

The quadrature offset with the comparator has a standard deviation of 0.25 degree over these three samples.
A 37 ns run took 75 to 105 s of CPU on the shared machine, and a mismatch sample (comparator deck and four runs)
about 5.5 minutes.

Why it misses
-------------

The pulses and latches are chopped, but the selector gates and the clock nodes behind them are not. Each channel
node carries four gates' junctions and rises over about 80 ps at tt, so the charge that other clocks' edges push
through the shared select lines moves its crossing. With q and qb falling 10 ps late, the channel carrying Q
crossed 0.84 ps earlier and the one carrying Ib 0.22 ps later (flat copy of the cell, tt). This is the duty
sensitivity, and it is the likely cause of the pair-mode offsets, whose chop states no longer cancel. Local
select drivers for every gate made the two chop states agree within 0.16 mV in the I pair but left its offset at
0.27 ps, and were not kept. The selector's gate mismatch is outside the chop too, which is probably most of the
0.25 degree of sigma.

The averages settle with a time constant of about 125 ns at tt, not 40 ns, because the comparator's input pairs
load them with about 0.85 pF at 0.86 V. The supply is 1.50 mW against 1 mW, about 0.3 mW of it in the gates and
resistors after the latches.
