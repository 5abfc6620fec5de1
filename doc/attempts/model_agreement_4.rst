Model agreement attempt 4: the differenced step response
========================================================

Each comparison now takes the step response as the run with the 200 ps step less the same run without it. This
is done for the 160-cycle settling run and for the ten cycles of the whole IP on transistors, and the model's
step run is differenced in the same way. A start off frequency, the oscillator's own settling inside the IP and
the static phase offset are common to both runs of a pair, so they drop out of both sides of the comparison.

The model changed with it in three places:

- The behavioural detector sees fb early by the fitted static phase offset, less the share that the model's own
  pump mismatch leaves, so the model settles where the transistor pump does. The offset is the fb delay at which
  the pump's net charge into a held vctrl is zero a reference period.
- The model's step run takes the up and down pump currents and the whole vctrl node capacitance at its start
  voltage, interpolated on the grid of 0.4, 0.65, 0.9, 1.15 and 1.4 V that the fit measures at the corner.
- The settling run adds to vctrl only what its behavioural blocks leave out. That is the fit's whole node at the
  band's lock voltage, drawn C2 included, less the settling deck's own vctrl node read at the same 100 MHz. At tt
  this is 0.664 pF, where the previous 1.48 pF also held the pump, the preset switch and both window comparators
  that the deck has on transistors.

Both ten-cycle runs start from the fitted lock voltage, and neither needs a preset run of its own. Each run stops
at the first falling fb edge after 3 ns, places the preset release 1 ns before the next rising fb edge and the
reference edge against it, and resumes. The two runs of a pair are the same up to that point and differ only in
the reference delay.

Result
------

``step_error_pct`` is met at every corner that was run (``loop`` bench, schematic and model). The settled edge
error of the settling run without the step gives the static phase offset on transistors, and the model's run
without the step settles within 0.9 to 4.3 ps of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling run against the model
     - Ten cycles against the model
     - step_error_pct
     - Static offset fitted, settling run, model
     - CPU of the loop bench
   * - tt
     - 6.1 %
     - 0.5 %
     - 6.14
     - 28.68, 26.58, 27.52 ps
     - 1331 s
   * - ff
     - 2.8 %
     - 2.2 %
     - 2.80
     - 24.08, 28.30, 23.98 ps
     - 1406 s

The settling comparison is worst at tt near reference cycle 21, the zero crossing of the step response, where the
transistor loop reads 3 ps and the model 15 ps. The ten-cycle comparison, which read 25.5 % at tt and 65.7 % at ff
before, now reads 0.5 % and 2.2 %. At ff the run without the step still drifts to +139 ps within seven cycles,
because the whole IP at the fitted lock voltage runs fast, but the drift is the same in the run with the step.

The runs were ``signoff sim signoff/twiq.toml loop --corner tt -j 1`` and the same at ff, each with its own
``--out`` folder, on commit 1b49e02, two at a time on a shared machine (load average 3 to 4 on 8 cores). The two
ten-cycle runs took 937 s at tt and 1003 s at ff of the figures above, and the two settling runs 282 s and 292 s.
