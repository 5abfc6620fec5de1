Sensor attempt 3: nfet pass multiplexers ahead of a chopped XOR
================================================================

A detector whose only stage outside the chop is a set of nfet pass multiplexers was simulated in schematic block
decks at tt, ss and ff and in the quadrature bench at tt and ff. It is better than the first XOR detector on offset
sigma, power, devices and CPU, and is drawn and used as the sensor's detector, but it misses the 0.1 degree goal
by a factor of three.

Design
------

Each of i, ib, q and qb drives the channels of two nfets of 2 um, so the four outputs are loaded equally. The
eight nfets form four multiplexers, which hand I, Q, Ib and Qb to the nodes x, y, xb and yb in chop state a and
Q, Ib, Qb and I in state b. An nfet passes a falling edge fast and with little mismatch, and cross-coupled pfets
of 0.84 um on x and xb and on y and yb lift the passed highs to vdd. Everything after the nfets is the chopped core
of attempt 2: buffers of 2/4 um, a pass-gate XOR and XNOR with x and y in exchanged roles, output inverters of 2/4
um, and a swap onto rp and rn whose control passes through a copy of the signal path. A TSPC flop clocked by the
buffered x retimes the chop so that the glitches at the two toggles cancel, and dummy loads give xb, y and yb the
flop's clock load. The cell holds 81 transistors, two res_high_po resistors and two cap_mim_m3_1 capacitors, and
keeps the ports and the names rp and rn of the first detector.

The block deck drove i, ib, q and qb from pulse sources with 40 ps edges through 150 ohm, each node loaded by a
clkinv_8 and 30 fF, with clk62 at 62.5 MHz through 100 ohm. The offset was read from the drive means of rp and rn
over one whole state of each kind, and the gain from a second run with q and qb 2.78 ps (2 degrees) late.

Results
-------

Block decks, offsets in degrees of spacing, five mismatch samples a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (mV/deg)
     - Offset, no mismatch
     - Offset, samples
     - Offset, samples (mean, sigma)
     - Detector supply
     - CPU of a 35.5 ns run
   * - tt
     - 45.0
     - +0.265
     - +0.303, -0.176, +0.597, +0.004, +0.385
     - +0.223, 0.308
     - 1.14 mW
     - 60 to 79 s
   * - ss
     - 105
     - +0.042
     - +0.091, -0.515, +0.435, -0.198, +0.212
     - +0.005, 0.370
     - 0.98 mW
     - 66 to 89 s
   * - ff
     - 26.7
     - -0.040
     - -0.010, -0.418, +0.193, -0.294, +0.044
     - -0.097, 0.252
     - 1.28 mW
     - 56 to 78 s

The drive means sat at 0.70 to 0.74 V at ss, 0.78 to 0.80 V at tt and 0.81 to 0.82 V at ff.

The first detector was run in the same deck for comparison, with fewer samples at ss and ff. Its chop node toggles
once more 1.9 ns after the start, so its runs lasted 37 ns and were read over the chop period that starts at the
second toggle. Its drive means sat at 1.36 to 1.43 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (mV/deg)
     - Offset, no mismatch
     - Offset, samples
     - Sigma
     - Detector supply
     - CPU of a 37 ns run
   * - tt
     - 28.1
     - +0.124
     - -0.436, +0.654, +0.139, +0.001, +0.491
     - 0.428
     - 2.15 mW
     - 98 to 145 s
   * - ss
     - 29.4
     - +0.218
     - -0.471, +1.177
     - 1.17
     - 1.92 mW
     - 120 to 160 s
   * - ff
     - 17.5
     - +0.243
     - -0.235, +0.728
     - 0.68
     - 2.39 mW
     - 123 to 176 s

Quadrature bench, one run without mismatch at each corner (``--samples 1`` is refused, so ``--samples 0`` was
used):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (mV/deg)
     - Offset from drive means
     - Decision flip against the null
     - Sensor supply
     - sensor_load_deg
     - spacing_deg
     - CPU
   * - tt
     - 52.7
     - -0.172
     - -0.217
     - 1.19 mW
     - 0.080
     - 0.389
     - 174 s
   * - ff
     - 42.0
     - -0.006
     - +0.194
     - 1.35 mW
     - 0.003
     - 0.405
     - 193 s

Both decision runs reached their settled values at the first start. The averages' time constant was 49.6 ns at tt
and 39.1 ns at ff. A quadrature run with the first detector took 239 to 428 s, and its sensor_load_deg was 0.010 to
0.073 at tt and 0.039 and 0.077 at ff over mismatch samples.

Why it misses
-------------

Only the nfets sit outside the chop, but they set the rising edges of x and y as well as the falling ones. When an
input rises, its nfet pulls the node up as a source follower until the cross-coupled pfet takes over, and the
buffer switches near 0.85 V, where the nfet has little overdrive left. The nfet's threshold mismatch then moves the
rising crossing directly, which is probably most of the 0.3 degree. Buffers with a lower threshold (3/1 and 4/2 um)
to read the rising edges earlier slowed the buffered edges so much that the XOR outputs stopped switching. The
glitch left by the two toggles is 20 to 24 ps of full swing each and moves by only about 0.02 degree between
samples. The chop states differ by 0.6 to 0.9 degree and last 15.85 and 16.15 ns, since the toggles are retimed on
I in one state and on Q in the other, which moves the offset by less than 0.01 degree.
