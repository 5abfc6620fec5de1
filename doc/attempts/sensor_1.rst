Sensor attempt 1: swap switches ahead of the taps
=================================================

A detector with the chop swap at the sensor's inputs was simulated in schematic block decks at tt, ss and ff and
in the quadrature bench at tt. It was committed and then withdrawn, so the first XOR detector stays in place.

Design
------

Eight transmission gates (3.36/5.04 um) connect each of the four taps to one of i, ib, q and qb in chop state a
and to the phase a quarter period later in state b (q, qb, ib and i). Each tap is two inverters, 0.84/1.68 um and
1.68/3.36 um. Four NAND gates are each low for one quarter period, started by the rise of one tap and ended by
the fall of another, and two more NAND gates join them into XOR(I, Q) and XNOR(I, Q). In state b the same gates
give XNOR and XOR, and four output transmission gates swap them onto rp and rn, so the averages see XOR(I, Q) in
both states. Every stage between the input and output switches is then chopped, including the load of the
retiming clock. A C2MOS flop retimes the chop onto the tap that carries I in state a and Q in state b. The two
toggles therefore fall a quarter period apart, where XOR(I, Q) is inverted, and the error of the output swap at
one toggle cancels the error at the other. The cell held 92 transistors against 226.

The block deck drove i, ib, q and qb from pulse sources with 40 ps edges through 150 ohm, each node loaded by a
clkinv_8 and 30 fF, with clk62 at 62.5 MHz through 100 ohm. The offset was read from the drive means of rp and
rn over one whole state of each kind, and the gain from a second run with q and qb 2 ps late.

Results
-------

Block decks, offsets in degrees of spacing, five mismatch samples a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (mV/deg)
     - Offset, no mismatch
     - State offsets, samples
     - Offset, samples (mean, sigma)
     - Supply
   * - tt
     - 63 to 104
     - -0.002
     - 1.6 to 4.1 either side
     - -0.002, 0.30
     - 1.84 mW
   * - ss
     - 7.5 to 18
     - -0.19
     - 0.5 to 3.1 either side
     - -0.13, 0.13
     - 1.40 mW
   * - ff
     - 40 to 54
     - -0.007
     - 1.5 to 2.8 either side
     - +0.02, 0.22
     - 2.07 mW

The switches and taps delayed each of i, ib, q and qb by 2.84 ps on rising edges and 2.63 ps on falling edges at
tt, equal to 0.002 ps, and moved the spacing by 0.003 degree in the block deck. The first detector's taps delay
each by 1.36 ps in the same deck. A 34 ns block run took 110 s of CPU against 205 s with the first detector, which
drew 2.91 mW at tt, 2.20 mW at ss and 3.66 mW at ff in the same deck.

Quadrature bench at tt:

.. list-table::
   :header-rows: 1

   * - Sample
     - Gain (mV/deg)
     - Offset from drive means
     - Decision flip against the null
     - sensor_load_deg
   * - 1
     - 21.7
     - -0.32
     - -1.86
     - 0.21
   * - 2
     - 22.1
     - +0.28
     - none: the averages missed their settled values by 38 mV after three starts
     -
   * - 3
     - 21.5
     - +0.005
     - -1.10
     - 0.22
   * - 4
     - 22.6
     - -0.61
     - none: the averages missed their settled values by 46 mV after three starts
     -
   * - 5
     - 22.5
     - +0.07
     - -0.39
     - 0.06

The sensor drew 1.13 mW in the quadrature bench, and a sample took 210 to 460 s of CPU.

Why it misses
-------------

The input switches sit outside the chop, and a transmission gate has little overdrive at mid-rail. In a deck of
one gate driving a tap, the delay from input to tap at vdd/2 was 20, 16 and 15 ps for 0.84/1.26, 1.68/2.52 and
3.36/5.04 um gates, with 0.55 to 0.8, 0.28 to 0.42 and 0.17 to 0.26 ps of sigma over eight samples. The delay
barely falls with width because the junction capacitance grows with it. An nfet alone passes a falling edge in
8 ps with 0.02 ps of sigma, but does not lift the tap above 1.0 V within a quarter period, and a pfet restorer
fights the falling edge. If each offset is half the sum of the eight switch delays, taken with either sign, the
3.36/5.04 um switches alone leave 0.17 to 0.27 degree of sigma. Switches of 6.72/10.08 um gave 0.10 to 0.15 ps of
sigma over twelve samples, at twice the load on the clocks. A swap after the first tap stage is worse: an
inverter of 3/6 um outside the chop, driven and loaded like a tap, gave 0.36 to 0.38 ps of sigma.

The quarter-period windows barely form. Tap edges of 40 ps at tt and 60 ps at ss meet 62.5 ps windows, so the XOR
outputs swing between 0.7 and 1.6 V at tt, and the averages settle near 1.15 V at tt, 0.15 V at ss and 1.4 V at ff
in the block deck and near 0.5 V in the quadrature bench. The gain follows the edge rate (74 mV per degree in the
block deck against 22 in the quadrature bench). A static XOR of complementary taps and a pass-gate XOR, both tried
first, swung only 0.4 to 0.6 V for the same reason.

Mismatch of the chopped stages gives state offsets of 2 to 4 degrees, and the two states cancel only to 5 to
10 %, which leaves 0.3 degree of sigma at tt. The large difference between the states also breaks the quadrature
bench's decision runs, which start the averages at their settled mean. Two samples stopped there, and in the
other three the decisions flipped 0.5 to 1.5 degree below the zero of the drive means. In the quadrature bench the switches'
larger input load, with the pair converters' own mismatch, moved the spacing by 0.06 to 0.22 degree against the
0.1 degree of the sensor_load row.
