Quadrature bench CPU attempt 3: three trims with clamped averages
==================================================================

The bench was rebuilt for the three trims on the preamp pair converters and the rising-edge sensor of attempt 6,
against about 2 CPU-minutes a sample unloaded (60 CPU-minutes for the 15 samples under full load). It misses that
by about 1.3 to 1.5 times at tt. All figures are schematic, at tt, timed while other work shared the 8 cores. The
deck without the sensor runs the same edge-timing transient in every sample, so its CPU time shows the load: from
16.4 s in the quietest runs to 70.9 s.

Method
------

Each sample runs two simulator processes, one deck without the sensor and one with it, and only one of them
simulates at a time.

.. list-table::
   :header-rows: 1

   * - Transient
     - Deck
     - What it reads
   * - edge timing, about 45 ns
     - without the sensor
     - code 0 over 16 cycles (untrimmed spacing, skews before trim), both pair trims at -15 and +15 (their slopes and
       the trimmable error's move with the pair codes), the alpha code at -15 and +15 with the pairs at their
       nearest codes
   * - pair drive means, about 47 ns
     - with the sensor, averages clamped
     - in each pair mode, two codes three apart around the edge-timing null, each read a window after a toggle
       into its first state, the first code also in the other state; the drives' share of the sums' pull, by
       moving the clamps 10 mV apart
   * - pair decisions, 3.4 ns each
     - with the sensor
     - two decisions a code, one in each chop state, with the averages clamped at that code's settled values
       through the operating point; codes whose settled averages stand more than 5 mV from zero are taken from
       the drive means, and the ends of a loop's pair are always decided by the comparator
   * - alpha drive means, about 21 ns
     - with the sensor, averages clamped
     - as for the pairs, with the pair trims at the worse of their loops' codes and the alpha codes around the
       edge-timing null
   * - alpha decisions, 3.4 ns each
     - with the sensor
     - as for the pairs
   * - spacing, about 27 ns
     - with the sensor
     - 16 cycles at each code of the alpha loop's pair
   * - detached and 1 fF windows, about 21 ns
     - without the sensor
     - the sensor load at the loop's first code, and on the first sample the skew with 1 fF more on ib

Result
------

Tt sample 1 (the first sample runs the 1 fF window as well), with sensor attempt 5 (commit 60fbb64) in place
for the first two columns and attempt 6 for the third. The first column is the side branch's bench (commit
b703da9) on main's cells, the second this bench at commit 8456312 and the third at commit f267a34. The first
was run by ``signoff sim``, the others by hand with the same header, cells and start-up file.

.. list-table::
   :header-rows: 1

   * - Part
     - Attempt 5, three-trim bench of b703da9
     - Attempt 5, 8456312
     - Attempt 6, f267a34
   * - edge timing
     - 22.1 s
     - 43.0 s
     - 56.8 s
   * - drive-mean sweeps
     - 75.0 s (all three trims, alpha windows of 16 cycles)
     - 88.8 and 31.7 s
     - 155.8 and 29.9 s
   * - decisions
     - 28 runs of 5.3 to 8.0 s, 179.0 s
     - 12 runs of 4.6 to 19.1 s, 140.7 s
     - 6 runs of 2.9 to 5.8 s, 26.6 s
   * - spacing at the loop's codes
     - 22.6 s
     - 96.7 s
     - 58.0 s
   * - detached and 1 fF windows
     - in the edge-timing run
     - 12.9 s
     - 17.6 s
   * - whole sample
     - 298.7 s
     - 413.8 s
     - 344.7 s

The five tt samples of ``signoff sim signoff/twiq.toml quadrature --corner tt --samples 5 -j 2`` at commit ae9adc4
(attempt 6 sensor) took 328.4, 358.0, 363.1 and 370.2 s, two at a time with the load average between 5 and 7,
and 175.6 s for sample 5, which ran after the others had ended. Its parts were edge timing 25.2 s, pair drive
means 86.5 s (with reading both decks and the first operating point), four pair decisions of 3.0 to 3.2 s, alpha
drive means 16.9 s, two alpha decisions of 3.4 s, spacing 23.2 s and the detached window 4.5 s. Run again alone
at commit 25327a8 with the load average near 4.6, sample 5 took 160.9 s. Reading the deck with the sensor takes
0.8 s and its first operating point 1.9 s.

With the sensor of commit aacf094 (select-line capacitors restored) the five tt samples at commit c718306 took
153.7, 155.7, 154.9, 173.1 and 179.9 s, two at a time, with the edge timing at 16.4 to 17.5 s, the quietest seen.
Sample 1 split into edge timing 16.4 s, pair drive means 50.0 s, four pair decisions of 3.8 to 4.9 s, alpha drive
means 25.0 s, two alpha decisions of 3.5 and 4.0 s, spacing 28.8 s and the detached and 1 fF windows 8.7 s.

Why it misses
-------------

The sensor's drives carry about 0.31 of their sums' pull on the averages, so the drive means hold only with the
averages clamped, and every code must still be read in both chop states once the drives have recovered from a
toggle (the bench waits 5 ns). The pair modes need two codes three apart and the alpha code two codes, about
70 ns with the sensor before any decision, and the spacing windows at the loop's codes add 27 ns, at about 1.1
CPU-seconds a nanosecond in the quietest runs against 0.4 without the sensor. The decisions cost 3 to 7 s each,
and each loop needed two codes with attempt 6. A sensor that recovers sooner after a toggle, and alpha drive-mean
windows long enough to serve as the spacing windows when the loop falls on their codes, would shorten the run;
neither was tried.

In CI
-----

In the CI run of commit 845f858, with every core busy, the fifteen samples took 124.9 CPU-minutes (tt 535 to
571 s a sample, ss 522 to 594 s, ff 302 to 345 s, ss sample 4 failing at 261 s), and the whole run came to about
226 CPU-minutes before its fault stage, against 200. The parked start of every decision run cost about 20 s a
decision there, and the spacing windows at the alpha loop's codes about 96 s a sample. With the decision runs
trying Newton alone first and parking the taps only where it fails, and the spacing windows cut from 16 to 8
output cycles, the CI run of commit bd85860 took 82.7 CPU-minutes for the same samples (tt 284 to 318 s, ss 248
to 351 s, ff 360 to 433 s, where Newton fails and the parked start follows). The ff samples cost more than
before, because each decision there first tries Newton.
