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

Every figure is from a schematic simulation, one run of the named bench at each corner, without mismatch, with
``signoff sim`` on the crossings configuration. The cells are those of commit 61208de (the chopped nfet-multiplexer
detector, the resized comparator and the loop filter with C2 at 0.22 pF and R1 at 46.4 um). The pump bench ran on
commit be57220, the quadrature bench on commit 5c30a10 and the loop bench's short form on commit 0c63e72; the
oscillator and window runs are of the same oscillator, references and comparator cells.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_rc_low``
     - ``ff_rc_high``
     - Bench
   * - VCO lowest frequency, all bands, 0.4 to 1.4 V (GHz)
     - ≤ 3.92
     - 3.707
     - 3.542
     - 3.850
     - 3.387
     - ``vco``
   * - VCO highest frequency (GHz)
     - ≥ 4.08
     - 4.624
     - 4.414
     - 4.687
     - 4.313
     - ``vco``
   * - least overlap of adjacent bands (%)
     - ≥ 50
     - 87.1
     - 89.9
     - 88.8
     - 87.4
     - ``vco``
   * - reference spur at the VCO output (dBc)
     - ≤ -40
     - -61.8
     - -74.0
     - -62.8
     - -73.4
     - ``pump``
   * - vctrl drift with preset asserted, fb 5 % off (mV, own row)
     - ≤ 5
     - 1.3e-4
     - 2.5e-5
     - 5.2e-5
     - 8.2e-5
     - ``pump``
   * - loop-filter pole over zero, vctrl node counted (own row)
     - ≥ 15
     - 36.9
     - 29.1
     - 33.7
     - 30.9
     - ``pump``
   * - wrong window-flag decisions (own row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``window``
   * - edge error over the last ten cycles of the settling run (ps)
     - ≤ 50
     - 40.2
     - 21.8
     - 31.7
     - 18.3
     - ``loop settle``
   * - spacing error after trim (°)
     - ≤ 1.5
     - 0.386
     - 0.425
     - 0.353
     - 0.445
     - ``quadrature``
   * - spacing error at code 0 (°)
     - none
     - 0.061
     - 0.416
     - 0.032
     - 0.143
     - ``quadrature``
   * - spacing change with the sensor attached (°, own row)
     - ≤ 0.1
     - 0.037
     - **0.351**
     - 0.016
     - 0.017
     - ``quadrature``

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
     - 0.905
     - 178
     - 156
     - 2.13
     - 64.2
   * - ``ff_hot_low``
     - 20
     - 0.871
     - 237
     - 191
     - 3.91
     - 65.3
   * - ``ss_rc_low``
     - 4
     - 0.945
     - 158
     - 238
     - 2.60
     - 62.3
   * - ``ff_rc_high``
     - 25
     - 0.858
     - 240
     - 153
     - 3.36
     - 66.4

Margins
-------

The oscillator, pump, filter, window comparators, settling loop and trimmed spacing meet every row at every
crossing. The narrowest margin is the VCO's lowest frequency at ``ss_rc_low`` (3.850 GHz against 3.92 GHz),
because low capacitors raise every band, and 4.0 GHz then falls in band 4 of 32. The smallest tank swing is at
``ff_rc_high`` (0.545 V differential peak, against 0.932 V at tt and 27 °C).

At ``ff_hot_low`` the pair converters leave 1.9° of I to Ib skew without mismatch when the sensor is detached
and 0.5° with it attached, so attaching the sensor moves the spacing by 0.35° against the 0.1° of the
``sensor_load`` row. The converters' skew at this corner (fast devices, 125 °C, 1.71 V) follows their load, and
the rising-edge skew corrector that would hold it is not built. The case stays open in ``signoff/pending``.

Quadrature bench with the preamp pair converters
------------------------------------------------

The quadrature bench was run again at ``ff_hot_low`` alone on the pair converters with the preamp and the skew
trim held at code 0, the corrector units copied from the tail device and the detector of sensor attempt 3,
without mismatch (``signoff sim benches/crossings/twiq_crossings.toml quadrature --corner ff_hot_low``, schematic,
commit dc39532, 225 CPU-seconds). The other benches and crossings were not run on these cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - spacing error at code 0 (°)
     - none
     - 0.138
   * - spacing error after trim (°)
     - ≤ 1.5
     - 0.450
   * - spacing change with the sensor attached (°, own row)
     - ≤ 0.1
     - **0.135**
   * - I/Ib and Q/Qb skew at code 0 without the sensor, with it (°)
     -
     - 0.394 and 0.975, 0.008 and 0.227
   * - sensor offset against the edge-timing null (°)
     -
     - -0.189

Attaching the sensor moves the spacing by 0.135° against 0.351° with the converters of the first loop, still
above the 0.1° of the ``sensor_load`` row, so the case stays open in ``signoff/pending``.

Quadrature bench with the three trims and the rising-edge sensor
----------------------------------------------------------------

The quadrature bench was run once more at ``ff_hot_low`` alone, with the rising-edge sensor of attempt 6 and the
controller's three trims (the I and Q pair trims in the sensor's pair modes, then the α code), without mismatch
(``signoff sim benches/crossings/twiq_crossings.toml quadrature --corner ff_hot_low --samples 0``, schematic,
commit dbd5799, 167 CPU-seconds). The other benches and crossings were not run on these cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - spacing error at code 0 (°)
     - none
     - 0.013
   * - spacing error after trim (°)
     - ≤ 1.5
     - 0.848
   * - spacing change with the sensor attached (°, own row)
     - ≤ 0.1
     - 0.021
   * - I/Ib and Q/Qb skew at code 0 without the sensor (°)
     -
     - -0.010 and -0.011
   * - I/Ib and Q/Qb skew after the pair trims, with the sensor (°)
     -
     - -0.442 and +0.479
   * - codes of the I pair, Q pair and α loops
     -
     - 0 and +1, -1 and 0, 0 and +1
   * - sensor offsets against the edge-timing nulls, I pair, Q pair, α (°)
     -
     - -0.063, +0.271, -0.164

The sensor load now meets its row at this corner. The spacing after trim is larger than at code 0, because the pair
trim steps 0.52 ps (0.375°) a code here and each pair loop alternates between two codes, so the worse of them
leaves about half a step of skew on each pair, and the α loop adds its own step.

CPU time
--------

The CPU time of each bench is summed from the times it prints for its ngspice runs, with two runs at a time on the
machine.

.. list-table::
   :header-rows: 1

   * - Bench (CPU-seconds)
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - ``vco``
     - 71
     - 58
     - 52
     - 55
   * - ``pump``
     - 234
     - 202
     - 220
     - 238
   * - ``window``
     - 11
     - 11
     - 11
     - 11
   * - ``quadrature``
     - 154
     - 169
     - 179
     - 190
   * - ``loop settle``
     - 309
     - 276
     - 322
     - 335

The edge error of the settling run is mostly the detector and pump's static phase offset, which the pump bench
reads as 34 ps at ``ss_cold`` and 19 to 30 ps at the other crossings.
