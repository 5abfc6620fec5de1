Comparator attempt 3: larger preamp, earlier latch
==================================================

The resized preamp with an 8/1 um second stage was committed with the earlier StrongARM latch and simulated in
schematic block decks at tt, ss and ff, in the window bench at ss and ff and in the quadrature bench at tt. Its
clocked offset sigma stayed just above 1 mV at two points, so the latch was enlarged after it.

Design
------

PMOS input pair 120/1 um, NMOS input pair 30/2 um, second-stage pair 8/1 um, with the earlier bias, loads, fold
mirrors and latches (StrongARM inputs 4/0.3 um, cross pair 1/0.15 um). The block decks are those of attempt 1.

Results
-------

Clocked threshold over ten mismatch samples (the same ten draws at every corner and in every attempt), sigma and
largest magnitude in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.9 V
     - 1.4 V
   * - tt
     - 1.04, 1.92
     - 0.72, 1.08
     - 0.92, 1.27
   * - ss
     - 0.97, 1.52
     - 0.65, 1.03
     - 1.05, 1.46
   * - ff
     - 0.95, 1.95
     - 0.77, 1.13
     - 0.88, 1.18

The preamp alone gave 0.84 mV of sigma or less at every corner and common mode over 20 other samples. Without
mismatch the threshold was within 0.03 mV of zero from 0.4 to 1.4 V at every corner. The window bench read no
wrong flag at ss and ff, and the quadrature bench at tt ran its two samples in 320 and 245 s of CPU.

Why it misses
-------------

Over the same ten draws at tt, the preamp's offset at its operating point differs from the clocked threshold by
0.27 mV rms at 1.4 V and 0.42 mV rms at 0.4 V, with single samples up to 0.84 mV apart. This is the latch's own
offset divided by the preamp gain, which is 25 to 45. Doubling the second-stage loads to 120 kohm cut it to 0.07
and 0.13 mV rms, but slowed the preamp by about 3 ns. StrongARM inputs of 8/0.5 um and a cross pair of 2/0.3 um
cut it to 0.07 and 0.11 mV rms without slowing the preamp, for 0.08 to 0.16 ns more decision time and 8 to 9 uW more
supply power (7.6 uW at ss), and were committed.
