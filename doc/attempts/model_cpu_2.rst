Model CPU attempt 2: shorter quadrature runs
============================================

The quadrature fit takes the corrector's phase per code and its error at code 0 from one 20 ns run at codes 0,
+8 and -8 (8 ns for the first code, 6 ns for each later one, six 2 GHz cycles read at the end of each), and the
temperature coefficient from a second 8 ns run at code 0. The two cost 59 s at tt, about a sixth of the model
bench. The aims were shorter segments or fewer averaged cycles, and one run for both temperatures.
The runs below are of the model bench's decks on the schematic cells, by hand and through ``signoff sim``.

Method
------

The records of the tt run were read again with the window moved earlier by 0.5 to 2 ns, as a shorter segment
would place it, and with four cycles instead of six.

Result
------

.. list-table::
   :header-rows: 1

   * - Cycles
     - Window end moved
     - Error at code 0 (deg)
     - Phase per code (deg)
   * - 6
     - 0
     - -0.078
     - -0.3646
   * - 6
     - 0.5 ns
     - -0.113
     - -0.3666
   * - 6
     - 1 ns
     - -0.165
     - -0.3701
   * - 4
     - 0
     - -0.049
     - -0.3631
   * - 4
     - 0.5 ns
     - -0.070
     - -0.3640

The chain has not settled at the end of its first segment: the error at code 0 still moves by about 0.07
degrees a nanosecond, and four cycles instead of six move it by 0.03 degrees. Every shortening moves the fitted
trim by more than the spread of the present runs, so the runs keep their length.

A second temperature can't share the transient, because ngspice sets one temperature for a whole analysis.
Run as a second analysis in the same session it saves only the deck's reading and operating point, about 0.5 s
(the two runs fit 0.5 s plus 2.1 s a nanosecond), so the temperature run stays a run of its own.
