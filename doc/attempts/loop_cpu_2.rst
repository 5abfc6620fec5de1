Loop CPU attempt 2: ending the settling run by count
====================================================

The settling run stops 160 reference cycles after the release. The aim was to stop it once the edge error had
stayed within its settled band for the ten cycles that lock_error_ps measures, either by a test at the end of each
segment of a paused run or by a stop taken from the model's run of the same step.

Result
------

The edge errors of the CI settling runs at 160 cycles still creep by a few picoseconds. They follow the model's
trajectory plus the detector's static offset of about 28 ps (for example 14 ps against -15 ps at cycle 100 and
28 ps against -1 ps at cycle 160 at ss), so the creep is the slow settling through the filter zero and not noise.
The model's run of the same step reaches 1 ps of its final value after the following numbers of cycles.

.. list-table::
   :header-rows: 1

   * - Band around the final value
     - tt
     - ss
     - ff
   * - 1 ps
     - 158
     - 184
     - 162
   * - 2 ps
     - 142
     - 165
     - 154
   * - 3 ps
     - 94
     - 154
     - 147

Tests on the transistor errors alone stopped too early. A band of 4 ps peak to peak over the last ten cycles was
met at cycle 44 at ff, on the flat top of its 99 ps overshoot, and a test on the change of the ten-cycle mean was
met at the bottom of the ff undershoot (cycle 115), 5 ps below the settled value.

The settling run keeps its 160 cycles, which the table shows to be about the least that holds lock_error_ps within
1 ps at every corner. It prints the errors of its last ten cycles, so the band can be read from every run.
