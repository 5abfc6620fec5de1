Quadrature bench CPU attempt 2: three trims with the rotating detector
======================================================================

The bench was rebuilt for the pair trims and the rising-edge detector, against about 4 CPU-minutes a run under
full load (60 CPU-minutes for the 15 runs). It misses that by about three times. All figures are schematic, at
tt without mismatch, with the detector of commit 68d1bfd and the pair converter of commit 8044e22, timed with
four to five other simulations on the 8 cores.

Method
------

Each run has two simulator processes, one after the other. The first holds the deck without the sensor and reads
edge timing only: code 0 over 16 cycles (the untrimmed spacing, the skews before trim and the detached window of
the sensor load), the pair trims at -15 and +15, and the alpha code at -15 and +15 with the pair trims at their
nearest codes. The second holds the whole deck. One transient reads the drive means of each trim's sensor mode at
the two codes beside its edge-timing null, the first code in both chop states and the second in one (its other
state is taken to differ as at the first code), with 16-cycle spacing windows at the alpha codes. Fresh analyses
of the same simulator then take the comparator decisions, two a code, from the code nearest the drive means' zero
outward. Where the pair loops stand away from the codes the sweep used, a last transient measures the spacing at
the alpha codes with the pair trims at the worse of their loop codes.

Result
------

.. list-table::
   :header-rows: 1

   * - Part
     - CPU
   * - edge timing without the sensor (about 50 ns of transient)
     - 44 s
   * - sweep with the sensor (about 65 ns)
     - 360 s
   * - eleven decision runs of 4.8 ns, four of them second starts
     - 19 to 23 s each, 223 s in all
   * - spacing at the loop codes in a fresh transient (pair trims at -3)
     - 107 s
   * - the whole run
     - 695 s

Why it misses
-------------

The deck with the sensor runs at about 5.5 CPU-seconds a nanosecond against 0.85 without it, so the sensor costs
about six times the rest of the quadrature chain. Each chop toggle needs 3.5 ns before the drive means read
again, because the rotation is retimed on I and blanked, and every alpha code change needs 5 ns for the pair
converters to recover from the step. The pair loops stood at code -3 while the sweep used their edge-timing
nulls, which cost the last transient. Taking the pair decisions before the alpha windows, in a second transient
that starts at the pair loops' codes, would save most of that transient, but the sensor's own cost stays.
