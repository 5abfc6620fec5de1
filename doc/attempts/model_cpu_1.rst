Model CPU attempt 1: a coarser time step in the behavioural loop
================================================================

The behavioural loop's lock and ramp runs were bound to 50 points a reference cycle (160 ps), and the step never
left that bound: the 10 us start of a lock run took 62572 time points, exactly the stop time over the bound. The
runs cost about half of the model bench. The aim was a step set by the detector's edges and the ramp's slow drift,
either through a looser bound or through the truncation error with a bound of 1 ns.
The runs below are of the model bench's decks on the schematic cells, by hand and through ``signoff sim``.

Method
------

Each variant ran the tt lock deck of the model bench for 36 us with the parameters fitted at tt, and its lock
time, trim null, band and vctrl at lock were compared with the 50-point run. The edge error over the last 3 us
stayed within 0.7 ps in every variant. CPU times were read with the load average between 8 and 11 on 8 cores, so
they compare only roughly.

Result
------

.. list-table::
   :header-rows: 1

   * - Bound (points a cycle)
     - xtrtol
     - lock_us
     - Trim null
     - vctrl at lock
     - CPU
   * - 80 ps (100)
     - 7
     - 31.31
     - 25.39 us
     - 0.9552 V
     - 25.3 s
   * - 160 ps (50)
     - 7
     - 31.31
     - 25.39 us
     - 0.9552 V
     - 18.3 s
   * - 250 ps (32)
     - 7
     - 31.31
     - 25.39 us
     - 0.9552 V
     - 11.0 s
   * - 320 ps (25)
     - 7
     - 30.21
     - 19.89 us
     - 0.9554 V
     - 11.4 s
   * - 400 ps (20)
     - 7
     - 26.70
     - 15.98 us
     - 0.9563 V, code record spikes to 1e4
     - 13.1 s
   * - 1 ns (8)
     - 7
     - 17.68
     - 6.63 us
     - 0.9595 V
     - 13.0 s
   * - 1 ns (8)
     - 3
     - 25.66
     - 7.10 us
     - 0.9559 V, code record spikes to 1e3
     - 11.6 s
   * - 1 ns (8)
     - 2
     - 30.97
     - 7.36 us
     - 0.9553 V
     - 14.1 s
   * - 1 ns (8)
     - 1
     - 31.31
     - 7.80 us
     - 0.9552 V
     - 20.6 s

Below 32 points a cycle the lock moves by 0.3 to 14 microseconds and the trim null by more. The controller sees
the feedback clock through an adc_bridge, which reads it only at time points, so a coarser step most likely moves
feedback edges across the edges of its count windows. With a 1 ns bound the truncation error
holds the lock time only at xtrtol of 2 or less, and a whole -40 to 125 C ramp then took 132 s against 95 s at
the 160 ps bound. The 32-point bound gave the same ramp figures as the 160 ps bound (spacing 0.3047 degrees,
vctrl within 0.3 mV) in 62 s and 64 s, and it is kept for the lock and ramp runs. At that bound an xtrtol of 20
instead of 7 took a tenth fewer steps (167079 against 184707 in the 36 us lock run) with the same lock time, band
and vctrl at tt, -40 C and 125 C, and ramp figures within 0.3 mV of the 160 ps runs, so it is kept as well. The
phase-step run that the ``loop`` bench compares with transistors keeps 50 points and its own tolerances.
