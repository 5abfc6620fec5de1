Spacing attempt 6: three trims with the rising-edge sensor of attempt 6
=======================================================================

The pair converters' signed skew trims are run in the sensor's pair modes, and the alpha code after them, with
the rising-edge sensor of attempt 6 (commit 374a148) and the cells of main otherwise. The quadrature bench takes
each loop's codes from comparator decisions with the averages clamped at the settled values that the drive means
give, holds each pair trim at the worse of its loop's two codes, and measures the spacing at the two alpha codes
of the alpha loop. All figures are schematic, at tt, from ``signoff sim signoff/twiq.toml quadrature --corner tt
--samples 5 -j 2`` at commit ae9adc4. The ss and ff corners were not run.

Result
------

Offsets are the decision flip against the edge-timing null with the sensor attached, to half a code. Skews are
I/Ib and Q/Qb, at code 0 without the sensor and after the pair trims at the alpha loop's first code with it.

.. list-table::
   :header-rows: 1

   * - Sample
     - At code 0 (degree)
     - Skews at code 0 (degree)
     - Pair loop codes and offsets (degree)
     - Skews after the pair trims (degree)
     - Alpha loop codes and offset (degree)
     - After trim (degree)
     - Sensor load (degree)
   * - tt 1
     - 1.537
     - +0.147, -1.069
     - I 2 and 3, -0.517; Q -3 and -2, -0.112
     - -0.794, -0.282
     - -4 and -3, -0.169
     - 0.723
     - **0.112**
   * - tt 2
     - 1.274
     - -0.627, -0.655
     - I -2 and -1, -0.117; Q -1 and 0, -0.410
     - -0.334, -0.737
     - -1 and 0, -0.230
     - 0.840
     - 0.063
   * - tt 3
     - 0.623
     - +0.004, +0.145
     - I -2 and -1, +0.487; Q 1 and 2, -0.442
     - +0.796, -0.683
     - 0 and 1, +0.148
     - 1.097
     - **0.259**
   * - tt 4
     - 1.460
     - +0.739, -0.168
     - I 2 and 3, -0.266; Q 1 and 2, -0.502
     - -0.654, -0.906
     - 0 and 1, -0.218
     - 0.980
     - **0.201**
   * - tt 5
     - 1.576
     - -0.107, -0.997
     - I 0 and 1, -0.273; Q -4 and -3, +0.316
     - -0.578, +0.497
     - 2 and 3, +0.154
     - 0.827
     - **0.336**

The alpha offsets in the table are read against a null placed from the short drive-mean windows. The bench now
places it from the loop's own 16-cycle spacing windows (commit 25327a8), which gives -0.127, -0.086, +0.181, -0.041
and -0.122 degree for samples 1 to 5 from the same runs' intervals; sample 5 was run again at that commit with the
same figures otherwise.

Every sample meets 1.5 degrees after trim (0.723 to 1.097), and four of five miss the 0.8 degree stretch. The
sensor load misses 0.1 degree in four samples (0.063 to 0.336). The sensor draws 0.86 to 0.87 mW in every mode.
In sample 3 the trims leave the spacing larger than at code 0 (1.097 against 0.623), because the pair loops stand
0.49 and 0.44 degree from their nulls and move skews of +0.004 and +0.145 degree to +0.796 and -0.683.

Why it misses
-------------

The pair loops' offsets reach 0.52 degree (0.72 ps) against the 0.1 ps sigma of the sensor's pair modes, and a
pair trim step of 0.36 to 0.44 degree leaves half a step more, so the pair skews after trim stay at 0.28 to 0.91
degree. The sensor load is the change of the worst interval when the taps are attached, 0.11 to 0.34 degree in
four samples, so the taps of attempt 6 load the four clocks unequally; its cause within the sensor was not
looked for.
