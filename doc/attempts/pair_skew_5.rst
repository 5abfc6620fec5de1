Pair skew attempt 5: cross-coupling at a third of the drivers and a 500 uA preamp
==================================================================================

The pair decks as in attempt 4, through ``make pair-decks`` (``signoff sim build/pair.toml pair --corner C -j 2``
for tt, ss and ff). This is the present ``cml2cmos_pair``.

Design
------

Attempt 4 with two changes. The output cross-coupling is a third of the drivers (1.7/4 um), so that a bank's delay
on its own output outweighs what the cross-coupling carries over to the other, and the preamp carries 500 uA
(gain 1.3 at 2 GHz) to bring the power at ff under 4.5 mW. The single converter's input pair was matched again to
the pair's input load.

Result
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew sigma, i and q
     - Trim step
     - Trim range
     - Steps the wrong way
     - Power
   * - tt, 27 C
     - 1.20, 0.95 ps
     - 1.01 ps
     - 8.81 ps
     - 0
     - 3.80 mW
   * - tt, -40 C
     -
     - 0.95 ps
     - 7.79 ps
     - 0
     - 3.40 mW
   * - tt, 125 C
     -
     - 0.73 ps
     - 8.15 ps
     - 0
     - 4.44 mW
   * - ss, 125 C
     - 2.33, 1.89 ps
     - 2.10 ps
     - 23.9 ps
     - 0
     - 3.44 mW
   * - ss, -40 C
     -
     - 1.76 ps
     - 7.96 ps
     - 5
     - 2.51 mW
   * - ff, -40 C
     - 0.88, 0.64 ps
     - 0.41 ps
     - 3.53 ps
     - 0
     - 4.46 mW
   * - ff, 125 C
     -
     - 0.35 ps
     - 4.38 ps
     - 0
     - 5.80 mW

Typical steps are 0.55 to 0.6 ps at tt, 1.4 to 1.9 ps at ss and 0.2 to 0.3 ps at ff; the largest step in each sweep is at the most
significant bit. tsign with a zero magnitude stays within 0.1 ps of code 0 at every corner and temperature. At ss
and -40 C the skew saturates near +-9.5 ps from code +-11 on, where the five wrong-way steps lie. No output showed
a period spread at code 0.

Why it misses
-------------

Weaker cross-coupling restores the sign of the trims at ss and -40 C, but it removes less of the mismatch between
the two sides, and with less preamp current the raw skew rises from 0.89 to 1.20 ps at tt and from 1.89 to
2.33 ps at ss (i pair, different mismatch draws). The trim step grows with it, since the banks' delay now reaches
the outputs more fully. The mean step still differs by a factor of about seven between ss at 125 C (1.6 ps) and
ff at -40 C (0.24 ps), so a step of at most 0.3 ps at ss would leave about 0.7 ps of range at ff, and the 1 x 1 um
unit is already the smallest MIM unit. The power at ff meets 4.5 mW at the corner's -40 C but reaches 5.80 mW at
125 C, and 4.44 mW at tt and 125 C.
