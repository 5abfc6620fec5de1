Quadrature decisions attempt 1: decisions 3 ns after an operating-point start
===========================================================================

The quadrature bench takes the comparator's decisions at a code in short fresh runs. Each run starts from the
operating point with the RC averages set by ``.ic``, and the start is chosen so that the averages stand at the
code's settled values (the mean of the two chop states' drive means) when the comparator is clocked at 3.0 and
4.2 ns. A start that misses by more than a quarter of the detector's change per code is repeated from where the
failed run left the averages. All figures below are schematic, with the first XOR detector and the
comparator that the sensor held before the present ones.

Method
------

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - operating point, averages at their start values, clocks static
     - 0
   * - start-up of the divider and detector
     - 0 to 2.7 ns
   * - decision in the chop state of the operating point
     - 3.0 ns
   * - chop toggle
     - 3.6 ns
   * - decision in the other chop state
     - 4.2 ns

Result
------

At ff, samples 1, 3 and 4 of the CI run of commit 34f5fb0 stopped after three starts that missed by 1.92, 2.28
and 20 mV. The averages ripple at 4 GHz by about 6 mV peak to peak in their difference at ff, where the
averages' time constant is 33 to 34 ns, and each was read 15 ps ahead of the clock edge. The two edges are 4.8
ripple periods apart, so the two readings fell at different phases. In the last start of ff sample 1 at code -1
they read +6.97 and +3.13 mV, while their means over the output cycle before each edge read +5.90 and +5.47 mV.
With the averages read as those means, every start of ff sample 1 landed within its tolerance.

The decisions then followed the start and not the settled averages. From the operating point's static clocks the
detector drives the averages about 20 mV apart within the first nanosecond (-22 mV at ff sample 1), so each start
sat about 20 mV from the value that it had to reach. The comparator's preamplifier settles with a time constant
of about 6 ns at ff, so at 3 ns it still carried about 0.6 of the start.

.. list-table::
   :header-rows: 1

   * - Run (ff, sample 1, code -1)
     - Seen
   * - averages started at +25.9 mV, held near +6.5 mV from 1 ns
     - first preamplifier stage 218 mV apart at the start, 149 mV at 3 ns and 61 mV at 10 ns
   * - averages started at +13.9 mV, held near -5 mV from 3 ns, decisions every 1.2 ns
     - sense 1 at 3.0, 4.2, 5.4 and 6.6 ns, sense 0 from 7.8 ns on
   * - the bench over codes -2 to +2
     - the decisions flipped where the start crossed about +5 mV, with the averages at -12 to -16 mV, so the
       loop's pair came out at codes 0 to 2, two to three codes above the drive means' zero

The comparator thresholds of 9 to 31 mV that earlier CI runs showed are likely to come mostly from this memory
rather than from the comparator's offset.

Why not adopted
---------------

Decisions late enough for the memory to fade, 8 to 12 ns into each run at ff, would cost about 40 CPU-seconds
more for each decided code under CI load. The bench instead keeps the taps parked at vss for the first 1.25 ns of
every run. With four equal inputs the detector drives no difference, so the averages held their start within
0.1 mV until the taps were attached, and attaching them moved the difference by about 4 mV (ff sample 1, code -1).
With that start the settled differences on either side of each flip were:

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - Below the flip (mV)
     - Above the flip (mV)
     - Loop's pair
     - Drive means' zero
   * - ff 1
     - -6.0
     - +7.6
     - -1, 0
     - -0.44
   * - ff 3
     - +0.0
     - +2.1
     - +1, +2
     - +2.01
   * - ff 4
     - -8.4
     - +15.8 (split at +3.7)
     - -2 to 0
     - -0.70
   * - ss 2
     - -9.4
     - +4.0
     - -4, -3
     - -3.70
   * - ss 4
     - -12.8
     - +4.5
     - +1, +2
     - +1.26
   * - ss 5
     - -11.6
     - -1.1
     - 0, +1
     - -0.10

Every pair lies within a code of the drive means' zero.
