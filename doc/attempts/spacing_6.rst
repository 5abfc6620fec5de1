Spacing attempt 6: three trims with the rising-edge sensor of attempt 6
=======================================================================

The pair converters' signed skew trims are run in the sensor's pair modes, and the alpha code after them, with
the rising-edge sensor of attempt 6 (commit aacf094, select-line capacitors restored) and the cells of main
otherwise. The quadrature bench takes each loop's codes from comparator decisions with the averages clamped at
the settled values that the drive means give, holds each pair trim at the worse of its loop's two codes, and
measures the spacing at the two alpha codes of the alpha loop. All figures are schematic, at tt, from ``signoff
sim signoff/twiq.toml quadrature --corner tt --samples 5 -j 2`` at commit c718306. The ss and ff corners are in
the section Ss and ff.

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

Ss and ff
---------

The same design was run at ss and ff with the bench of commit b24040f (ff, ``--corner ff --samples 5 -j 2``) and
commit 46e6aba (ss, ``--corner ss --samples 5 -j 1``), schematic. The bench change between them only adds a
line to the log. Tt sample 1 at commit b24040f repeated the figures of the table above exactly.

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
   * - ff 1
     - 1.104
     - +0.042, -0.585
     - I 3 and 4, -0.330; Q -10 and -9, +0.907
     - -0.389, +0.970
     - 5 and 6, -0.445
     - 1.370
     - **0.656**
   * - ff 2
     - 0.751
     - -0.272, -0.572
     - I 3 and 4, -0.945; Q 7 and 8, -1.884
     - -1.036, -1.944
     - 5 and 6, -0.318
     - **1.971**
     - 0.014
   * - ff 3
     - 0.498
     - +0.344, +0.647
     - I 1 and 2, -0.003; Q 1 and 2, +0.474
     - +0.170, +0.538
     - -2 and -1, +0.458
     - 0.967
     - 0.018
   * - ff 4
     - 1.051
     - +0.373, +0.052
     - I 5 and 6, -0.440; Q 2 and 3, -0.201
     - -0.472, -0.259
     - -5 and -4, +1.058
     - **1.615**
     - **0.323**
   * - ff 5
     - 1.164
     - +0.220, -0.758
     - I 1 and 2, +0.040; Q at its range end -15, +1.531
     - -0.067, +1.556
     - 13 and 14, -0.557
     - **1.594**
     - **0.525**
   * - ss 1
     - 1.443
     - -0.116, -1.340
     - I 1 and 2, -0.947; Q -1 and 0, -0.695
     - -1.822, -1.411
     - -7 and -6, -0.256
     - **2.118**
     - 0.084
   * - ss 2
     - 2.212
     - -1.009, -1.014
     - I -2 and -1, +0.310; Q -1 and 0, -0.519
     - +1.247, -1.246
     - -6, -5 and -4, +0.416
     - **2.060**
     - 0.020
   * - ss 3
     - 1.803
     - +0.606, +0.174
     - I 0 and 1, -0.042; Q 0 and 1, -0.292
     - +0.672, -0.837
     - 7 and 8, -0.570
     - **1.519**
     - 0.027
   * - ss 5
     - 3.181
     - -1.262, -1.744
     - I -2 and -1, +0.004; Q -3 and -2, +0.498
     - +0.394, +1.050
     - -2 and -1, +0.365
     - 1.310
     - **0.427**

Six of the nine samples miss 1.5 degrees after trim (0.967 to 2.118), and four miss the 0.1 degree sensor load
(0.014 to 0.656). Ss sample 4 gave no figure. Its Q pair mode read drive means of -0.04 and -0.81 mV in one chop
state at Q codes -2 and +1, where the Q/Qb skew was +2.85 and -2.07 degrees (0.16 mV a degree against 2.9 to 4.1 at
the other ss samples). The drive difference in that state stayed within 1 mV of zero at both codes, while in the
other ss samples it moved 9 to 18 mV between the two codes. The Q loop went to code +15 and left a trimmable error
of +25 degrees. The alpha drive means there did not rise with the error, and the bench failed the run.

