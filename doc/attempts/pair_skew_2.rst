Pair skew attempt 2: an AC-coupled latch, symmetric at the operating point
==========================================================================

Schematic block decks as in attempt 1, with the gain inverter of the present pair converter ahead of each driver.

Design
------

Each NAND of the latch takes the other's output through a 32 fF MIM capacitor and is biased at its own switching
point by 100 kOhm from its output, so the operating point has both latch outputs at the same voltage and the
averages start equal. Buffers drive 10 kOhm averages, and the integrator and steering pair are those of attempt 1
with a 20 kOhm degeneration resistor in each source and a 5 uA tail.

Result
------

.. list-table::
   :header-rows: 1

   * - Run
     - Seen
   * - tt, steering off
     - The averages start equal (1.40 V each) at the operating point. A 10 fF load on ib gives 4.4 ps of skew
       and moves the difference of the averages by 27 mV, 6.2 mV a ps against 7.2 in theory.
   * - tt, loop closed
     - With a regular-threshold PMOS mirror the amplifier's diode node sits at 0.32 to 0.41 V, so its input pair
       is in triode and the integrator runs to a rail. Inverting buffers put the averages near 0.72 V and the
       tail node at 0.11 V.
   * - tt, low-threshold 8/4 um mirror
     - The 0.5 pF of mirror gates makes a pole of several ns at the diode node, and the loop runs away: skew
       +10 to +18 ps with the integrator 0.75 to 0.88 V below the diode node, although the averages read the
       right sign.
   * - tt, seed 1, steering off
     - The Q/Qb reading wanders between -8 and -30 mV at a steady -2.3 ps of skew, which points to a
       capacitively held latch that does not flip cleanly on every 80 ps pulse.
   * - tt, loop closed, operating point
     - The pulse gates see out and outb near mid-rail at the operating point, so the latch inputs are not idle
       there and the averages still start 165 mV apart.

The coupled latch removes the operating-point state only where out and outb sit away from the pulse gates'
switching points, and its marginal flipping gives a reading that varies from cycle to cycle.
