Model agreement attempt 2: transistor start from the preset run's mean vctrl
============================================================================

The transistor run's start is taken from the mean vctrl of a 16 ns preset run of the whole IP, so that the
oscillator starts where it really sits while the preset holds it.

Result
------

``step_error_pct`` read 26.8 % at tt, 16.1 % at ss and 69.7 % at ff against 20 % (``loop`` bench, schematic and
model). The settling comparison gave 17.6, 16.1 and 17.4 %, mostly the transistor detector and pump's static
offset of about +25 to +30 ps at lock, which the model has no term for (the fit reads up 258 ps and down 469 ps
with ref and fb together at tt). The ten-cycle comparison gave 26.8, 14.2 and 69.7 %. At fixed vctrl the whole-IP
oscillator drifts up by about 7 MHz over 90 ns with a time constant of about 35 ns as the varactor gate bias
settles, and at ff the fitted equation is 18 MHz off inside the IP. A 0.1 % frequency offset moves the edge by
about 50 ps in ten cycles.
