Quadrature decisions attempt 3: sense read half a nanosecond after the clock's rising edge
=========================================================================================

Each decision run clocks the comparator on two rising edges of clk62, 1.2 ns apart, with the chop toggled on the
falling edge between them. The decisions were read from sense 0.5 ns after each rising edge, which suited a
comparator whose output latch follows the decision at once. All figures below are schematic, with the
comparator of commit 0072337 and the detector of commit 0f662a4.

Result
------

That comparator's sense changes only when clk62 falls again. At ss the first reading therefore returned the
level that sense had taken after the taps were attached, before any decision, and the second reading returned
the first decision.

.. list-table::
   :header-rows: 1

   * - Run (ss)
     - Seen
   * - sample 2, codes +3 to +7, averages -34 to -270 mV apart
     - first reading 1 and second 0 at every code, so the loop seemed to wander over codes +2 to +8 and the
       spacing read 5.62 degrees
   * - sample 4, codes -6 to -4
     - first reading 1 with the averages -58 mV apart, after a 0 at -23 mV
   * - sample 4, code -4, sense against time
     - sense high from 1.6 ns, unchanged by the rising edge at 3.0 ns, low from 3.6 ns when clk62 fell

Outcome
-------

Each run now ends with a falling edge after its second decision, and each decision is read just ahead of the
rising edge that would follow it, where the sense of either kind of output latch holds that decision. With
that reading ss sample 2 decided between codes +2 and +3 (averages +26.6 and -32.3 mV apart) and ss sample 4
between codes -6 and -5 (+16.2 and -21.0 mV). A run also stops when one decision of 1 lies more than twice the
tolerance below a decision of 0, since a comparator that follows its inputs cannot give both.
