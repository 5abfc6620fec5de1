Quadrature bench CPU attempt 1: one simulator session and a searched sweep
==========================================================================

The quadrature bench was rebuilt to cost about 5 CPU-minutes a run under full load, which is 150 CPU-seconds as
printed on this machine with the other work running. It misses that with the first XOR detector. All figures are
schematic and were taken at tt with the load average near 7.5 on 8 cores.

Method
------

Every run is one ngspice process in pipe mode, so the kit's models are read once (about 7 s of CPU) instead of
once for each of the seven runs the bench made before. One transient serves the sweep, paused between segments
so that later codes follow from earlier ones:

.. list-table::
   :header-rows: 1

   * - Segment
     - Window
     - Purpose
   * - code 0 from the operating point
     - 16 cycles after 4 ns
     - untrimmed spacing, I/Ib and Q/Qb skew, sensor power, drive means
   * - codes -15 and +15
     - 4 cycles after 1.5 ns
     - phase at the range ends and phase per code
   * - codes chosen from the drive means
     - 16 cycles after 2.1 ns
     - spacing and drive means, until two adjacent codes bracket the detector's zero
   * - taps detached at the last searched code
     - 16 cycles after 2 ns
     - sensor_load_deg
   * - 1 fF more on ib, first sample only
     - 4 cycles after 2 ns
     - skew the corrector leaves

Every spacing window lies in the chop state of the operating point, and each searched segment ends with a chop
toggle. The drive creeps for several ns after a toggle, so the drive mean of each state is read over 1 ns, 2.5 ns
after its own toggle. The comparator then decides in fresh runs of 4.5 ns, one decision in each chop state, with the averages started so
that they stand at the code's settled values (the mean of the two states' drive means) when the comparator is
clocked. A start that misses by more than a quarter of the change per code is repeated, and each run's start-up
response sets the next start. While the decisions do not bracket, the codes step outward one at a time, up to
eight, and a visited code that the sweep did not reach gets its spacing from one more run.

Result
------

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
   * - previous bench, samples 1 to 3
     - 536, 496 and 578 s
   * - this bench, first XOR detector, sample 1 with the previous pair converter
     - 352 s (sweep 301 s, decisions 19, 19 and 13 s)
   * - this bench, first XOR detector and present pair converter, samples 1 to 5
     - 279, 356, 320, 380 and 332 s (sweeps 240 to 291 s, decisions of 17 to 22 s, one spacing run of 39 s)
   * - the same at ss, samples 1 to 5
     - 494, 433, 331, 401 and 392 s (a sweep of 458 s where the drive means needed four searched codes)
   * - the same at ff, samples 1 to 5
     - 436, 332, 277, 348 and 294 s (sample 4 stopped when its decision starts did not converge)
   * - this bench with the window detector since withdrawn, sample 1
     - 298 s (sweep 146 s, seven decisions of 12 to 14 s, spacing runs of 30 and 32 s)

Tt sample 1 with the previous pair converter gave the same figures by both benches within 0.01 degree (untrimmed
1.980 against 1.978, spacing 1.980 against 1.975, sensor load 0.016 against 0.019). The previous bench reached
its spacing by falling back to the codes beside the edge-timing null; this one found the same two codes from the
decisions.

Why it misses
-------------

The sensor dominates the transient. Runs of the bench deck over 6 ns took 4.5 CPU-seconds a nanosecond with the
first XOR detector and 1.2 with the sensor removed, and reading the deck took 7.1 s against 4.7 s. The figures need
about 60 ns of transient: 16-cycle windows at code 0, at the two codes of the loop's pair and with the taps detached,
the range ends, and the settling between them. At 4.5 s a nanosecond that is near 270 s before any decision.

The window detector ran at about 2.4 s a nanosecond and gave sweeps of 146 to 148 s, but its averages sit near
0.5 V, where the comparator misread by about 25 mV, and the decisions stepped four codes outward. With a detector
of that size whose decisions bracket at once, a run is near 175 s under this load. Meeting 150 s needs a smaller
sensor and a comparator that reads its averages within a few mV.
