Sensor attempt 2: taps outside the chop, swap after them
========================================================

A detector with the four taps ahead of the chop and every later stage chopped was simulated in schematic block
decks at tt. It was not adopted, because its offset sigma is no better than that of attempt 3, which is smaller,
cheaper and drawn as the sensor's detector.

Design
------

Each of i, ib, q and qb drives one tap inverter of 3/6 um, the size of the first detector's taps. The taps are
loaded only by two transmission gates each (2/3 um), which form four multiplexers. In chop state a they hand I, Q,
Ib and Qb to the nodes x, y, xb and yb, and in state b they hand Q, Ib, Qb and I. Buffers of 2/4 um drive a
pass-gate XOR and a pass-gate XNOR. In the XOR x steers the data and y the select, and in the XNOR the roles are
exchanged, so that the skew between the two inputs of one gate is cancelled by the other. Output inverters of 2/4
um drive four transmission gates that swap the XOR and XNOR onto rp and rn, so that rp carries XOR(I, Q) in both
states and every stage after the multiplexers is chopped.

A TSPC flop clocked by the buffered x retimes the chop. The toggles then fall just after the rise of I in state a
and just after the rise of Q in state b, where XOR(I, Q) has opposite values, so that the glitch at one toggle
offsets the glitch at the other. The swap gates are driven through a copy of the multiplexer, buffer, XOR and
output inverter, so that they turn when the XOR outputs do. Without that copy the glitch was 112 ps of full swing
at each toggle, and with it 18 to 22 ps. Dummy loads give xb, y and yb the flop's clock load. The cell held 95
transistors against 226.

The block deck drove i, ib, q and qb from pulse sources with 40 ps edges through 150 ohm, each node loaded by a
clkinv_8 and 30 fF, with clk62 at 62.5 MHz through 100 ohm. The offset was read from the drive means of rp and rn
over one whole state of each kind, and the gain from a second run with q and qb 2.78 ps (2 degrees) late.

Results
-------

Block decks at tt, offsets in degrees of spacing, five mismatch samples:

.. list-table::
   :header-rows: 1

   * - Gain (mV/deg)
     - Offset, no mismatch
     - Offset, samples
     - Offset, samples (mean, sigma)
     - Detector supply
     - CPU of a 35.5 ns run
   * - 48.5
     - +0.080
     - -0.077, +0.256, +0.445, -0.128, +0.587
     - +0.216, 0.315
     - 1.74 mW
     - 61 to 91 s

The first detector drew 2.15 mW in the same deck, and a run of it took 98 to 173 s. The drive means sat at 0.82
to 0.84 V, and the two chop states read +0.53 and -0.31 degree without mismatch. A first version drove the taps
from clkinv_16 cells as in attempt 1. Their mismatch moves the falling edges against the rising edges, which the
spacing error (rising edges only) does not see, and it added up to 0.6 degree to single samples, so the sources now
drive the nodes directly. At ff in that first deck the gain was 25 mV per degree and the offset without mismatch
+0.19 degree. The ss and ff mismatch runs were not made, because the design was set aside at tt.

Why it misses
-------------

The taps and the multiplexer gates stay outside the chop. A deck of one 3/6 um tap driven like the sensor's inputs
gave 0.22 ps of sigma in the mean of its rise and fall delays over twelve samples, and a tap with a transmission gate
after it gave 0.33 ps. Taps of 6/12 um gave 0.16 ps, at twice the load on the outputs, and longer channels were worse
(0.41 ps at 3/6 um and L = 0.5 um, 0.47 ps at 2/4 um and L = 1 um), because the delay grows faster than the
mismatch falls. Clocked inverters as multiplexers gave 0.22 to 0.35 ps at 60 to 80 ps of delay. The unchopped
stage alone therefore leaves about 0.2 degree of sigma, and the measured 0.3 degree includes a glitch at each toggle
that changes from sample to sample.
