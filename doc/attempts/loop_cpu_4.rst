Loop CPU attempt 4: ending the settling run by a count inside an error band
===========================================================================

The settling run stops 160 reference cycles after the release, which costs about 1.2 CPU-seconds a cycle at tt
(39656 of its 45213 points fall after the release). The aim was to stop it once the edge error had stayed inside
a band for a count of reference cycles, and to read lock_error_ps over the ten cycles before that stop.

Method
------

Each rule was applied to the edge errors of whole 160-cycle settling runs of the ``loop`` bench (schematic cells,
the 8-cycle preset hold), and lock_error_ps was read at the cycle where the rule would have stopped. Two kinds of
band were tried: the spread of the last 10 or 20 errors, and the 50 ps lock row itself.

Result
------

.. list-table::
   :header-rows: 1

   * - Rule
     - tt
     - ss
     - ff
   * - 160 cycles (lock_error_ps)
     - 29.6
     - 27.5
     - 28.8
   * - within 1 ps of that from cycle
     - 141
     - 145
     - 153
   * - 4 ps peak to peak over 10 cycles
     - cycle 96, 30.3
     - cycle 132, 24.7
     - cycle 42, 111.2
   * - 3 ps peak to peak over 10 cycles
     - cycle 100, 31.0
     - cycle 150, 26.8
     - cycle 107, 21.9
   * - 4 ps peak to peak over 20 cycles
     - cycle 110, 31.7
     - cycle 158, 27.4
     - cycle 115, 22.1
   * - 60 cycles inside 50 ps
     - cycle 106, 31.6
     - cycle 112, 18.4
     - cycle 131, 23.9
   * - 80 cycles inside 50 ps
     - cycle 126, 31.6
     - cycle 132, 24.7
     - cycle 151, 27.7

The edge error at tt peaks near 30 ps by cycle 100 and then creeps down to 28 ps. At ss it is still rising through
12.6 ps at cycle 100 and 23.5 ps at cycle 140, and at ff it falls from the overshoot to 20 ps at cycle 100 and rises
again to 29 ps. lock_error_ps comes within 1 ps of its 160-cycle value only after 141 to 153 cycles, which would
save at most 19 cycles (about 23 CPU-seconds a corner). No rule held the figure within 1 ps at all three corners.
The closest, 80 cycles inside 50 ps, read 2.0 ps high at tt and 2.8 ps low at ss, and the 4 ps band over 10 cycles
stopped on the flat top of the ff overshoot at cycle 42 with 111 ps. At ``ff_hot_low`` (1.71 V, 125 °C, the short
form of the bench) the rules stopped between cycles 107 and 147 with 20.6 to 25.9 ps against 20.3 ps at 160 cycles.

The settling run keeps its 160 cycles.
