Spacing attempt 2: one differential converter for each phase pair
=================================================================

Each phase pair has one ``cml2cmos_pair``: a CML preamp whose two outputs are AC-coupled into two self-biased
inverters and drivers, with cross-coupled inverters on ``out`` and ``outb`` that hold the two clocks
complementary. It has no skew corrector. The divider feed and its dummy keep their single-ended ``cml2cmos``.

Result
------

The figures below are schematic, from the code-sweep runs of the quadrature bench, at code 0, read with the bench's own
spacing and skew functions, with the sensor of four chopped taps and one AOI22 XOR attached except where the
previous XOR detector is named. Skew is positive when
Ib or Qb is late. Only the sweeps finished, because the decision runs of every sample reached the bench's 25 minute
limit, so no spacing after trim was measured. The averages started from the sweep's prediction moved 13 to
115 mV within a decision run, so most decisions were taken far from the settled average and had to be repeated.

.. list-table::
   :header-rows: 1

   * - Self-biased inverters (n/p, um)
     - Corner and sample
     - Untrimmed (degree)
     - I/Ib skew (degree)
     - Q/Qb skew (degree)
   * - 2/5
     - tt 1
     - 3.75
     - 0.69
     - 6.04
   * - 2/5
     - tt 2
     - 8.22
     - 6.89
     - 5.76
   * - 2/5
     - ff 1
     - 2.41
     - 1.20
     - 3.56
   * - 2/5
     - ss 2
     - 20.5
     - 20.9
     - 15.0
   * - 4/10
     - tt 1
     - 2.06
     - 0.10
     - 3.43
   * - 4/10
     - ss 2
     - 4.96
     - 3.09
     - 3.86
   * - 4/10
     - ff 1
     - 0.91
     - 0.76
     - 0.99
   * - 4/10, previous XOR detector
     - tt 1
     - 1.97
     - 0.13
     - 3.38
   * - 4/10, previous XOR detector
     - tt 2
     - 3.87
     - 2.39
     - 2.63

The trim can't move either skew, so every sample above except ff 1 with 4/10 um inverters misses the 1.5 degree
row whatever code the loop settles on. At ss the 2/5 um inverters left the outputs swinging only 0.12 to 1.51 V on the serializer load. Block decks
of the quadrature generator without the sensor, on one mismatch seed, show where the skew comes from:

.. list-table::
   :header-rows: 1

   * - Change from 2/5 um inverters and 5/12 um drivers
     - tt I/Ib, Q/Qb (degree)
     - ss I/Ib, Q/Qb (degree)
     - Power at tt (mW)
   * - none
     - 3.29, 1.50
     - 6.13, 2.06
     - 1.64
   * - input pair 20/0.5 um in place of 10/0.15 um
     - 3.63, 2.26
     -
     - 1.64
   * - inverters 4/10 um
     - 0.97, 0.96
     - 2.46, 1.46
     - 1.83
   * - inverters 4/10 um, drivers 10/24 um
     - 1.50, 0.91
     - 3.01, 1.24
     - 2.02
   * - inverters 8/20 um
     - 0.80, 0.71
     - 2.20, 1.15
     - 2.29

The input pair's offset is not the cause. The self-biased inverters set most of the skew, and widening them as far
as the 2 mW budget allows still leaves about 1 to 4 degrees, so the pair needs its skew corrector.
