Pair skew attempt 7: switched gate capacitors 0.64 to 0.7 um wide
==================================================================

The ss figures come from ``signoff sim build/pair.toml pair --corner ss --out build/pair_ss -j 1`` (the command
of ``make pair-decks``). The tt and ff sweeps are hand-run copies of the same sweep deck, each with the header that
``signoff sim`` writes for that corner and temperature and the netlists of the other cells, measured by the bench's
own functions. They ran at 1.8 V, which is the tt supply but not the ff one (1.89 V). The tt and ff mismatch
samples and the tt sweep at 125 C were not run. The cell went back to the MIM banks of attempt 5 afterwards.

Design
------

Attempt 6 with wider units. Each unit is the gate of an nfet at minimum length, 0.7 um wide in bits 0 and 1, 0.67
um in bit 2 and 0.64 um in bit 3, on the gain-inverter output, with its channel node pulled to vss when the unit is
selected and held at vdd otherwise. The widths even the steps across the bits, because in the hand-run decks at
equal size the units of bits 0 and 1 acted about 4 % less and those of bit 3 about 4 % more than those of bit 2.
Hand-run decks at 1.8 V with equal 0.65/0.15 um units gave a mean step of 0.30 ps at ss and 125 C and 0.27 ps at ss
and -40 C, and 0.43 ps across bit 3 at ss and 125 C.

Result
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew sigma, i and q
     - Trim step
     - Trim range
     - Wrong steps
     - tsign at zero
     - Power
   * - tt, 27 C (hand-run)
     -
     - 0.24 ps
     - 3.19 ps
     - 0
     - 0.06 ps
     - 3.84 mW
   * - tt, -40 C (hand-run)
     -
     - 0.20 ps
     - 2.72 ps
     - 0
     - 0.05 ps
     - 3.43 mW
   * - ss, 125 C
     - 2.19, 4.32 ps
     - 0.40 ps
     - 5.43 ps
     - 0
     - 0.09 ps
     - 3.46 mW
   * - ss, -40 C
     -
     - 0.23 ps
     - 1.11 ps
     - 1
     - 0.09 ps
     - 2.52 mW
   * - ff, -40 C (hand-run, 1.8 V)
     -
     - 0.14 ps
     - 1.91 ps
     - 0
     - 0.04 ps
     - 3.86 mW
   * - ff, 125 C (hand-run, 1.8 V)
     -
     - 0.20 ps
     - 2.63 ps
     - 0
     - 0.05 ps
     - 5.15 mW

At tt the steps run from 0.15 to 0.24 ps with no step across a bit standing out. At ss and 125 C they run from 0.27
to 0.40 ps (mean 0.37 ps), against a mean of 0.30 ps in the hand-run deck at 1.8 V. At ss and -40 C the skew moves
about 0.08 ps a code, and its one wrong-way step is 0.03 ps (q pair, codes -1 to 0). The input capacitance at ss
and -40 C is 14.83 fF, as in attempt 6. The i pair's raw skew sigma at ss (same draws as attempt 5) is 2.19 ps
against 2.33 ps.

Why it misses
-------------

The step meets 0.3 ps at tt and at ss and -40 C but is 0.40 ps at ss and 125 C, and the range misses 4.5 ps at tt
(3.19 ps, 2.72 ps at -40 C) and at ss and -40 C, where it is 1.1 ps, less than the raw skew sigma there. The unit's
effect falls by nearly four fifths from ss at 125 C to ss at -40 C, where the threshold of the units is highest
against a 1.71 V swing, so the step spreads by a factor of 4.6 over ss alone, against 1.2 for the MIM banks of
attempt 5. The hand-run decks at 1.8 V did not show this, so the widths were chosen on a wrong figure. The trim is
therefore not better than that of attempt 5 at every corner: its step is smaller everywhere, but its range is not
enough at tt and at ss and -40 C.

With a fixed 4-bit code a step of at most 0.3 ps and a range of at least 4.5 ps can both hold only where every step
is exactly 0.3 ps, so the two limits can't both be met with margin at any corner. A unit whose effect tracks the
edge rate of the drivers to within a few percent over corner and temperature would be needed, or a range limit
taken over more codes.
