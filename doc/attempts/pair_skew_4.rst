Pair skew attempt 4: a linear preamp, larger inverters and a switched-capacitor trim
=====================================================================================

Schematic block decks written by ``benches/pair.py``: the divider and both ``vsum`` cells at code 0 from the 4 GHz
source through 100 ohm, both pairs on supplies of their own, the divider feed and its dummy, a clkinv_8 and 30 fF
on each clock and one parked ``xorpd`` as the sensor tap. The candidates were run by hand with the models, corner
and seed that ``signoff sim`` writes for the bench (its header and start-up file), seeds 1 to 8, which gives 16
pair skews a corner. Skew is that of the rising edges at vdd/2 over the 8 cycles after 11 ns, positive when outb is
late. The device list changes the kit's sequence of random numbers, so each candidate draws its own mismatch.

Design
------

The preamp carries 600 uA into 1.4 kOhm loads (gain 1.7 at 2 GHz), and 11 x 11 um coupling capacitors hold the
gate swing at 0.72 of the preamp swing. The self-biased inverters have W and L doubled (8/0.3 and 20/0.7 um, low
threshold), the regular-threshold gain inverters twice the width at minimum length (8/20 um), and the output
cross-coupling is half the drivers (2.5/6 um). Each gain-inverter output carries a bank of 1 x 1 um MIM units
(binary weights 8, 4, 2, 1), each unit grounded through two minimum nfets in series, one driven by its bit and
one by tsign or its inverse.

Result
------

.. list-table:: Rising-edge skew sigma over 16 pairs, nominal supply and corner temperature
   :header-rows: 1

   * - Candidate
     - tt
     - ss
     - Power a pair, tt
   * - present cell (2.4 kOhm, 200 uA, first inverter sizes)
     - 1.33 ps
     - not run
     - 2.96 mW
   * - low-threshold gain inverter, a copy of the self-biased one
     - 2.21 ps
     - not run
     - 4.39 mW
   * - every inverter four times as wide at minimum length
     - 0.67 ps
     - not run
     - 7.66 mW
   * - self-biased inverters four times as wide, 400 uA preamp
     - 0.80 ps
     - not run
     - 7.04 mW
   * - adopted (design above)
     - 0.74 ps
     - 1.63 ps
     - 4.08 mW

The ff batch of the adopted design was stopped after two seeds and gave no figure.

.. list-table:: Trim of the adopted design without mismatch, skew change from code 0 to +15 and to -15
   :header-rows: 1

   * - Corner
     - 1 x 1 um units
     - 0.8 x 0.8 um units
     - 1 x 1 um units, cross-coupling a fifth of the drivers
   * - tt, 27 C
     - -6.29, +6.53 ps
     - -3.93, +3.93 ps
     - not run
   * - ss, 125 C
     - -17.5, +16.5 ps
     - -11.3, +10.5 ps
     - -22.3, +21.0 ps
   * - ff, -40 C
     - -2.04, +2.07 ps
     - -1.14, +1.17 ps
     - -4.91, +4.98 ps

The steps follow the binary weights (code 1: -0.45 ps, code 8: -3.50 ps at tt) and tsign with a zero magnitude
moves the skew by 0.01 ps.

Why it misses
-------------

The raw skew meets 1 ps at tt only. At ss the middle nodes swing less, so the gain inverter's trip mismatch
reaches the edges through less gain, and the sigma is 1.63 ps. The wider inverters that gave 0.67 ps at tt draw
their standing current at the trip point and take 7.7 mW a pair against 4.5 mW.

The trim step ranges over a factor of 8.5 between ss and ff. The output cross-coupling pulls the edges of out and
outb together, and does so hardest at ff, where it also removes most of the delay that a bank adds; with a fifth of
the drivers the factor is 4.5. No unit size gives a step of at most 0.3 ps and a range of at least 4.5 ps at every
corner while the factor exceeds one: the 1 x 1 um unit, the smallest MIM unit, gives 0.42 ps a step at tt, 1.1 ps
at ss and a range of 2.0 ps at ff.
