Pair skew attempt 6: switched gate capacitors of minimum width
===============================================================

The pair decks as in attempt 4, through ``signoff sim build/pair.toml pair --corner C --out build/pair_C -j 1``
(the commands of ``make pair-decks``) at tt and ss. Both runs were stopped after their samples and the -40 C
sweeps, once the range at ss and -40 C was seen. Candidates were first compared in hand-run copies of the trim deck
with the header that ``signoff sim`` writes for the corner and the netlists of the other cells, but with a 1.8 V
supply at every corner, reading codes 0, 7, 8 and +-15 (or the whole sweep) in one transient, each held for 2 ns
before its window. The mean step below is the
skew at code -15 less that at code +15, over 30.

Design
------

The front end, the drivers and the cross-coupling are those of attempt 5. Each trim unit is the gate of a
0.42 um wide nfet on the gain-inverter output, with its drain and source joined to a channel node. A selected unit
has its channel node pulled to vss through two series nfets (the bit and the bank's sign). Every other unit has it
held at vdd, by a pfet on the bit while the bit is low and by two series pfets (the bank's sign and the bit's
inverse) while the other bank is selected. The channel forms only while the drive node is a threshold above the
channel node, so a selected unit loads the falling edge of the drive node, which makes the rising edge of its
output, more than its rising edge, and a held unit adds only its overlap capacitance. The units are 0.21 um long
in bits 0 and 1, 0.2 um in bit 2 and 0.19 um in bit 3.

Candidates
----------

.. list-table:: Hand-run trim decks, mean step
   :header-rows: 1

   * - Unit and channel-node drive
     - tt, 27 C
     - ss, 125 C
     - Seen
   * - 0.42/0.15 um, node floating when not selected
     - 0.06 to 0.07 ps
     - 0.08 to 0.09 ps
     - the same bank read 1.17 and 0.71 ps at full scale in the two pairs, with the codes in opposite order
   * - 1/0.3 um, held by a pfet on the bit and one on the sign
     - 0.65 ps
     - 0.90 ps
     - 0.76 ps at ss and -40 C, 0.39 ps at ff and -40 C; code 0 at +0.32 ps
   * - as above, series switches 0.8 um long
     - 0.46 ps
     - 0.59 ps
     - the step across bit 3 1.7 times the mean
   * - 0.42/0.3 um, pfets on the bit and on the sign
     - 0.31 ps
     -
     - tsign with a zero magnitude 0.17 ps from code 0
   * - 0.42/0.3 um, pfet on the bit only
     -
     -
     - code 0 and its tsign twin agree at tt, but the other bank's selected units float, and the range is 4.8 ps
       one way and 2.1 ps the other
   * - 0.42/0.2 um, bit 3 0.185 um, series pfets on the sign and the bit's inverse
     - 0.19 ps
     - 0.26 ps
     - tsign with a zero magnitude within 0.04 ps of code 0
   * - as above, bit 3 0.19 um
     -
     - 0.27 ps
     - whole sweep: steps 0.22 to 0.31 ps, the largest across bit 2; 0.11 ps at ff and -40 C

The pfet pair on the bit and the sign is a NAND, whose output is held by one pfet in one bank and by two in the
other at code 0. The weaker hold lets its channel nodes follow the drive node a little more, so the two banks load
their drive nodes differently with every unit off. The series pair is off in both banks while the bit is low.

Result
------

.. list-table:: ``signoff sim`` runs, and the hand-run decks where marked
   :header-rows: 1

   * - Corner
     - Skew sigma, i and q
     - Trim step
     - Trim range
     - Wrong steps
     - Power
   * - tt, 27 C
     - 1.13, 1.90 ps
     -
     -
     -
     -
   * - tt, -40 C
     -
     - 0.17 ps
     - 2.34 ps
     - 0
     - 3.40 mW
   * - ss, 125 C
     - 2.15, 4.21 ps
     - 0.31 ps (hand-run, 1.8 V)
     - 3.95 ps (hand-run, 1.8 V)
     - 0
     - 4.02 mW
   * - ss, -40 C
     -
     - 0.17 ps
     - 0.98 ps
     - 0
     - 2.51 mW
   * - ff, -40 C
     -
     -
     - 1.7 ps (hand-run at 1.8 V, codes 0 and +-15)
     -
     - 3.83 mW

tsign with a zero magnitude stayed within 0.05 ps of code 0. The tt and ss runs at 27 and 125 C were stopped, and
ff was not run through ``signoff sim``.

Why it misses
-------------

The step at ss and -40 C is a quarter of that at ss and 125 C, so the range there is under 1 ps. The likely cause
is that at ss and -40 C the threshold of the units nears the level at which the drivers switch, so a selected unit
stops loading its drive node for much of the edge that sets the output's timing. The hand-run decks supplied
1.8 V at every corner instead of the corner's own supply (1.71 V at ss), and in them the 1 um wide units kept 84 %
of their ss, 125 C step at ss and -40 C. Wider units did not hold the step at 1.71 V (attempt 7).

The raw skew of the q pair is not comparable with attempt 5, because the mismatch values are drawn in netlist
order and the i pair's new devices come before it. The i pair keeps its draws. Its 16 skews at tt and ss moved by
-0.32 to +0.36 ps against attempt 5 and are about 6 % smaller in magnitude on average, so the banks add little
mismatch of their own.
