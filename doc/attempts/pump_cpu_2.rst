Pump CPU attempt 2: a coarser step in the offset runs
======================================================

The offset runs hold vctrl at the lock voltage with an ideal source and read the pump's charge a cycle from its
current. They bound the time step at 10 ps and took 46 to 61 CPU-seconds a corner. About 97 % of their points
fall between the 200 ps pulses. The aim was a larger bound with the step control placing the points at
the edges. The secant search stops at 0.1 fC a cycle, so a variant must read the charge well inside that. All
figures are schematic, from the tt gain deck of the bench's own run (three runs of six cycles at fb delays of
-0.5, 0 and +0.5 ns).

Result
------

.. list-table::
   :header-rows: 1

   * - Variant
     - Points a run
     - CPU
     - Charge a cycle against the 10 ps run
   * - 10 ps bound, as in the bench
     - 5314
     - 31.6 to 38.0 s
     -
   * - 10 ps bound, KLU
     - 5314
     - 36.3 s
     - within 0.001 fC
   * - 20 ps bound, KLU
     - 2671
     - 19.4 s
     - up to 0.12 fC off, 0.08 fC at zero delay
   * - 40 ps bound
     - 1343
     - 9.7 s
     - up to 2.2 fC off, scattered from cycle to cycle
   * - 40 ps bound, trtol 1
     - 1500 to 1580
     - 15.0 s
     - up to 0.44 fC off

The step control does not hold the pulse charge to 0.1 fC at any bound above 10 ps. Each 0.1 fC moves the static
offset by about 0.5 ps.

Adopted
-------

The 10 ps bound stays. The runs were shortened instead: the charge is read over the last cycle alone, the gain
runs take five cycles after the release and the search runs three. The last cycle of a five-cycle gain run reads
within 0.03 fC of the mean of cycles five and six at tt and ff, and within 0.1 fC at ss, where the gain runs
settle slowest. That moves icp_ua by at most 0.1 %.
