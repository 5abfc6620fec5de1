Quadrature decisions attempt 2: targets from drive means read after a short chop state
=====================================================================================

Each decision run aims the averages at the code's settled values, the mean of the detector's drive means in
the two chop states. Code 0 and one more code are read in the sweep, and the targets at other codes lie on the
line through them. In this attempt the second code's first chop state was read 2.5 ns after the toggle that
ended the previous code's other state, as the other state is read 2.5 ns after its own toggle, and in one run
the second code's window was cut from 16 output cycles to 4. All figures below are schematic, with the first XOR detector and the
comparator that the sensor held before the present ones.

Result
------

After each chop toggle the drive is blanked, recovers over about 3 ns and then creeps for several nanoseconds,
and the creep depends on how long the state before the toggle lasted. At ff sample 1, code +2, the second state
read -128 mV after a first state of 4.5 ns and -23 mV after one of 10.5 ns. The first state read 2.5 ns after the
toggle back lay in the recovery (-31 mV where the flat part of that state read -39 mV).

.. list-table::
   :header-rows: 1

   * - Run
     - Detector gain from the two codes
     - Loop's pair
   * - ff sample 1, codes 0 and +2, first state of +2 read after the toggle back
     - 8.8 mV/deg
     - -3 and -2
   * - ff sample 1, codes 0 and -1, read the same way
     - 34.5 mV/deg
     - -1 and 0
   * - ff sample 3, codes 0 and -2
     - 27.7 mV/deg
     - 0 and +1
   * - ff sample 3, codes 0 and +1, first state of both read at the end of its window
     - 5.1 mV/deg
     - +1 and +2

At ff sample 3 the line through codes 0 and -2 put code +1 at -7.6 mV, while code +1's own window read +2.1 mV.
The comparator decided near +1 mV, so the pair moved by a code with the target.

Outcome
-------

The second code keeps its 16-cycle window, and at every code the first state is read at the end of that window
and the other state 2.5 ns after the toggle that ends it, so that all codes are read with one history. The other
state is still read while its drive creeps, which leaves the targets uncertain by several millivolts and the
pair by about a code where the detector changes by less than 5 mV a code. Reading the other state on its flat
part, or taking the drive over a whole 32 ns chop cycle as the loop sees it, would cost 25 to 70 CPU-seconds
more a run under CI load.
