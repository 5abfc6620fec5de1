Sensor attempt 5: level-driven interval gates, select lines held by capacitors, blank at the averages
=====================================================================================================

A rising-edge detector whose interval gates take the channel levels directly, without edge pulses or latches,
was built as ``xorpd`` with its chop control in ``chopclk`` and simulated in the block decks of
``benches/sensor.py`` at tt, ss and ff. It keeps its gain at every corner, its quadrature null is within 0.05
degree of the edge-timing null at tt, and a 10 ps duty error moves that null by 0.045 degree. It misses the
pair-mode offsets, the supply and the device count.

Design
------

Each of i, q, ib and qb reaches three channels through full transmission gates of 5/7.5 um. Channel k takes clock
k in chop state a, and clock k+1 (quadrature mode) or k+2 (pair modes) in state b, so every clock and every
channel carries three gates. Each select line has a 16 by 16 um cap_mim_m3_1 (about 0.55 pF) and a 5/10 um
driver, so that the clock edges coupled through the gates on one line hardly move it.

Every channel drives an inverter (1.26/2.52 um) and a second one (0.84/1.68 um) behind it. Gate k, a NAND of
channel k-1 through both inverters and channel k through the first, is low from the rising edge of channel k-1
to that of channel k. It falls through its nfet stack, a quarter cycle after channel k fell, and it rises through
one pfet when channel k rises. The falling edge of channel k-1 arrives a quarter cycle and two inverter delays
after that, when the gate is already high, so no falling edge sets either of its transitions.

Each gate drives two transmission gates of 0.42/0.84 um, one to a 60 kohm res_high_po into rp and one to a 60
kohm resistor into rn. The routing lines c1 to c3 (and sa, sab for gate 0) choose one side in each chop state and
mode, and the other resistor floats. A third 60 kohm resistor from each sum to vss brings the sums to about half
the supply. Behind the sums, transmission gates of 1/2 um (sp, sn) open during the blank, and 20 kohm resistors
feed the averages avp and avn, each with an 8.5 by 8.5 um cap_mim_m3_1. The averages therefore hold during the
blank, and the demodulation and the rotation's disturbance both stay ahead of them.

The chop toggles on falling edges of clk62. Six TSPC flops clocked by the inverted I clock retime it: t2 starts
the blank, t3 rotates the clocks and the routing, and t6 ends the blank, three I cycles after the rotation. A
pass-gate XOR of t2 and t6 gives the blank. The routing lines are sa or sab passed by transmission gates set by
the mode bits. The detector holds 84 transistors, the control 124 and the chop flop 15, 223 in all against 370
in attempt 4.

The block decks are those of attempt 4, except that the drive difference is now read from the pull of each sum
on its average. The voltage across each 20 kohm series resistor is half the difference between its sum's
Thevenin voltage and the average while the blank switch is closed, and zero while it is open, so the null is
where twice the difference of those voltages, plus the averages' own difference while connected, has zero mean
over one chop period. The averages start at 0.53 of the supply.

Results
-------

Block decks without mismatch (benches ``sensor_nominal`` and ``sensor_skew_duty`` of ``benches/sensor.py``,
``signoff sim build/sensor.toml BENCH --corner CORNER -j 1``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature offset
     - I pair offset
     - Q pair offset
     - Gain, quadrature and pairs
     - Duty shift (10 ps)
     - Supply
   * - tt
     - -0.030 deg
     - -0.561 ps
     - -0.444 ps
     - 4.17, 2.16, 2.16 mV/ps
     - 0.045 deg
     - 1.38 mW
   * - ss
     - +0.102 deg
     - +0.349 ps
     - +0.259 ps
     - 4.84, 2.49, 2.49 mV/ps
     - 0.047 deg
     - 1.23 mW
   * - ff
     - -0.050 deg
     - -0.016 ps
     - -0.138 ps
     - 4.05, 2.03, 2.03 mV/ps
     - 0.061 deg
     - 1.50 mW
