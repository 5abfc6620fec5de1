Comparator attempt 1: a 16/2 second stage
=========================================

The first resized preamp was simulated in schematic block decks at tt, ss and ff. It met the offset goal but
made the preamp too slow, so it was not committed.

Design
------

The cell was the earlier comparator with three changes: a PMOS input pair of 120/1 um (was 60/0.5), an NMOS pair
of 30/2 um (was 40/2) and a second-stage pair of 16/2 um (was 4/1). Currents, loads, the StrongARM latch and the
SR latch were unchanged.

The block decks drive inp and inn through the sensor's own averages (res_high_po 0.35/42 um and a 20/20 um
cap_mim_m3_1 on each input) from DC sources, with clk at 62.5 MHz through 100 ohm with 30 ps edges and 5 fF on
out. The threshold is found by bisection on the drive difference, each step a six-cycle run read on its last
three decisions. The preamp offset is the input difference that balances the second-stage outputs at the
operating point.

Results
-------

Offset sigma in mV, preamp at the operating point, 20 mismatch samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.5 V
     - 0.7 V
     - 0.9 V
     - 1.1 V
     - 1.3 V
     - 1.4 V
   * - tt
     - 0.79
     - 0.65
     - 0.50
     - 0.56
     - 0.64
     - 0.64
     - 0.64
   * - ss
     - 0.69
     - 0.57
     - 0.51
     - 0.52
     - 0.62
     - 0.65
     - 0.65
   * - ff
     - 0.80
     - 0.74
     - 0.49
     - 0.60
     - 0.64
     - 0.64
     - 0.64

Clocked threshold sigma at tt over ten samples was 0.98, 0.70 and 0.90 mV at 0.4, 0.9 and 1.4 V common mode.
The input capacitance of one input, with both at the same common mode, rose from 351 to 410 fF to 480 to 584 fF
at tt.

Why it misses
-------------

The 32 um2 second-stage gates load the 80 kohm first-stage outputs. After a 2 mV step at the input, the
second-stage difference reached half its final value after 26.8 ns at 0.5 V and 14.7 ns at 1.38 V common mode
at tt, against 13.5 and 6.3 ns for the earlier cell. With the input changing sign every clock period (plus and
minus 0.5 mV, ff), 8 of 10 decisions at 1.3 V still followed the previous input, against none for the earlier
cell. An 8/1 pair leaves the preamp 1.0 to 4.2 ns slower than the earlier cell and raises the worst offset sigma
to 0.84 mV.
