Loop CPU attempt 3: the transistor runs
=======================================

The preset run (16 ns) and the transistor run (about 94 ns) of the whole IP took 116 s and 659 s at tt on a loaded
machine, 59 % of the loop bench. Both hold the step to 5 ps, 50 steps an oscillator cycle, and both ran at that
bound throughout (3234 and 19125 points).

Result
------

.. list-table::
   :header-rows: 1

   * - Change
     - Outcome
   * - sensor replaced by a stub, preset run
     - 60.8 s against 91.4 s with the sensor, the same 3234 points, so the sensor costs a third of each whole-IP
       point and a sensor-free IP would still need about 520 s for the two runs
   * - 10 ps bound, preset run
     - the varactor's behavioural capacitance (cosh) overflowed in the first steps after the tank kick, and the
       run stopped after 37 points
   * - frequency read over 6 to 11 ns instead of 6 to 16 ns
     - 0.9, 0.7 and 1.7 MHz lower at tt, ss and ff, because the tank is still drifting up as its bias settles, which
       moves the start by 4 to 9 mV and the edge at the tenth cycle by about 20 to 35 ps
   * - probe buffers left out of the transistor run, which reads the buffer delay from the preset run
     - adopted, about 4 % fewer devices

The ten reference cycles and the 5 ps bound set the transistor run, and the preset run's window sets the
transistor start, so neither was shortened. At this machine's load the two runs alone exceed 8 CPU-minutes a
corner.

Loop bench as it stands
-----------------------

CPU seconds of each run of the loop bench with the first XOR detector, read while the machine carried other
simulations (load about 10 on 8 cores). The fits are those of the model bench's loop stage. The ff run carried the
pair converter with its gain inverter, and the tt and ss runs the one before it.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - oscillator, filter, pump, detector and quadrature fits
     - 121.6
     - 114.2
     - 113.6
   * - filter capacitance, controller release, settling preset
     - 8.9
     - 7.7
     - 9.0
   * - settling run
     - 403.8
     - 358.5
     - 368.4
   * - transistor preset run
     - 131.5
     - 130.2
     - 141.5
   * - transistor run
     - 641.3
     - 596.5
     - 673.0
   * - model step runs
     - 3.0
     - 3.4
     - 2.9
   * - total
     - 1310 (21.8 min)
     - 1210 (20.2 min)
     - 1308 (21.8 min)

A later tt run with the gain-inverter pair converter, on a less busy machine, took 1180 s (19.7 min): 103.5 s of
fits, 345.2 s settling, 119.2 s transistor preset and 601.7 s transistor run.
