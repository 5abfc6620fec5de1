Spacing attempt 3: a chopped rising-edge skew corrector
=======================================================

A corrector was tried in schematic block decks of the quadrature generator with the serializer load, at tt,
without the sensor. It was not drawn and the quadrature bench never ran it.

Design
------

Transmission gates swap out and outb at the clock inputs of two TSPC flops on every clk62 edge. Flop A toggles on
its clock and flop B samples A half a period later, so the XOR of their outputs is high for a time set by the
spacing of the two rising edges, whichever flop is faster. Blanked transmission gates steer the XOR into RC
averages by chop state, and an OTA integrates the difference onto a 3 pF MIM capacitor. The integrator sets a
small differential pair that pulls current from the gate of one self-biased inverter or the other, which moves
the rising edge of that side.

Result
------

.. list-table::
   :header-rows: 1

   * - Run
     - Seen
   * - nominal, no blanking
     - Each swap leaves one spurious clock edge, and the XOR stays disturbed for about 2 ns after the toggle. The
       reading was about 7 ps off the skew measured at the outputs.
   * - nominal, 1.7 ns blanking
     - 10 mV of average difference a ps of skew, and a reading 0.41 ps above the output skew.
   * - seed 1, both pairs
     - Errors of 0.53 ps and -0.21 ps against the skew at the outputs (0.38 and 0.15 degree), with the nominal
       error included.
   * - seed 2, each state held apart
     - The loop ran away, and the I/Ib skew grew from 6 ps to 13 ps in 90 ns.

The XOR and XNOR average about 95 mV apart whatever the skew, and that difference is chopped into a square wave
at the integrator. Holding its ripple under 0.05 ps needs an integrator time constant of microseconds, far longer
than any quadrature run, so the corrector's settled voltage would have to be preset in every run. The error
left by the detector also exceeds the 0.1 degree the corrector is allowed.
