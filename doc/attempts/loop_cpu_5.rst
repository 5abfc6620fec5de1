Loop CPU attempt 5: the transistor run without a preset run of its own
======================================================================

The transistor run starts where a 16 ns preset run of the whole IP puts the transistor oscillator on 4.0 GHz. The
preset run took 120 to 150 s a corner in the CI run of 34f5fb0, and the transistor run repeats its first 8 ns
with only the start voltage changed. The aim was to take the start without that run, or from a shorter one.

Result
------

Without a preset run the start can only come from the fitted oscillator. At the start voltages of the CI run the
whole IP ran below the fit by the amounts in the table, which is two to six times the 0.1 % that moves the tenth
edge by about 50 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - IP against the fit
     - Start against the fitted lock voltage
   * - tt
     - 17
     - -9.7 MHz (-0.24 %)
     - +52.0 mV
   * - ss
     - 21
     - -8.5 MHz (-0.21 %)
     - +47.7 mV
   * - ff
     - 11
     - -22.6 MHz (-0.57 %)
     - +122.5 mV

Nor can the transistor run correct its own start. Its held part shows the frequency after 6 ns, but the bench
sets vctrl only through the initial condition, and moving it later would need a source on the control node inside
the IP.

The preset run can be shorter, though. The tank frequency rises by about 1 MHz every 2.5 ns while its bias
settles, so the mean over 6 ns to the end of a shorter run reads low (0.66 to 1.65 MHz at 11 ns, attempt 3).
A quadratic in time, fitted to the cycle frequencies and to vctrl from 6 ns up to the end of the run and averaged
over 6 to 16 ns, gives the start that the whole window gives to within the amounts below (recorded 16 ns preset
runs of the same IP cut short, schematic cells, 185 MHz/V). The first feedback edge after 6 ns falls at 8.6 to
9.3 ns, so every length shown still holds the edge that times the release.

.. list-table::
   :header-rows: 1

   * - End of the run
     - tt
     - ss (two runs)
     - ff
   * - 12 ns
     - -0.18 mV
     - -0.20, -0.33 mV
     - -0.32 mV
   * - 13 ns
     - +0.06 mV
     - +0.03, -0.02 mV
     - +0.00 mV
   * - 14 ns
     - +0.09 mV
     - +0.06, +0.06 mV
     - +0.17 mV

The preset run now stops at 12 ns with that extrapolation, which leaves 2428 or 2429 points against 3234. In the tt
``loop`` bench run (schematic cells) the start read 3.9996 GHz at 0.8887 V and 0.8909 V as before, and the
transistor figures were unchanged (count 32, power_mw 19.578, step_error_pct 26.43 against 26.40). At ss the same
deck run to 16 ns matched the 12 ns run point for point up to 12 ns, and its whole window gave a start 0.33 mV above
the extrapolated one. The preset run took 93.1 s at ss, against 124.6 s for that 16 ns deck at the same machine load
(a load average of about 9 on 8 cores), and 119.7 to 150.5 s in the CI run.

The start depends on the numerics of the tank kick, however. The ss deck run by hand without the compatibility
mode that the sign-off runs set (``ngbehavior=hsa`` in their ``.spiceinit``) took a different ninth time step
(2.4303 ps against 2.4258 ps), and the oscillator then ran 2.2 MHz slower at the same vctrl throughout the
16 ns, which moved the start by 13 mV. Preset decks must therefore be compared under the same settings.
