Loop CPU attempt 1: a coarser time step in the settling run
============================================================

The settling run holds its time step to 40 ps over about 2.4 us, of which the first 1.09 us is the controller's
preset wait (64 clk62 cycles). It took 425 s at tt on a loaded machine (``loop`` bench, schematic cells), about
a third of the loop bench. The aim was a coarse step through the preset wait and wherever the loop is idle,
with the 40 ps bound kept only where the detector and pump act.

Method
------

Each variant ran the tt settling deck of the CI run, either over its first 1.6 us (62 compared cycles) or whole
through the bench code, and its edge errors were compared cycle by cycle with the 40 ps run. Taking the unused
probe buffers out of the deck alone moved those errors by up to 4.8 ps, which is the numerical spread of the 40 ps
run itself.

Result
------

.. list-table::
   :header-rows: 1

   * - Variant
     - Points
     - CPU
     - Edge errors against 40 ps
     - lock_error_ps
   * - 40 ps bound, probe buffers removed (1.6 us)
     - 46902 (50231 with them)
     - 282 s
     - within 4.8 ps
     -
   * - 100 ps bound (whole run)
     - 40701
     - 240 s (365 s at 40 ps)
     - start error -172 ps, not -198 ps
     - 29.7 (28.5)
   * - 200 ps bound (whole run)
     - 37160
     - 211 s
     - up to 39 ps
     - 30.4
   * - 200 ps or 100 ps bound, chgtol 1e-16 or 1e-15
     -
     - slower than the 40 ps run
     -
     -
   * - two 3 GHz sines in quadrature on isolated 1 pF capacitors from the release, 200 ps bound (300 ns)
     - 18916 (9299)
     - three times the 40 ps run, 6822 steps rejected
     -
     -
   * - 1 pF on the behavioural feedback output, 200 ps bound (1.6 us)
     - 20836
     - 157 s
     - up to 31 ps
     -
   * - as above with the feedback output sharpened (fb_sharpness 8), whole run
     - 37185
     - 237 s
     - start error -179 ps
     - 32.5 (31.8 at 40 ps)
   * - source corners every 100 ps from -300 to +500 ps around each compared edge, 200 ps bound (whole run)
     - 37575
     - 228 s
     - last ten cycles scattered from 21 to 33 ps
     - 32.8
   * - fb, up and dn copied by unity VCVS onto 1 pF each, 200 ps bound (1.6 us)
     - 30789
     - 199 s
     - up to 18 ps, about 10 ps from cycle to cycle
     -

The behavioural feedback output is an ideal source, and the kit inverters that follow it carry charges below
chgtol, so the time-step control never sees the feedback edge. Above 40 ps the detector therefore receives each
feedback edge up to one step late, and the loop settles through that timing noise. Every way of letting the
control see the edge either cost more than the 40 ps bound (tighter chgtol, pacing sines, source corners, which cut
the step to a tenth after every corner) or left errors of 10 to 30 ps. The sharper feedback edge also moved the
settled error by 3.4 ps at 40 ps, because the detector's static offset depends on the edge rate it is given.

The settling run keeps the 40 ps bound. Only the probe buffers, whose delay the settling run never reads, were
taken out. Over the first 1.6 us that left 7 % fewer points, and the whole tt run took 404 s against 425 s while
the machine was busier (the first oscillator fit took 27.9 s against 22.6 s). lock_error_ps read 29.9 ps against
28.5 ps, within the spread of the 40 ps run.
