Design review
=============

The plan was reviewed before design work by reviewers who received only the requirements and the plan. Each
finding below was shown with a concrete failing case, and the plan was fixed before any circuit was drawn. A
second reading of the plan added case 10. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 64-cycle band count (62.5 MHz a count) ended the search one or two bands off, and the preset tap at 1.71 V
       plus one band step and 0.35 V of drift left the 0.4 to 1.4 V control range.
     - high
     - Five 256-cycle search steps, then the nearest of three bands from 512-cycle counts. Drift budget
       0.25 V times Kvco. Window flags at 0.24 and 0.74 of vdd.
     - Not built yet: the logic bench band cases and the model ramps at ss and ff.
   * - 2
     - With the detector running during the search, about 50 uA of pump current against the ladder's 4 kOhm moved
       vctrl by 0.2 V, so counts were taken one or two bands away from the preset.
     - high
     - The preset also holds the detector in reset, and the divider with it.
     - ``pump`` bench figure ``preset_drift_mv`` (preset asserted, feedback 5 % off, 512 reference cycles),
       held to 5 mV by the row ``preset_hold``.
   * - 3
     - The sensor took three of its four inputs from the output nets, so I carried more load than Ib and lagged it
       by 6.5 to 8.8 ps, a 2.4 degree error that the trim cannot see.
     - high
     - Four equal tap inverters on i, ib, q and qb, with dummies where a tap is unused.
     - ``quadrature`` bench figure ``sensor_load_deg`` (sensor attached against detached), held to 0.1 degree
       by the row ``sensor_load``.
   * - 4
     - A chop state that alternates every trim step leaves a dead band as wide as the sensor offset, and the code
       can stop 15/14 without raising the failure flag.
     - high
     - Chopping in analog ahead of the averages at clk62/2, a large-area comparator preamp, a plain sign-sign
       trim, and failure when the code stands at a rail in 8 of 16 steps.
     - ``quadrature`` bench prints the sensor offset in degrees for every sample. The logic cases are not built
       yet.
   * - 5
     - Large-signal alpha pairs give 0.19 to 0.25 degree a code, so 15 codes cover less than the untrimmed error.
     - high
     - The DAC unit is sized from the simulated phase per code at the lowest-swing corner.
     - ``quadrature`` bench prints the phase per code and the phase at codes -15 and +15 for every sample.
   * - 6
     - The figure took the worst of the final code and both neighbours, one of which lies two codes from the
       null.
     - medium
     - ``spacing_deg`` is the worse of the two codes that the sign-sign loop alternates between, found from the
       comparator decisions.
     - ``quadrature`` bench figure definition.
   * - 7
     - A -100 dBc/Hz in-band floor integrated to 1.22 to 1.60 ps before divider and buffer noise.
     - high
     - In-band floor -106 dBc/Hz, Kvco at most 210 MHz/V, 0.8 ps left for dividers and buffers.
     - Not built yet: the ``model`` bench jitter by contributor.
   * - 8
     - Icp doubling over temperature and 0.3 pF of varactor on vctrl pushed the bandwidth to 8.3 MHz and the
       pole/zero ratio to 11.9.
     - high
     - Icp 200 uA, C2 counted with the vctrl node, positive-TC bias resistor section, Kvco 150 to 210 MHz/V.
     - ``pump`` bench figures ``icp_ua``, ``cnode_pf`` and ``pole_zero_ratio`` (row ``pole_zero``). Bandwidth
       and margin over bands and corners are not built yet (``model`` bench).
   * - 9
     - A quadrature run waiting for the 40 ns averages at every decision took 9 to 18 CPU-minutes, and CI
       would have taken 65 to 100 minutes.
     - medium
     - Coarse edge-timing sweep, then decisions only around the null with the averages preset.
     - Every command bench prints the CPU time of each ngspice run.
   * - 10
     - One comparator with a single preamp pair serves the sensor near vdd/2 and the window at 0.24 and 0.74 of
       vdd. At 1.71 V one of the two window thresholds leaves an NMOS or a PMOS pair cut off at the slow and
       cold corner, so a flag can stick or follow the latch offset. No row tested the flags.
     - high
     - Complementary NMOS and PMOS preamp pairs in ``comp``.
     - ``window`` bench: vctrl 20 mV on each side of each threshold at 1.71 and 1.89 V and at -40 and
       125 degrees C, held to no wrong decision by the row ``window_flags``.
