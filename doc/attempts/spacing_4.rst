Spacing attempt 4: pair skew trims and the rotating rising-edge detector
=======================================================================

Each pair converter has a signed 4-bit skew trim (commit 8044e22), the detector compares rising edges only and
chops by rotating the clocks' assignment with the demodulation ahead of the averages (commit 68d1bfd), and the
corrector's DAC units and idle sources copy the tail device. The quadrature bench runs the two pair trims in
their sensor modes and then the alpha code, and measures the spacing at the alpha codes that the loop alternates
between, with each pair trim at the worse of its own two codes.

Result
------

All figures are schematic, from the quadrature bench (``signoff sim signoff/twiq.toml quadrature``) at tt. Only
the runs below were made, so the spacing rows were not measured over the fifteen samples. Offsets are the
decision flip against the edge-timing null, to half a code.

.. list-table::
   :header-rows: 1

   * - Run
     - Detector, bench
     - Untrimmed (degree)
     - Pair loop codes and offsets
     - Alpha loop codes and offset
     - Spacing after trim (degree)
   * - tt, no mismatch
     - 68d1bfd, commit e71f306
     - 0.016
     - I at -3 and -2, +0.79 degree (1.09 ps); Q at -3 and -2, +0.74 degree (1.03 ps)
     - 0 and +1, -0.21 degree
     - 1.314 (0.926 at code 0)
   * - tt, sample 1
     - 68d1bfd, commit e71f306
     - 1.559
     - I and Q run to -15 (offsets +4.3 and +3.1 degree)
     - -4 and -3, +0.56 degree
     - 4.505
   * - tt, sample 1
     - 68d1bfd, commit 1174a52
     - 1.559
     - I at -8 and -7, +2.51 degree (3.48 ps); Q at -10 and -9, +1.79 degree (2.49 ps)
     - -5 to -2 (split decisions at -4 and -3), +0.56 degree
     - 4.698 (3.695 at code -2), sensor load 0.024
   * - tt, sample 2
     - 68d1bfd, commit 1174a52
     - edge timing only
     - the I pair decisions stepped down from code -6 to -15 and back; at -11 the averages missed their start by
       6 mV after three starts, and the run stopped
     -
     -

In the nominal run the pair loops stand two and a half codes from their edge-timing nulls, so each pair keeps
about 0.8 degree of skew, and with the alpha code at +1 the spacing reads 1.314 degree against 0.016 degree at
code 0. At tt, sample 2, the I pair's drive means cross zero near code -6 against an edge-timing null at -2.4,
and the comparator decided 0 with the averages 5.6 mV apart (code -10) and 1 with them 8.5 mV apart (code -12).
The pair modes' detector gain is about 6 mV a degree of skew (4 mV/ps), so a few mV of detector or comparator
offset moves the pair loops by several codes. In sample 1 the I pair's drive means at codes 0 and +1 read 1.2 mV
the wrong way round, and the loop was driven to the range end from extrapolated drive means. The bench now stops
such a run with a message and reads the pair modes' drive means three codes apart.

With the bench of commit 1174a52, tt sample 1 read its pair drive means three codes apart and its decisions
with the averages started at each chop state's value. The drive difference between the chop states was -157 mV
(I pair), -97 mV (Q pair) and -247 mV (quadrature mode), so the averages ripple at the chop rate, and in
quadrature mode the two states' decisions split at codes -4 and -3 (averages +8.6 and -2.1 mV, +4.1 and -6.6 mV
apart at the decisions), which leaves the alpha loop wandering over four codes. The pair loops stood 8.6 and 6.9
codes from their edge-timing nulls, outside the 0.3 degree of the plan's pair residual, and the Qb to I interval
read 85.3 degrees. That run took 1304 CPU-seconds (edge timing 59, sweep 337, 26 decision runs, and 219 for the
spacing at the loops' codes).
