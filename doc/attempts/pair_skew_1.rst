Pair skew attempt 1: a set-reset latch driving the averages directly
=====================================================================

The corrector was tried as hand-written netlists of ``cml2cmos_pair`` in schematic block decks: the divider, both
``vsum`` cells at code 0, both pairs, the divider feed and its dummy, with a clkinv_8, 30 fF and a 3/6 um tap
inverter on each clock, driven by the quadrature bench's 4 GHz source through 100 ohm. It was not drawn and the
quadrature bench never ran it. Skew is that of the rising edges at vdd/2, positive when outb is late, averaged over
at least 16 cycles.

Design
------

A rising edge of out sets a NAND latch and the next rising edge of outb resets it, each through a pulse from a
NAND of the clock and its delayed inverse. The latch is high for the delay from out to outb and low for the rest
of the period, so the difference of its two averages is twice the skew with no gate delay in it. The latch outputs
drive two 3 kOhm res_high_po averages with 100 fF of MIM. A 5-transistor amplifier with a 10/2 um input pair
integrates the difference of the averages on 800 fF, and a differential pair with a 12.5 uA tail steers current
out of the input node of one self-biased inverter or the other. Current taken from that node moves the
inverter's switching point and with it both edges of its clock, 4.3 ps a uA at tt (1 and 3 uA gave -4.2 and
-13.0 ps), settled within 7 ns.

Result
------

.. list-table::
   :header-rows: 1

   * - Run
     - Seen
   * - tt, seed 1, two-inverter front end
     - The operating point leaves the latch in one state, so the averages start 1.8 V apart and the integrator at
       a rail. The full 12.5 uA tail then holds out below vdd/2: I stops toggling, the latch is never reset, and
       Q/Qb skew stays at 93 ps.
   * - tt, gain inverter added, 20/4 um input pair, degenerated 5 uA steering
     - The latch outputs can't drive the 4 kOhm averages. Without mismatch and with the steering off, the latch
       rises to 1.2 V for 40 ps after a set pulse and falls back. With seed 1 and the loop closed the averages
       stay at 1.67 and 0.20 V, and the skew is -17.1 ps (I/Ib) and -15.7 ps (Q/Qb) with the steering pair at
       full scale.

The attempt shows two hazards that hold for any version. A latch has no symmetric state at the operating point,
so every run starts with the corrector at full scale, and a steering range that can stop the clocks locks the
loop up, because the detector then sees no edges.
