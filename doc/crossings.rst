Crossings of the ranges
=======================

The sign-off corners pair slow transistors with heat, the low supply and high resistors and capacitors (ss), and
fast transistors with cold, the high supply and low resistors and capacitors (ff). The crossings pair them the
other way, within the specification's ranges of -40 to 125 °C and 1.8 V ±5 %. Each block's shortest bench is run
once at every crossing by ``make crossings``, outside CI. The target runs ``signoff sim`` on
``benches/crossings/twiq_crossings.toml``, which holds the benches and cells of the sign-off configuration, the
specification's limits for the binding rows and the project's own rows, at the corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 °C
     - typical
   * - ``ff_hot_low``
     - ff
     - 1.71 V
     - 125 °C
     - typical
   * - ``ss_rc_low``
     - ss
     - 1.8 V
     - 27 °C
     - low
   * - ``ff_rc_high``
     - ff
     - 1.8 V
     - 27 °C
     - high

Results
-------

Every figure is from a schematic simulation, one run of the named bench at each corner, without mismatch. The
oscillator, pump and window runs are of the cells as they stand with this document.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 10

   * - Row
     - Limit
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_rc_low``
     - ``ff_rc_high``
     - Bench
   * - VCO lowest frequency, all bands, 0.4 to 1.4 V (GHz)
     - ≤ 3.92
     - 3.708
     - 3.543
     - 3.850
     - 3.380
     - ``vco``
   * - VCO highest frequency (GHz)
     - ≥ 4.08
     - 4.626
     - 4.416
     - 4.688
     - 4.316
     - ``vco``
   * - least overlap of adjacent bands (%)
     - ≥ 50
     - 87.2
     - 89.9
     - 88.9
     - 87.4
     - ``vco``
   * - reference spur at the VCO output (dBc)
     - ≤ -40
     - -66.1
     - -75.0
     - -65.5
     - -80.5
     - ``pump``
   * - vctrl drift with preset asserted, fb 5 % off (mV, own row)
     - ≤ 5
     - 1.4e-4
     - 2.6e-5
     - 5.7e-5
     - 9.1e-5
     - ``pump``
   * - loop-filter pole over zero, vctrl node counted (own row)
     - ≥ 15
     - 26.8
     - 22.5
     - 25.2
     - 23.6
     - ``pump``
   * - wrong window-flag decisions (own row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``window``

The pump bench also reports the loop at the band and control voltage where the oscillator runs at 4.0 GHz. The
pump current follows the bias resistor, so it is highest with low resistors and lowest with high ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock band
     - vctrl (V)
     - Kvco (MHz/V)
     - Icp (uA)
     - Closed-loop -3 dB (MHz)
     - Phase margin (°)
   * - ``ss_cold``
     - 11
     - 0.889
     - 174
     - 156
     - 1.89
     - 57.8
   * - ``ff_hot_low``
     - 20
     - 0.857
     - 217
     - 191
     - 3.03
     - 62.4
   * - ``ss_rc_low``
     - 4
     - 0.946
     - 167
     - 238
     - 2.45
     - 56.9
   * - ``ff_rc_high``
     - 25
     - 0.839
     - 213
     - 153
     - 2.51
     - 63.4

Margins
-------

The oscillator, pump, filter and window comparators meet every row at every crossing. The narrowest margin is
the VCO's lowest frequency at ``ss_rc_low`` (3.850 GHz against 3.92 GHz), because low capacitors raise every band,
and 4.0 GHz then falls in band 4 of 32.
The smallest tank swing is at ``ff_rc_high`` (0.545 V differential peak, against 0.932 V at tt and 27 °C).

Quadrature generator
--------------------

The quadrature bench ran at each crossing, without mismatch, on commit f6cc293, which has one pair converter for
each phase pair and the chopped single-AOI sensor detector. The plain XOR detector has since replaced that
detector, so the sensor figures below do not describe the current one. It stopped working at ``ss_cold`` and gave no
spacing figure at the other crossings.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Corner
     - Result
   * - ``ss_cold``
     - On commit f6cc293 the pair converters did not toggle: i stayed between 0.00 and 0.34 V and ib between
       1.01 and 1.68 V, so the bench found no whole I cycle. The converter now has low-threshold self-biased
       inverters and a gain inverter ahead of each driver (commit 6ee4064). One run of the nominal sample there,
       with the quadrature bench as it stood after that commit, gave a spacing of 1.465° after trim, 0.061° at code 0, I/Ib
       and Q/Qb skew of +0.027° and +0.038°, a sensor load of 0.004° and a sensor offset of -1.22°
       (356 CPU-seconds).
   * - ``ff_hot_low``
     - Stopped at the bench's 25-minute limit (1396 CPU-seconds) during the trim search, after decisions at
       codes -1, 0, -2, +1, +2, +3, -1 and 0. The code sweep gives -0.38° a code and a trimmable error of
       -0.03° at code 0. The detector reads 129 mV/° with an offset of +0.41°.
   * - ``ss_rc_low``
     - Stopped at the bench's 25-minute limit (1412 CPU-seconds) during the trim search, which stepped from
       code -1 down to -7 without a change of decision. The code sweep gives -0.33° a code and -0.01° at
       code 0, but the detector reads only 13.1 mV/°, against 129 mV/° at ``ff_hot_low``, with an offset of
       -0.92°.
   * - ``ff_rc_high``
     - Not run. The run was stopped during its code sweep to keep to two runs at a time.

The spacing rows (at most 1.5° after trim, and at most 0.1° of sensor load) are therefore open at the crossings.

Open items
----------

The following are open at the crossings:

* the quadrature bench gives no spacing figure within its 25 minutes at ``ff_hot_low`` and ``ss_rc_low``, and
  the sensor's gain at ``ss_rc_low`` is a tenth of that at ``ff_hot_low``;
* the quadrature bench has not been run at ``ff_rc_high``;
* the loop bench's short form (``python3 benches/loop.py settle``, the settling run alone) is in the crossings
  configuration but has not been run there through it. Run at ``ss_cold`` from a copy of the configuration, it
  stops in the model's quadrature fit, because the first divide-by-16 flop's delay (205.6 ps) is not below 0.8
  of half its 2 GHz input period.

CPU time
--------

The CPU time of each bench is summed from the times it prints for its ngspice runs, with two runs at a time on the
machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - ``vco`` (s)
     - 253
     - 242
     - 257
     - 258
   * - ``pump`` (s)
     - 446
     - 437
     - 431
     - 443
   * - ``window`` (s)
     - 10
     - 9
     - 10
     - 12
   * - ``quadrature`` (s)
     - 270 (failed)
     - 1396 (limit)
     - 1412 (limit)
     - not run
