Pair skew attempt 3: a plain latch, wider pulses and a clamped PI integrator
============================================================================

Schematic block decks as in attempt 1, run for 48 ns, with the skew read over the last 8 ns. Each 48 ns deck took 100 to
190 CPU-seconds.

Design
------

Each clock has a 6/12 um tap inverter, a second inverter, three 1/2 um inverters at L = 0.22 um and a NAND of
the second inverter's output and the third delay stage, which gives a 130 ps low pulse on every rising edge at tt.
The pulses set and reset a cross-coupled NAND latch (8 um devices). Two-stage buffers drive 10 kOhm res_high_po
averages onto 50 fF of MIM and the gates of a 16/2 um input pair, about 3 ns in all. A 5-transistor amplifier
with a 4/2 um low-threshold PMOS mirror drives 50 fF of MIM through 66 kOhm (a zero at the averages' pole). Two
diode-connected low-threshold devices clamp the integrator within about 0.4 V of the mirror node, which also sets
the other input of the degenerated steering pair (1/1 um, 27 kOhm in each source, 2 uA tail). The front end is the
present pair converter's, with low-threshold self-biased inverters and a gain inverter.

Result
------

With 80 ps pulses the latch output rose to a 1.2 V plateau and finished only when the other side had fallen, so
its edges were slow and mismatch-dependent: Q/Qb settled at +4.9 ps with the averages within 1.4 mV (seed 1). Pulses
of 130 to 190 ps removed the plateau and brought that case to -1.6 and -1.3 ps.

.. list-table:: Rising-edge skew in ps at tt after 40 ns, I/Ib and Q/Qb
   :header-rows: 1

   * - Seed
     - Small detector, regular front end, 5 uA steering
     - Final corrector
     - Same front end without corrector
   * - 1
     - +0.56, -0.31
     - +1.02, +1.42
     - -0.91, -1.66
   * - 2
     - +0.70, +0.17
     - +1.77, +0.10
     - -0.12, -2.03
   * - 3
     - +0.04, +0.50
     - +0.01, +0.61
     - +4.60, -1.55
   * - 4
     - +0.15, +0.71
     - -1.90, -0.32
     - -0.27, -1.72
   * - rms
     - 0.46
     - 1.13
     - 2.07

The columns hold different mismatch draws, because the device list changes the sequence of the kit's random
numbers. The small detector used 4/8 um taps, 4 um pulse gates and 6 um latch devices.

.. list-table::
   :header-rows: 1

   * - Check
     - Seen
   * - tt without mismatch
     - The operating point leaves the latch in one state and the averages 0.57 V apart, so the clamp holds the
       integrator at 0.4 V and the skew swings to -6.6 ps at 8 to 16 ns. It rings within 0.7 ps after 28 ns
       and reads -0.03 and +0.02 ps over 32 to 40 ns.
   * - tt, seed 4, I/Ib
     - Settled at -1.83 ps with the averages 0.9 mV apart, so about 1.7 ps is detector offset. The skew is -1.67
       to -1.87 ps at every threshold from 0.5 to 1.3 V, so the offset is not an edge-shape effect.
   * - ss at -40 C and 1.71 V
     - With regular-threshold self-biased inverters and 2 uA of steering, the full-scale start stopped both
       clocks and the loop locked up. With the present front end the clocks run, and the loop, slower at the
       cold corner, still reads +3.7 and -3.6 ps at 40 ns.
   * - power
     - The two pairs draw 6.4 to 6.5 mW more than without the corrector at tt (seeds 1 to 4), about 3.2 mW a
       pair, against the 2 mW that the whole pair may take.

Why it misses
-------------

The residual skew of the final corrector, 1.13 ps rms (0.81 degree) over eight tt pairs, is eleven times the
0.1 degree target and only halves the skew that the converter leaves. The detector offset comes from the edges
inside the pulse gates and the latch, each a few tens of ps long, whose delay mismatch enters the reading one for
one. The larger gates of the final version did not reduce it, although that comparison also changed the front end
and the steering range. Settling is a second limit: the
latch has no symmetric state at the operating point, so every run starts at full scale and needs about 30 ns,
while the quadrature bench reads its code-0 spacing from 7 to 16 ns and its decision spacing from 19 to 28 ns, so
it would read the pair while the corrector still swings by several ps. The corrector was therefore not adopted, and
the pair converter carries only the front-end change.
