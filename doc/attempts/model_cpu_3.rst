Model CPU attempt 3: fewer cycles between charge kicks
======================================================

The impulse sensitivity comes from 20 charge kicks in one transient, each followed by cycles for the tank to
settle and cycles for straight-line fits of the zero crossings on either side of the next kick. Twenty is the
least count that the jitter method allows, so the kick run can only be shortened between kicks. With three
settling and four fitted cycles the run took 43 s at tt in the CI run.
The runs below are of the model bench's decks on the schematic cells, by hand and through ``signoff sim``.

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

The table is at tt. With two fitted cycles the mean sensitivity grows by 2.5 times and the oscillator contributor
by 4 %, because the line through the crossings before a kick still carries the previous kick's settling. Two
settling and three fitted cycles cut the run by a quarter and are kept. At ss they move the mean sensitivity from
2.3e10 to 1.44e10 rad/C and the oscillator contributor from 0.1000 to 0.0957 ps, and jitter_ps by 0.16 %. Four
settling and six fitted cycles at ss give 3.49e10 rad/C and 0.1077 ps, so the slow settling after a kick spreads
the oscillator contributor by about 10 % whatever the spacing, more than the change.
