Pair skew attempt 4: a faster preamp, larger inverters and half-strength cross-coupling
=======================================================================================

The pair decks of ``benches/pair.py`` through ``signoff sim build/pair.toml pair --corner C -j 2`` (the
configuration that ``python3 benches/pair.py config`` writes). Each deck drives both pairs from the divider and
both ``vsum`` cells at code 0, the 4 GHz source through 100 ohm, with the divider feed and its dummy, a clkinv_8 and
30 fF on each clock and one parked ``xorpd`` as the sensor tap. Skew is that of the rising edges at vdd/2 over 8
cycles after 11 ns, positive when outb is late, and its sigma is over eight mismatch samples. Candidates were
first compared in hand-run copies of the same deck with the models and seeds that ``signoff sim`` writes, seeds 1
to 8 and both pairs (16 skews a corner).

Design
------

The preamp carries 600 uA into 1.4 kOhm loads (gain 1.7 at 2 GHz), and 11 x 11 um coupling capacitors hold the
gate swing at 0.72 of the preamp swing. The self-biased inverters have W and L doubled (8/0.3 and 20/0.7 um, low
threshold), the regular-threshold gain inverters twice the width at minimum length (8/20 um), and the output
cross-coupling is half the drivers (2.5/6 um). Each gain-inverter output carries a bank of 1 x 1 um MIM units
(binary weights 8, 4, 2, 1), each unit grounded through two minimum nfets in series, one driven by its bit and
one by tsign or its inverse.

Candidates
----------

.. list-table:: Hand-run decks, tt, skew sigma over 16 pairs
   :header-rows: 1

   * - Front end
     - Sigma
     - Power a pair
   * - the first converter (2.4 kOhm, 200 uA, first inverter sizes)
     - 1.33 ps
     - 2.96 mW
   * - low-threshold gain inverter, a copy of the self-biased one
     - 2.21 ps
     - 4.39 mW
   * - every inverter four times as wide at minimum length
     - 0.67 ps
     - 7.66 mW
   * - self-biased inverters four times as wide, 400 uA preamp
     - 0.80 ps
     - 7.04 mW
   * - design above
     - 0.74 ps
     - 4.08 mW

Result
------

.. list-table:: ``signoff sim`` runs of the design above
   :header-rows: 1

   * - Corner
     - Skew sigma, i and q
     - Trim step
     - Trim range
     - Power
   * - tt, 27 C
     - 0.89, 0.89 ps
     - 0.76 ps
     - 6.12 ps
     - 4.10 mW
   * - tt, -40 and 125 C
     -
     - 0.60, 0.58 ps
     - 4.57, 6.18 ps
     - 3.66, 4.76 mW
   * - ss, 125 C
     - 1.89, 1.57 ps
     - 1.46 ps
     - 17.5 ps
     - 3.72 mW
   * - ss, -40 C
     -
     - 0.95 ps
     - -4.14 ps, 51 steps the wrong way
     - 2.78 mW
   * - ff, -40 C
     - 0.73, 0.63 ps
     - 0.26 ps
     - 2.07 ps
     - 4.78 mW
   * - ff, 125 C
     -
     - 0.27 ps
     - 3.34 ps
     - 6.21 mW

The tt run held each code for 0.5 ns before its window and had the first single converter; the ss run lacked the
2 fF wire estimates on the bank risers. Neither change bears on the misses below. No output showed a period spread
at code 0 (0.00 to 0.01 ps), so the middle nodes did not relax.

Why it misses
-------------

At ss and -40 C the trims move the skew the wrong way. A bank slows both edges of its gain-inverter output, and
the cross-coupled inverters carry the late falling edge of out over to the rising edge of outb. Where the drive
edges are slow against the output edges, that transfer outweighs the delay of out's own rising edge. The banks
also hold 0.3 to 0.4 ps of memory there, because a unit left floating takes several cycles to settle its level.

The trim step ranges over a factor of 5.7 between ss at 125 C and ff at -40 C, for the same reason: the
cross-coupling removes more of a bank's delay where the output edges are fast. No unit size then gives a step of
at most 0.3 ps and a range of at least 4.5 ps at every corner, and the 1 x 1 um unit is the smallest MIM unit.

The raw skew meets 1 ps at tt and ff but not at ss, where the middle nodes swing less and the gain inverter's
mismatch reaches the edges through less gain. The self-biased inverters draw their standing current at the trip
point, which puts the pair at 4.78 mW at ff.

Banks that pass the drive node through their switches to a grounded unit were tried in hand-run decks at tt and at
ss and -40 C. With nfet switches the unit loads mainly the rising edge, and the trims moved the wrong way at tt
(+1.51 ps at code +15). With regular pfet switches the sign was right at tt (2.3 ps at code 15, no memory) but the
units barely switched at ss and -40 C (0.2 ps), and low-threshold pfets of 0.35 um were not monotonic at tt.
