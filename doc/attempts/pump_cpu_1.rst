Pump CPU attempt 1: the preset run's time step and solver
==========================================================

The preset run holds vctrl at the tap for 520 reference cycles with the detector in reset and fb 5 % fast. It
took 79 to 130 CPU-seconds a corner, the largest share of the pump bench. Its time step is bounded at 0.5 ns
because at ff a 2 ns bound overflowed the varactor model's cosh term. The aim was a coarser step or a cheaper
solver that leaves preset_drift_mv at its numerical floor (below 0.001 mV against the 5 mV row). All figures
are schematic and were taken with the load average near 8 on 8 cores, so CPU times carry about 15 % of spread.

Method
------

Each variant ran the preset deck of the bench's own run, cut to 72 reference cycles (576 ns), and ngspice's
``rusage`` counts were read. The point count shows whether the step bound or the step control sets the work,
and the Newton iteration count shows what each point costs.

Result
------

.. list-table::
   :header-rows: 1

   * - Variant (tt unless noted)
     - Points
     - Iterations
     - CPU
   * - 0.5 ns bound, as in the bench
     - 1160
     - 9727
     - 18.3 s
   * - KLU
     - 1160
     - 10451
     - 15.4 s
   * - 1 ns bound
     - 584
     - 6456
     - 11.5 s
   * - 1 ns bound, KLU
     - 584
     - 8082
     - 13.2 s
   * - 0.25 ns bound
     - 2312
     - 13107
     - 28.2 s
   * - Gear integration
     - 1741 (349 rejected)
     - 12250
     - 21.6 s
   * - reltol 3e-3
     - 1160
     - 9551
     - 14.3 s
   * - iteration limit itl4 of 4 or 6, KLU
     - 1160
     - 10451
     - 17.2 s
   * - clock sources held at 0 V
     - 1160
     - 2376
     - 6.2 s
   * - clock sines of 0.3 V peak, below the inverter threshold
     - 1160
     - 3674
     - 7.4 s
   * - reference clock only
     - 1160
     - 7624
     - 15.6 s
   * - detector replaced by resistors to its idle levels
     - 1160
     - 7473
     - 8.1 s
   * - two inverters in each clock instead of four
     - 1160
     - 8482
     - 15.3 s
   * - tank held at 0.1 V instead of shorted
     - 1160
     - 9727
     - 17.1 s
   * - divider removed
     - 1160
     - 11425
     - 17.6 s
   * - divider removed, KLU
     - failed at 10 ps
     -
     - out of range for cosh
   * - ff, 0.5 ns bound
     - 1165
     - 12742
     - 21.3 s
   * - ff, 0.5 ns bound, KLU
     - 1165
     - 12393
     - 18.5 s
   * - ff, 1 ns bound
     - 662 (24 rejected)
     - 11650
     - 20.8 s

The whole ff run at a 1 ns bound took 117.7 s (4939 points, 76754 iterations) against 87.6 s at 0.5 ns.

Every variant ran at the step bound, so the step control never sets the work. Quiet points converge in about two
iterations, and each clock edge through the four inverters and the held detector costs about 20 more, spread
over the points around it. The 520 cycles hold about 2100 edges, and that count, not the step, sets the cost. A
coarser step saves quiet points at tt but makes each edge harder at ff, and a finer one adds points without
making the edges cheaper. Removing the divider or reshaping the clocks would change the bench for a few per cent.

Adopted
-------

KLU is used in every pump deck. It cut the CPU of an iteration by about 15 %. With it the offset charges agree
with the sparse solver within 0.001 fC and preset_drift_mv within 0.1 %. The step bound stays at 0.5 ns.
