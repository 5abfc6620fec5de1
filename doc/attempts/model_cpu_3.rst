Model CPU attempt 3: fewer cycles between charge kicks
======================================================

The impulse sensitivity comes from 20 charge kicks in one transient, each followed by cycles for the tank to
settle and cycles for straight-line fits of the zero crossings on either side of the next kick. Twenty is the
least count that the jitter method allows, so the kick run can only be shortened between kicks. With three
settling and four fitted cycles the run took 43 s at tt in the CI run.

Result
------

.. list-table::
   :header-rows: 1

   * - Settling and fitted cycles
     - Sensitivity rms (rad/C)
     - dc (rad/C)
     - Oscillator contributor
     - jitter_ps
   * - 3 and 4
     - 8.066e11
     - 3.55e9
     - 0.0766 ps
     - 0.29145
   * - 2 and 3
     - 8.024e11
     - 4.96e9
     - 0.0761 ps
     - 0.29133
   * - 2 and 2
     - 8.012e11
     - 8.89e9
     - 0.0798 ps
     - 0.29231

With two fitted cycles the mean sensitivity grows by 2.5 times and the oscillator contributor by 4 %, because
the line through the crossings before a kick still carries the previous kick's settling. Two settling and three
fitted cycles hold every contributor within 0.6 % and cut the run by a quarter, and are kept.
