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

``step_error_pct`` is met at tt, ss and ff (``loop`` bench, schematic and model). The edge error over the last
ten cycles of the settling run without the step is the transistor loop's static phase offset where the loop has
settled, and the model's run without the step comes within 0.8 to 4.3 ps of it. At ss the band residual is still
being pulled in at cycle 160 (the run without the step still rises 3 ps over its last ten cycles), so both read
about 20 ps there against the 28.92 ps fitted at 0.9 V. At tt it still rises 1.3 ps over the same cycles.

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
   * - ss
     - 7.6 %
     - 2.2 %
     - 7.57
     - 28.92, 19.86, 20.64 ps
     - 1076 s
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

The runs were ``signoff sim signoff/twiq.toml loop --corner tt -j 1`` and the same at ss and ff, each with its
own ``--out`` folder, on commit 1b49e02, two at a time on a shared machine (load average 3 to 4 on 8 cores). The
two ten-cycle runs took 937 s at tt, 710 s at ss and 1003 s at ff of the figures above, and the two settling runs
282 s, 271 s and 292 s. The three corners came to 63.6 CPU-minutes at that load.

The same tt run on commit 37b98ed, with the pump's class-AB idle-branch buffer, the matched detector drivers and
C1 of 43.2 pF, read 3.86 % (3.9 % for the settling run and 1.1 % for the ten cycles) in 1370 CPU-s. Its static
phase offset was fitted at 3.80 ps, and the settling run without the step ended at -13.02 ps against -11.40 ps
for the model, both still settling at cycle 160.

What the row can see
--------------------

The model's runs of the tt loop bench in the CI run of commit ffd2bde were repeated on that run's own settling
and transistor waveforms, with one model parameter scaled and nothing else changed (hand runs of
``benches/loop.py`` stage functions with the transistor and settling decks read back from that run's folder,
model). Unscaled, the replay gives the CI figure again, 3.86 %.

.. list-table::
   :header-rows: 1

   * - Model parameter
     - Settling run
     - Ten cycles
     - step_error_pct
   * - none
     - 3.9 %
     - 1.1 %
     - 3.86, met
   * - pump current halved
     - 32.5 %
     - 26.8 %
     - 32.5, missed
   * - pump current doubled
     - 38.7 %
     - 37.7 %
     - 38.7, missed
   * - C1 halved
     - 13.9 %
     - 3.5 %
     - 13.9, met
   * - C1 quartered
     - 30.0 %
     - 7.8 %
     - 30.0, missed

A loop-gain error of a factor of 2 fails the row, while a model with half of C1 still passes it at 13.9 %, and
a quarter of C1 is needed before it fails.
