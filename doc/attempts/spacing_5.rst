Spacing attempt 5: preamp pair converters and alpha units copied from the tail
==============================================================================

The pair converters were redesigned for less raw skew (a preamp with gain at 2 GHz, coupling capacitors at a 0.72
ratio, self-biased inverters with their width and length doubled, cross-coupling at a third of the drivers), with
their signed skew trims held at code 0, and the corrector's DAC units and alpha idle sources were made copies of
the tail device. The sensor is the detector of sensor attempt 3, and the alpha loop is the only trim. All figures
are schematic, from the quadrature bench in the CI run of commit fd866fb (the same cells and bench as that of
commit dc39532, whose figures agree).

Result
------

.. list-table::
   :header-rows: 1

   * - Sample
     - At code 0 (degree)
     - Edge-timing null (code)
     - Loop codes
     - Sensor offset (degree)
     - I/Ib and Q/Qb skew at the first loop code (degree)
     - After trim (degree)
   * - tt 1
     - 1.61
     - -2.11
     - -4, -3
     - +0.54
     - +0.21, -1.05
     - 1.18
   * - tt 2
     - 1.16
     - +1.12
     - +2, +3
     - -0.57
     - -0.69, -0.65
     - **1.51**
   * - tt 3
     - 0.58
     - +1.29
     - +3, +4
     - -0.88
     - -0.02, +0.22
     - 1.28
   * - tt 4
     - 1.42
     - +2.59
     - +3, +4
     - -0.34
     - +0.76, -0.08
     - 0.94
   * - tt 5
     - 1.73
     - -2.70
     - -3, -2
     - -0.08
     - -0.10, -1.03
     - 0.86
   * - ss 1
     - 1.47
     - -1.45
     - -4, -3
     - +0.88
     - -0.11, -1.35
     - **1.73**
   * - ss 2
     - 2.12
     - +2.27
     - +2, +3
     - -0.10
     - -1.06, -1.11
     - 1.47
   * - ss 3
     - 1.84
     - +2.91
     - +2, +3
     - +0.18
     - +0.59, +0.32
     - 0.83
   * - ss 4
     - 2.33
     - +2.79
     - +3, +4
     - -0.29
     - +1.58, -0.52
     - **1.56**
   * - ss 5
     - 3.45
     - -3.87
     - -4, -3
     - -0.16
     - -1.33, -1.84
     - **1.98**
   * - ff 1
     - 1.17
     - -1.69
     - -2, -1
     - -0.07
     - +0.01, -0.59
     - 0.62
   * - ff 2
     - 0.65
     - +0.49
     - +1, +2
     - -0.41
     - -0.33, -0.57
     - 1.08
   * - ff 3
     - 0.54
     - -0.10
     - 0, +1
     - -0.24
     - +0.36, +0.63
     - 0.89
   * - ff 4
     - 1.10
     - +2.23
     - +4, +5
     - -0.79
     - +0.37, +0.13
     - 1.12
   * - ff 5
     - 1.34
     - -1.81
     - -2, -1
     - -0.13
     - +0.17, -0.86
     - 0.86

Against the cells before (CI run of ffd2bde, 1.19 to 4.63 degrees after trim), the worst sample fell to 1.98
degrees and eleven of the fifteen meet 1.5 degrees. Four miss, three of them at ss, where the pair skews reach
1.84 degrees. Six samples are still worse after trim than at code 0, because the detector's zero follows the duty
error (offsets of -0.88 to +0.88 degree). Both remaining causes need the rising-edge sensor and the pair trims in
its pair modes (``doc/attempts/sensor_4.rst``). Each run took 208 to 303 CPU-seconds, 61.8 CPU-minutes for the
fifteen.
