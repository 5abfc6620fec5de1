Spacing attempt 6: three trims with the rising-edge sensor of attempt 6
=======================================================================

The pair converters' signed skew trims are run in the sensor's pair modes, and the alpha code after them, with
the rising-edge sensor of attempt 6 (commit aacf094, select-line capacitors restored) and the cells of main
otherwise. The quadrature bench takes each loop's codes from comparator decisions with the averages clamped at
the settled values that the drive means give, holds each pair trim at the worse of its loop's two codes, and
measures the spacing at the two alpha codes of the alpha loop. All figures are schematic, at tt, from ``signoff
sim signoff/twiq.toml quadrature --corner tt --samples 5 -j 2`` at commit c718306. The ss and ff corners were not
run.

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
     - I 3 and 4, -0.878; Q -3 and -2, -0.103
     - -1.240, -0.282
     - -6 and -5, -0.221
     - 1.186
     - **0.430**
   * - tt 2
     - 1.274
     - -0.627, -0.655
     - I -3 and -2, +0.374; Q -3 and -2, +0.429
     - +0.587, +0.716
     - 0 and 1, +0.295
     - 1.179
     - 0.082
   * - tt 3
     - 0.623
     - +0.004, +0.145
     - I 1 and 2, -0.740; Q 1 and 2, -0.405
     - -0.923, -0.700
     - 1 and 2, -0.189
     - 1.280
     - **0.260**
   * - tt 4
     - 1.460
     - +0.739, -0.168
     - I 2 and 3, -0.305; Q -1 and 0, +0.407
     - -0.615, +0.588
     - -4 and -3, +0.481
     - 1.276
     - 0.057
   * - tt 5
     - 1.576
     - -0.107, -0.997
     - I -1 and 0, +0.194; Q -3 and -2, -0.092
     - +0.283, -0.209
     - -2 and -1, +0.276
     - 0.727
     - **0.142**

Every sample meets 1.5 degrees after trim (0.727 to 1.280), and four of five miss the 0.8 degree stretch. The
sensor load misses 0.1 degree in three samples (0.057 to 0.430). The sensor draws 0.86 to 0.89 mW in every mode.
In sample 3 the trims leave the spacing larger than at code 0 (1.280 against 0.623), because the pair loops stand
0.74 and 0.41 degree from their nulls and move skews of +0.004 and +0.145 degree to -0.923 and -0.700.

The same bench with the sensor before the select-line capacitors were restored (commit 374a148, bench at commit
ae9adc4) gave 0.723 to 1.097 degree after trim and a sensor load of 0.063 to 0.336 degree over the same five
samples, with pair offsets up to 0.52 degree.

Why it misses
-------------

The pair loops' offsets reach 0.88 degree (1.22 ps) against the 0.1 ps sigma of the sensor's pair modes, and a
pair trim step of 0.36 to 0.44 degree leaves half a step more, so the pair skews after trim reach 1.24 degree.
The sensor load is the change of the worst interval when the taps are attached, up to 0.43 degree, so the taps
of attempt 6 load the four clocks unequally; its cause within the sensor was not looked for.