In CI
-----

The CI run of commit bd85860 (``.ci/run`` in a fresh clone, schematic) ran the same design with the bench's
decision runs trying Newton alone before parking the taps, and spacing windows of 8 output cycles.

.. list-table::
   :header-rows: 1

   * - Sample
     - At code 0 (degree)
     - Skews at code 0 (degree)
     - Loop codes, I pair, Q pair, alpha
     - Skews after the pair trims (degree)
     - After trim (degree)
     - Sensor load (degree)
   * - tt 1
     - 1.549
     - +0.135, -1.080
     - 3/4, -3/-2, -6/-5
     - -1.249, -0.291
     - 1.183
     - **0.409**
   * - tt 2
     - 1.258
     - -0.628, -0.655
     - -3/-2, -3/-2, 0/1
     - +0.588, +0.720
     - 1.165
     - 0.095
   * - tt 3
     - 0.611
     - +0.004, +0.146
     - 1/2, 1/2, 1/2
     - -0.921, -0.697
     - 1.280
     - **0.275**
   * - tt 4
     - 1.444
     - +0.737, -0.174
     - 2/3, -1/0, -4/-3
     - -0.614, +0.584
     - 1.257
     - 0.078
   * - tt 5
     - 1.593
     - -0.111, -0.994
     - -1/0, -3/-2, -2/-1
     - +0.282, -0.204
     - 0.708
     - **0.162**
   * - ss 1
     - 1.458
     - -0.117, -1.342
     - 1/2, -1/0, -7/-6
     - -1.820, -1.416
     - **2.118**
     - 0.074
   * - ss 2
     - 2.209
     - -1.031, -1.015
     - -2/-1, -1/0, -6 to -4
     - +1.208, -1.245
     - **2.030**
     - 0.051
   * - ss 3
     - 1.793
     - +0.611, +0.169
     - 0/1, 0/1, 7/8
     - +0.681, -0.845
     - **1.540**
     - 0.045
   * - ss 4
     - no value
     -
     -
     -
     - **no value**
     -
   * - ss 5
     - 3.194
     - -1.263, -1.730
     - -2/-1, -3/-2, -2/-1
     - +0.392, +1.063
     - 1.295
     - **0.415**
   * - ff 1
     - 1.149
     - +0.112, -0.593
     - 3/4, -11/-10, 6/7
     - -0.318, +1.108
     - 1.413
     - **0.728**
   * - ff 2
     - 0.738
     - -0.273, -0.559
     - 3/4, 7/8, 5/6
     - -1.036, -1.927
     - **1.987**
     - 0.014
   * - ff 3
     - 0.489
     - +0.384, +0.594
     - 1/2, 1/2, -2/-1
     - +0.209, +0.485
     - 0.957
     - 0.037
   * - ff 4
     - 1.040
     - +0.371, +0.043
     - 5/6, 2/3, -5/-4
     - -0.472, -0.267
     - **1.614**
     - **0.324**
   * - ff 5
     - 1.175
     - +0.278, -0.698
     - 1/2, -15 (end), 14/15
     - +0.146, +1.634
     - 1.465
     - **0.398**

Five samples miss 1.5 degrees after trim and seven are larger than at code 0. Ss sample 4 failed as before.
The sensor drew 0.59 to 1.03 mW in quadrature mode.

Why it misses
-------------

The pair loops' offsets reach 0.88 degree (1.22 ps) against the 0.1 ps sigma of the sensor's pair modes, and a
pair trim step of 0.36 to 0.44 degree leaves half a step more, so the pair skews after trim reach 1.24 degree.
The sensor load is the change of the worst interval when the taps are attached, up to 0.43 degree, so the taps
of attempt 6 load the four clocks unequally; its cause within the sensor was not looked for.

At ff the pair trim step is only 0.16 to 0.17 degree, and the Q pair mode's detector gain falls to 0.54 to 1.17
mV a degree in four of five samples (5.27 at tt sample 1), so the Q loop stands up to 1.88 degrees from its null
and once at its range end.
