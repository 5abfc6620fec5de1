Design notes
============

Each entry records a design failure met while building Twiq, its cause and the fix. Figures name the run that
showed them, and every run here is a schematic simulation.

Quadrature generator
--------------------

Divider clock pair in triode
   With the clock pair's gates on the tank common mode near vdd/2 and an nfet threshold near 0.75 V, the tails
   of the CML divide-by-2 sat in triode and both latches collapsed to a symmetric state. The clocks are now
   coupled through 150 fF MIM capacitors onto gates biased at 0.7 vdd.

Divider latches did not regenerate
   Data and latch pairs of W = 6 um had too little gain at 800 uA a latch. They were widened to W = 10 um.

CML-to-CMOS duty cycle and skew
   A mirror-load converter left its swing node near the inverter trip point and gave 78 % duty cycle. A
   symmetric OTA replacement delayed 250 to 330 ps and passed its mirror offsets through as 6 to 7 degrees rms of
   i/ib skew. The converter is now an AC-coupled preamp into a self-biased inverter (48 to 49 % duty cycle).

Slow settling of the AC-coupled buffers
   With res_xhigh_po feedback resistors the buffers needed more than 25 ns to settle from power-up. A 23 kOhm
   res_high_po settles in about 10 ns, so every quadrature measurement starts after 10 ns.

Phase step at code zero
   Alpha pairs whose tails floated at code 0 changed the load on I as soon as a code turned on, which gave a
   first step of 0.13 degree on one side and 0.57 degree on the other. Both alpha pairs now carry an equal idle
   current.

Phase per code moved with corner
   Square-ish CML edges into the zero-crossing buffers made the phase per code range from 0.21 to 0.35 degree
   over corners. A 50 fF capacitor across the vsum outputs rounds the edges and gives 0.32 to 0.42 degree a code.

Converter noise taken from the first converters
   The jitter estimate kept the node capacitance and slew rate of the first pair converters (30 fF at 13 V/ns),
   while the preamp converters put their slowest edge on the threshold inverter's input, an AC-coupled node of
   about 119 fF crossing at 1.5 V/ns. Every pair and feed converter node is now entered with the capacitance and
   slew of a tt transient and a 2 GHz admittance of the pair deck. The estimate at tt rose from 0.40 to 0.41 ps
   (``signoff sim`` of the ``model`` bench at tt, model).

Oscillator, bias and references
-------------------------------

Bias start-up latched at 0.6 uA
   At ss and -40 degrees C on a slow supply ramp the start-up device shorted pbias to nbias and held the core at
   0.6 uA. A unit copy of nbias now senses the core against a 2 to 4 uA pull-up, and the start-up device pulls
   pbias to vss. The cell starts from 20 us and 0.5 us ramps at every corner and temperature.

Band code inverted
   Switches that closed for a bit of 1 made band 0 the highest frequency. Each bit's inverter now drives its
   switch gate, and the bit itself biases the plates to vdd when the switch is off.

Varactor Q too low
   cap_var_lvt at L = 0.5 um has a Q of 2 to 7 at 4 GHz, and the tank swing fell to 0.37 V at ss and 125 degrees C
   in band 0. L = 0.25 um devices give a Q of 8 to 15 and at least 0.57 V in band 0.

Oscillator frequency read before the tank settled
   An 8 mA single-ended kick started the tank at half its amplitude, which settles with a time constant of about
   0.6 ns, so the vco bench read 1.3 to 2.7 MHz high. The tank now gets a differential kick sized from the
   previous run's amplitude ratio, and the reading starts 0.3 ns into each 1.05 ns run. At -40 degrees C a slow
   rise of about 0.35 MHz/ns remains from 2 to 4 ns, so that reading is about 1 MHz below a 4.5 ns run (``vco``
   bench at tt, schematic, runs of commits 4fcefaa and c26084d).

Varactor multiplier counted twice
   The kit's cap_var_lvt symbol applies VM both as the model's multiplier and as m, so VM = 36 gave 1296 devices
   and 3.1 GHz. VM = 6 gives the intended 36 devices, and the value is noted beside each varactor.

Control-node capacitance too high
   W = 1 um, L = 0.18 um varactors reached 1.26 pF on vctrl with a capacitance ratio of only 2. W = 2 um,
   L = 0.25 um devices (ratio 2.9) bring it to 0.6 to 0.9 pF.

Gain read 50 MHz/V off on a ramp
   The varactor gate bias nodes lag a vctrl ramp by Rg(Cc + Cv), so a ramp measurement misread Kvco. The VCO bench
   steps vctrl and takes a fresh operating point at every point.

Preset switch off at mid-rail
   A regular-threshold transmission gate left vctrl 80 mV from vpre after 1 us at ss and -40 degrees C, because
   both devices are nearly off at mid-rail at 1.71 V. The switch uses low-threshold devices and settles in 0.5 us.

Operating point differed without the simulator set-up
   A hand-run deck without the compatibility mode that signoff sets (ngbehavior=hsa) gave a different operating
   point and 7 % more VCO current. Every hand-run deck uses the same start-up lines as signoff.

Preset through the loop-filter zero
   The preset switch settles a lumped 30 pF in 0.5 us, but the filter's 9.2 kOhm in series with C1 gives a 265 ns
   time constant of its own, so C1 reaches about 91 % of the preset step in 1 us whatever the switch. The lock
   sequence must allow for this.

Varactor wells left off vctrl
   The kit's cap_var_lvt model carries almost no capacitance from its n-well to the substrate, and the wells sit
   on vctrl. Each of the six segments now carries the kit's n-well junction diode with its drawn area and
   perimeter, 0.18 to 0.29 pF in all over corner and vctrl (schematic, ``.op`` of the vco cell).

Tail filter at the loop bandwidth
   The tail filter's corner was 2.9 MHz once the tail gate's 0.44 pF was counted, at the loop bandwidth rather
   than below it. C1 is now 3.22 pF, which puts the corner at 1.0 MHz at every corner and settles the tail gate in
   0.16 us, inside the preset (hand ``.ac`` runs of the vco cell from nbias to the tail gate, schematic).

Detector, pump and filter
-------------------------

Up current lost at high vctrl
   The pump's up current fell 13 % at vctrl = 1.4 V at ss because the PMOS source ran out of headroom. A replica
   branch and amplifier now set the PMOS gate so that up equals down at vctrl, with wide sources.

Charge dumped by the steering switches
   The steering switches broke before they made and dumped about 9 fC a pulse. The switch drivers are skewed so
   that the up switches fall fast and the down switches rise fast.

Dead input range of the idle-branch buffer
   With both input pairs at regular threshold, the unity-gain buffer had a dead gap near 0.8 to 0.9 V at ss and
   sat 30 to 70 mV off vctrl. A low-threshold PMOS pair now overlaps the NMOS pair, and L = 1 um loads keep the
   offset within about 50 mV.

Pump reference mirror short
   A half-width unit copy gave 20 uA instead of 25 uA in the pump's mirror. Exact unit copies are used, and the
   last PMOS is trimmed to W = 4.33 um for 200 uA at tt.

Time step too small on coincident edges
   Pulse sources a few ps apart stopped ngspice with "timestep too small". The pump bench squares sine sources
   through four kit inverters, which gives 19 to 26 ps edges with no breakpoints.

Operating point of the preset deck
   Gmin stepping failed with "out of range for cosh" from the kit's varactor model. The preset deck starts at the
   preset tap with an initial condition.

Control node larger than planned
   The vctrl node measured 0.62 to 0.80 pF against the planned 0.3 pF, so the drawn C2 was cut from 0.9 to
   0.53 pF to keep about 1.2 pF in all and a pole/zero ratio of 21 to 28.

Window comparators on vctrl
   The comparator's wider input pairs (120/1 um PMOS, 30/2 um NMOS) put 0.31 pF more on vctrl through the two
   window comparators, which took the model's least phase margin at ff from 51.5 to 50.4 degrees. The drawn C2
   was cut from 0.53 to 0.22 pF, so the node keeps its total (``model`` bench at ff, schematic, ``signoff sim``
   runs before and after).

Reset delay longer than planned
   The detector's reset path is four gates, 195 ps at tt, 265 ps at ss and 146 ps at ff, against a planned
   150 ps. The pump bench shows no dead zone: the charge is linear across 30 ps either side of zero.

Divider held in reset during the band search
   The first top level held the feedback divider in reset with the preset, so fb stopped while the band search
   must count it. The divider now runs free, and the loop bench places the preset release just before a
   feedback edge instead.

Idle-branch buffer short of the pump current
   The two five-transistor amplifiers drove about 48 uA against the 200 uA pump, so a one-sided pulse drooped the
   idle node and charge was shared at every switch change, which left 27 to 30 ps of static phase offset. The
   buffer is now two stages with a class-AB output: an NMOS and a low-threshold PMOS input pair whose currents are
   mirrored into a floating-biased push-pull output, with two Miller capacitors and series resistors. Its idle
   offset is -1.7 to +2.5 mV over 0.4 to 1.4 V at tt, ss and ff and at -40 and 125 degrees C, and it holds
   within 15 mV while carrying the pump current (hand DC and AC decks of the cp cell, schematic). With 300 uA
   drawn out at ss, 125 degrees C and vctrl = 1.4 V it falls 83 mV short, because 1.71 V leaves no headroom.

Unequal detector drivers
   The up driver (1/3 um into 16 um of PMOS switch gate) and the down driver (6/0.5 um into 4.8 um of NMOS) gave
   pulses of 258 and 469 ps at vdd/2. Sized for each switch's own load, the conduction windows taken at each
   switch's threshold match within 10 ps at tt, ss at 125 degrees C and ff at -40 degrees C at 0.95 V. At ss and
   -40 degrees C they differ by 27 ps, and over 0.4 to 1.4 V by up to 79 ps, because the switch thresholds follow
   vctrl. A 6 um upb pull-down matched the windows too but kicked charge into vctrl at turn-on. The static phase
   offset that the pump bench finds fell from 29.8, 29.0 and 26.7 ps to 4.7, -5.7 and 9.1 ps at tt, ss and ff
   (windows from hand decks of the pfd and cp cells; offsets from the ``pump`` bench, schematic, CI runs of
   4657dec and ffd2bde).

Whole control node below the pole/zero row
   With both window comparators and the varactor wells counted, the node reads 1.67 to 1.74 pF and 16 units of
   C1 gave a pole/zero ratio of 14.1 at ff, below 15. C1 is now 24 units (43.2 pF), which gives 23.4, 26.1 and
   20.8 at tt, ss and ff (``pump`` bench, schematic, ``signoff sim`` runs of commit 60f860a).

Closed loop
-----------

The loop was first closed at tt with a behavioural oscillator (a two-integrator model with amplitude control)
in place of the vco cell and an ideal filter, around the transistor detector, pump, quadrature generator and
divider. It locked from a 200 ps phase step and held 5 to 7 ps after 800 ns. The transistor oscillator and then
the kit filter, the references and finally the sensor and window comparators were put in one at a time. What
broke at each step follows.

Reference edge half a period early
   The first transistor-oscillator run placed the reference pulse half a period before the intended edge, so the
   loop started 3.9 ns off instead of 200 ps. It still locked, after 130 reference cycles and a swing of vctrl
   down to 0.23 V. The pulse delay was corrected, and the bench now measures the reference buffer delay on a
   spare copy of the buffers and prints the phase error at the first edge (203 to 208 ps since).

Cycle counts read at the wrong level
   The bench counted oscillator edges and reference edges at one threshold, 0 V, so the counts read 1, 32, 31.
   The differential oscillator signal is offset to vdd/2 before counting.

Lock voltage estimate 50 mV off
   vctrl settled about 50 mV below the voltage at which the oscillator alone ran at 4.0 GHz. A 300 ns run of the
   oscillator alone showed a drift of 8 MHz with a time constant of about 50 ns after start-up (the AC-coupled
   varactor gates settle through their bias resistors), and inside the IP the control node is no ideal source.
   The loop bench now presets vctrl from a short run of the whole IP held at the tap plus the drift measured on a
   200 ns run of the oscillator alone.

Simulation time of the whole IP
   The sensor and the two window comparators made a transient of the whole IP about four times slower than
   without them (7 s of CPU a simulated ns against 1.9 s). KLU in place of the default sparse solver brought it to
   about 5 s a ns. The loop bench keeps the settling run to 60 reference cycles from an accurate preset.

Sensor and comparator
---------------------

Comparator hysteresis
   A NAND SR latch loaded the StrongARM output nodes according to its stored state and gave 1.1 mV of
   hysteresis. Equal inverters ahead of a NOR SR latch bring it to 0.03 mV.

Preamp cut off at the high window threshold
   The long-channel pfet_01v8 threshold of 1.0 to 1.1 V left diode-loaded preamp outputs near 0.5 V and cut off the
   NMOS pair at 0.74 vdd at ss and -40 degrees C. The preamp uses res_high_po loads, a PMOS pair at L = 0.5 um
   beside the NMOS pair, and a second gain stage, which also lowers the offset from 1.1 to 1.4 mV to 0.75 to
   0.85 mV sigma.

Detector outputs short of the rails
   Small taps driving the swap switches kept the XOR outputs off the rails and gave 0.7 degree of offset. The
   taps are 3/6 um, the switches 2/3 um, and the XOR outputs are buffered.

Glitch at every chop toggle
   The swap glitched at each toggle, and with locked clocks the error has one sign (about 0.4 degree). The swap
   is retimed on the I tap so that each chop state lasts a whole number of clock periods.

Unequal tap loads
   Static dummies, and flop clock loads on the I tap alone, left 0.4 to 0.5 degree of systematic offset. Real
   XOR dummies, XOR(Q,Ib) and XOR(Ib,Qb), and identical retiming inverters load every tap alike.

Decisions at the chop toggle
   A decision taken at the toggle saw up to 10 % of the difference between the two states. The chop toggles on
   the falling edge of clk62, so every decision falls mid-state.

Averages start at the rails
   The operating point leaves the RC averages at the rails. The quadrature bench starts them near their settled
   value and reruns a code whose start misses.


Clock buffer pairs
------------------

Pair skew from the self-biased inverters
   In ``cml2cmos_pair`` the two self-biased inverters behind the shared preamp set most of the I to Ib and Q to
   Qb skew under mismatch (up to 6.9 degrees at tt and 20.9 degrees at ss with 2/5 um devices, quadrature bench
   sweep runs, schematic). A wider input pair did not help. The inverters were widened to 4/10 um, which brought
   the skew to 0.1 to 3.4 degrees at tt and ff and 3.9 degrees at ss. The rising-edge skew corrector that the
   plan asks for is not built, so the spacing row stays open.

Cross-coupled inverters on the middle nodes
   At half the strength of the input inverters they formed a 400 MHz relaxation oscillator, and at a fifth they
   helped one pair and hurt the other. They were left out, and the cross-coupled pair stays on the outputs.

Chopped rising-edge corrector
   Each swap of out and outb adds a spurious edge and disturbs the XOR for about 2 ns, and the XOR and XNOR
   averages sit about 95 mV apart whatever the skew, so holding the chopped ripple under 0.05 ps needs an
   integrator of microseconds. Hand-run decks read the skew 0.41 ps off at nominal. Not adopted.

Pair stuck at ss, -40 degrees C and 1.71 V
   At this crossing the self-biased inverters swung only 0.55 to 0.96 V and the cross-coupled output inverters
   held their state, so the outputs never crossed vdd/2. The self-biased inverters are now low-threshold devices
   and a 4/10 um gain inverter sits ahead of each driver, which gives a rail-to-rail output there (block decks,
   schematic). Low-threshold drivers as well, or low-threshold inverters without the gain stage, still left the
   swing short of the rails. The extra stage adds about 2 mW to the whole IP at tt and ff (``loop`` transistor
   run).

Unchopped rising-edge corrector
   Three correctors on a NAND set-reset latch fired by the rising edges of out and outb were tried in block
   decks: the latch driving the averages directly, an AC-coupled latch, and a latch on 130 ps pulses with a
   clamped PI integrator steering current into the self-biased inverters. The latch state at the operating point
   started the loop at full scale, full-scale steering stopped the I clock, short pulses left the latch on a
   plateau, and a slow mirror pole made the loop run away. The last one halved the skew under mismatch (1.13 ps
   rms against 2.07 ps, tt, four seeds) for 3.2 mW a pair and 30 ns of settling, with the detector's own offset
   at 0.46 to 1.13 ps rms. None was adopted (``doc/attempts/pair_skew_*.rst``).

Quadrature bench cost
   With the new cells the five-code sweep alone took 549 to 563 CPU-seconds a sample and every sample reached
   the 25 minute limit of the bench, because the predicted averages missed the decision runs by 13 to 115 mV and
   decisions were repeated. The bench now runs one ngspice session a sample: a sweep that pauses between codes
   and picks the next from the detector's drive means, the detached and 1 fF windows in the same transient, and
   4.5 ns decision runs whose averages start where that code settles. A sample takes 270 to 500 CPU-seconds
   under load, about three quarters of it in the sensor (4.5 CPU-seconds a nanosecond with it, 1.2 without).

Decisions that read their own start
   Decisions taken 8 ns into a chop state from predicted starts read about 12 mV off the settled averages, so
   two tt samples never bracketed the null. Each decision run is now checked against the averages it should
   hold and started again if it misses. A sample whose starts still miss after three tries fails its run.

Decision starts that do not converge
   With the decisions 1.2 ns apart and read at the clock edge, ff samples 1, 3 and 4 missed their starts by 1.9,
   2.3 and 20 mV after three tries, and with the decisions one output cycle apart ss samples 2, 4 and 5 failed
   instead (the CI runs of commits 34f5fb0 and 189d7ca). At ff the averages' difference ripples about 6 mV peak
   to peak at 4 GHz, and two readings taken 15 ps before edges 4.8 ripple periods apart differed by up to 3.8 mV
   against a tolerance of 1.7 to 2.2 mV. Each average is now read as its mean over the output cycle before the
   edge, and a start that misses is retried from where the failed run left the averages.

Decisions that followed their start
   From the operating point's static clocks the detector drove the averages about 20 mV apart within 1 ns, and
   the comparator's preamp, which settles with a time constant of about 6 ns, still carried about 0.6 of that
   start at 3 ns. A run held at -5 mV decided 1 until 6.6 ns and 0 from 7.8 ns on. The taps now stay parked for
   the first 1.25 ns of every run with the sensor, which holds the averages within 0.1 mV of their start.

Sense read before the comparator's output follows
   The comparator's output follows 0.4 to 0.7 ns after the rising edge of clk62, so a read 0.5 ns after the edge
   took the previous decision and gave a false band of seven codes at ss sample 2. Each decision is read just
   before the next rising edge, and a run fails when its decisions contradict the averages
   (``doc/attempts/quadrature_decisions_*.rst``).

Drive means with unequal histories
   After a chop toggle the detector's drive recovers for about 3 ns and then creeps, and the creep depends on how
   long the previous state lasted (-128 mV against -23 mV), so two-code lines gave detector gains from 4 to
   35 mV/deg (``quadrature`` bench at ff sample 1, hand runs of the bench's deck). Every code now reads its first state at the end of a full window.

Detector zero moved by the pair skew
   With the nfet-multiplexer detector the comparator's decisions bracket codes whose edge-timing error is -2.7 to
   +2.4 degrees, largest in the samples with the largest I to Ib and Q to Qb skew, while the same detector's offset
   in block decks driven from ideal sources is 0.25 to 0.37 degree sigma. The detector averages both edges of
   its inputs while the spacing counts rising edges, which would let a pair's duty-cycle error move its zero; no
   run has yet separated that cause from others. In 9 of 15 samples
   the trimmed spacing is larger than at code 0 (``quadrature`` bench, schematic, CI run of commit 4657dec). The
   pair's rising-edge corrector is what the plan gives for this, and it is not built.

Parked sensor still costs its devices
   The simulator evaluates a parked sensor as fully as a running one (4.5 to 5 CPU-seconds a nanosecond, against
   0.7 to 1.0 without it), so the range ends and the detached window run in a second deck without the sensor,
   which draws the same mismatch (skews within 0.02 degree at ff sample 1).

Detector drive read at unequal delays
   The detector's drive is blanked for about 2 ns after each chop toggle and creeps for several nanoseconds. Drive
   means of the two chop states read at unequal delays moved the detector's zero by 1.3 codes, so both states are
   read 2.5 ns after their own toggle.

Hand decks without the start-up file
   ``signoff sim`` writes a start-up file that sets ``ngbehavior=hsa``. A hand deck without it moved operating
   points by 20 to 40 mV and changed the pair skews, so hand runs set ``SPICE_USERINIT_DIR`` to the run's
   ``spice`` folder.

Second chop state read inside the rotation's recovery
   With the rising-edge sensor of attempt 5 in the quadrature deck, the averages were blanked from about 1.5 to
   3 ns after a clk62 toggle and the drives returned to their level about 1 ns after the blank ended, so a
   reading 3.5 ns after the toggle fell inside the recovery (tt sample 1, schematic). Both states are now read
   5 ns after their toggle.

Decision runs whose operating point ignored the clamp
   The decision runs hold the averages at the drive means through 10 ohm clamps, but the deck's ``.ic`` set them
   to 0.9 V for the operating point, so the comparator's preamp started from equal inputs while the clamps held
   them 5.2 mV apart. The comparator then decided 1 at I pair code +10 with the averages -5.23 mV apart (tt
   sample 1, attempt 5 in place). The deck has no ``.ic`` now, and the clamps set the averages in every operating
   point.

Drive means that followed the averages
   Each drive (the node where a sum meets its average's 20 kohm resistor) carries only about a quarter of its
   sum's pull: with the rising-edge sensor of attempt 6 in the quadrature deck, sp - sn moved by 0.74 of the
   averages' own movement within a chop state (-1.14 mV against -1.55 mV over 5 ns, tt sample 1, schematic).
   Drive means read while the averages drifted therefore followed the bench's own history, and the same sample
   put the pair loops at codes 1 and 2 or at +3/+4 and -5/-4 with two orders of reading. The three-trim bench
   before had started the averages at 0.8 of the supply, 0.5 V above the sums' level. The averages are now
   clamped at the sums' level through the sweeps that read drive means, each drive's share is read by moving
   the clamps 10 mV apart, and the drive means are taken back to the values that the averages settle to.

Singular matrix inside a completed source stepping
   With the rising-edge sensor and the pair trims wired in the IP, the operating point of the loop bench's
   whole-IP transistor run at ss took ngspice past dynamic and true gmin stepping to source stepping, which
   printed a singular-matrix warning on a varactor node of the oscillator (xtwiq.xvco.xc41.p2) and then
   completed. The benches counted every singular-matrix line as a failed run, so the loop bench failed at ss in
   the CI run of commit 845f858. A singular matrix met inside an operating-point search that ngspice then reports
   as completed no longer fails a run; one outside such a search, or a search that fails, still does.

Decision runs without an operating point at ff
   With the taps attached the four clocks sit at mid-supply in the operating point, and at ff and -40 C (sample
   2) Newton iteration found no solution for the decision runs. ngspice's dynamic gmin stepping then ran for more
   than 15 CPU-minutes without an answer. A 30 ns transient operating point in its place finished in about 15 s,
   but it was not a DC solution. The comparator's bias stood at 0.677 V against 0.712 V in a true operating
   point and its preamplifier outputs at 1.924 V, above the 1.89 V supply, against about 1.5 V, so the preamp
   had almost no gain. A 5 mV input of either sign then left the second stage 7 mV apart the same way, and every
   decision was 1. Ff samples 1 and 2 failed on a 1 against averages 5.06 and 6.58 mV below zero after their
   loops had stepped up from code to code on it (I pair code +12, alpha code +3). A 100 ns transient operating
   point settles the comparator but takes 62 s. Each decision run now finds its operating point with the taps
   parked, as the sweeps do, where gmin or source stepping converges in a few seconds, and attaches the taps
   after PARK (1.25 ns), one nanosecond ahead of the first decision. In a deck of ff sample 1 at I pair code
   +12 the preamp outputs then stood 42 mV apart and the second stage 229 mV apart in the direction of the
   averages.
   All five ff samples then ran, with decision runs of 4.7 to 11.1 CPU-s against 12 to 18 s before, and tt
   sample 1 gave the same codes and figures as before. In the CI run of commit 845f858 the parked start cost
   about 20 CPU-s a decision under full load, and the quadrature bench took 124.7 CPU-minutes, so each decision
   run now tries Newton alone with the taps attached first (``optran 1 0 0 0 0 0``, which gives up in about a
   second) and parks the taps only where that fails. The spacing windows were cut from 16 to 8 output cycles at
   the same time, since the intervals are averaged over the window and the outputs are periodic there.

Spacing sensor
--------------

Chopped single-AOI detector lost its pulses at ss
   A detector with the chop swap ahead of four equal taps and one AOI22 XOR for both averages (99 devices, 0.5 to
   0.9 mW) read 0.06 degree of offset at tt without mismatch. Its input switches sit outside the chop and have
   little overdrive at mid-rail, so five tt mismatch samples gave 0.52 degree sigma, and at ss tap edges of 100
   to 150 ps against 125 ps windows left the AOI output stuck. The first detector was restored, so the sensor's
   power (2.2 mW) and offset rows of the plan stay open.

Chop ahead of the taps with quarter-period windows
   A 92-device detector with eight transmission gates swapping the inputs ahead of four equal taps, four NAND
   quarter-period windows forming XOR and XNOR, an output swap and a C2MOS retiming flop read -0.002 degree at
   tt without mismatch, but 0.30, 0.13 and 0.22 degree sigma over five samples at tt, ss and ff (block decks,
   schematic). The gates' delay at mid-rail does not fall below about 14 ps whatever their width, and their
   mismatch outside the chop alone gives 0.17 to 0.27 degree. The 62.5 ps windows barely form against 40 to
   60 ps tap edges, so the averages sat near 0.5 V in the quadrature bench, where the comparator misreads by
   about 25 mV. The first detector was restored (``doc/attempts/sensor_1.rst``).

Comparator offset at low common mode
   Below about 0.6 V only the PMOS pair works, and with a 4/1 um second stage it gave 1.3 to 1.6 mV of preamp
   sigma at 0.4 V. A 120/1 um PMOS pair and an 8/1 um second stage bring the comparator to 0.54 to 0.97 mV sigma
   at every corner from 0.4 to 1.4 V (ten samples a corner, block decks, schematic). A 16/2 um second stage
   halved the preamp's speed, and shorter fold mirrors raised the sigma (``doc/attempts/comparator_*.rst``).

Latch offset through the preamp gain
   The StrongARM's own offset over a preamp gain of 25 to 45 added 0.27 to 0.42 mV rms. Its inputs are 8/0.5 um
   and its cross pair 2/0.3 um, which leaves 0.07 to 0.11 mV and costs 0.08 to 0.16 ns of decision time (block
   decks at tt, ss and ff, ten samples a corner, ``doc/attempts/comparator_3.rst``).

Threshold seen in the quadrature bench
   The 9 to 31 mV threshold seen in the quadrature bench came from decisions read 3.0 and 4.2 ns into runs, while
   the preamp needs 6 to 18 ns to reach half of a step, so the decisions followed the averages' start. Alone, the
   comparator's threshold sits within 0.03 mV of zero from 0.4 to 1.4 V without mismatch, and kickback moves the
   averages by about 3 uV differential per decision.

Slow detector edges
   Tap, transmission gate and AOI22 in series left the XOR outputs swinging only 0.2 to 1.4 V. The detector now
   buffers the multiplexer outputs with 2/4 um inverters ahead of a pass-gate XOR and XNOR and 2/4 um output
   inverters (block decks at tt, ``doc/attempts/sensor_3.rst``).

Glitch of the output swap
   Driven straight from the chop, each toggle left 112 ps of full swing on the averages. The swap is driven
   through a replica of the multiplexer, buffer, XOR and output path, which brings it to 18 to 24 ps (block decks at
   tt, ss and ff, ``doc/attempts/sensor_3.rst``).

Pass-gate XOR asymmetry
   The data and select inputs of a pass-gate XOR have different delays, which put the two chop states about
   4 degrees apart. The XNOR takes its inputs in exchanged roles, which brings the states within 0.6 to
   0.9 degree (block decks at tt, ss and ff, ``doc/attempts/sensor_3.rst``).

Port order of a drawn cell
   xschem orders subcircuit ports by the order of the pins in the file, so the chop landed on ``avp`` and never
   toggled. The pins are written in interface order.

Offset of the pass multiplexers
   The eight 2 um nfet multiplexers ahead of the chop also set the rising edges, as source followers near the
   buffer threshold, and their threshold mismatch gives most of the remaining 0.25 to 0.37 degree sigma (block
   decks, schematic, ``doc/attempts/sensor_3.rst``). Taps of 3/6 um outside the chop with the swap after them
   gave 0.32 degree at tt (``doc/attempts/sensor_2.rst``).

Chop clock inverter
   The two-transistor inverter of the chop clock moved from the sensor level into its own leaf cell,
   ``chopclk``, so that the hand-written levels hold instances only.

Controller
----------

Decisions in one chop state
   A trim step every 16 clk62 cycles takes every decision in the same chop state. Decisions are now 17 and then
   15 cycles apart, so they alternate states. The 16-cycle slip is kept as the controller's fault.

Register writes lost after reset
   Writes in the first two clk62 cycles after reset release are dropped by the reset synchroniser. The d_cosim
   wrapper writes its band override in cycles 4 and 5.

Trim polarity
   The corrector narrows I to Q as the code rises (-0.31 to -0.41 degree a code in the model fits), so the
   polarity bit resets to step the code up on a high sense. With the opposite reset value the behavioural loop
   ran the code to +15 and raised the failure flag.

Failure flag at a null near the end of the range
   The flag rose when the code stood at +15 or -15 in 8 of the last 16 steps, so a loop alternating between 14
   and 15 at a null inside the range was flagged. A step now counts only where the code stands at an end and the
   sensor asks past it. The logic bench's ``end_toggle`` case (null at code -14.5) and ``end_ripple`` case (null
   0.6 code past -15, with chop ripple that splits the decisions there) expect no flag, and both raise it with
   the earlier rule at tt, ss and ff (``signoff sim signoff/twiq.toml logic`` on a copy with the earlier
   controller). The ``cal_fail_toggle`` case, which expected a flag with the null 0.6 code past the end, now puts
   it 1.5 codes past, where the sensor asks past the end in every step, and the null of these three cases
   includes the corner's temperature term. Without that term, the refitted ss parameters put that case's null at
   code -14.1, inside the range, and the logic bench failed it in the CI run of dc39532.

Behavioural model
-----------------

Phase node at the operating point
   OpenVAF's ``analysis("static")`` has no effect under ngspice, so the phase node was singular at the operating
   point and started at 251306 rad. The phase is now ``idt`` of the frequency with a zero initial condition.

Static phase offset
   The behavioural detector had no offset, while the transistor pump settles a few to 30 ps from zero. The model
   takes the fb delay at which the pump's net charge into a held vctrl is zero, less the share that its own pump
   mismatch already gives, and the reset time from each branch's charge with ref and fb together over its static
   current, in place of the idle switch's gate at vdd/2.

Cold end of the ss ramp near the vctrl limit
   At ss the search now picks band 21, which locks at 0.786 V at 125 degrees C, 69 mV below the tap, where band
   20 locks 80 mV above it. The ramp to -40 degrees C then takes vctrl down by 0.336 V to 0.450 V, 50 mV inside
   the 0.4 V row (``model`` bench at ss, model). The oscillator drifts 0.34 V times Kvco over the range against
   the plan's 0.25 V, so a band chosen below the tap at the hot end leaves little margin. Before the varactor
   wells and the larger C1, the same ramp ended at 0.61 V (``model`` bench at ss on commit 1b49e02).

Detector latches half set
   The model's detector flip-flops had no regeneration and sat half set under a partial reset. A hold term pulls
   each latch to the nearer rail, and the reset is held until both outputs have fallen.

Short oscillator runs read low
   A 4 ps time step reads the frequency 0.08 % low and the varactor bias still moves it by 0.14 % after 50 ns, so
   the oscillator fit is scaled to one longer run at a step extrapolated to zero.

Pump without compliance
   The model's pump drove vctrl below ground after a loss of lock. It now has 0.15 V of headroom at each rail.

Control node capacitance
   The varactors, pump, preset switch and window comparators put 1.10 to 1.25 pF on vctrl, so C2 is about
   1.7 pF in the fits rather than the planned 1.2 pF. The pole over zero is 15.8 at ff.

Pair skews read before the converters settled
   The model first took each pair's skew at code 0 from the quadrature chain's first window, which ends 8 ns
   after the start, before the pair converters' coupled inputs settle. At ss it read Ib +3.65 ps and Qb
   -11.19 ps from the half period, so the lock run started the Q trim 14 ps from its null, while the pair deck
   at ss read -0.19 and -0.05 ps at code 0 after its 11 ns settle (``model`` bench and ``make pair-fit`` at ss,
   schematic fits). The skews now come from the pair deck's trim fit, and the chain's reading is printed only.
   The later windows of that run put the Q pair at +6.2 and -4.7 ps with the alpha code at +8 and -8 (I pair
   within 0.1 ps), so at ss the Q pair's skew also follows the alpha code, or its settling after a code step,
   which the turns in lock must take up.

Pair trim range at ff against the sensor's offsets
   At ff the pair trim steps 0.221 ps a code and reaches +3.45 and -3.19 ps (I pair) at codes -15 and +15
   (``model`` bench's trim fit, schematic). The lock run puts 3 ps of mismatch skew on each pair, and with the
   sensor's nominal pair offsets of sensor attempt 6 at ff (-0.756 ps I, +0.998 ps Q) the I pair's null lies at
   code +17.5, so the I trim stood at +15 with its failure flag raised and the model gave no lock time (``model``
   bench at ff on a copy with those offsets in ``model/sensor_offsets.json``, model on schematic fits). The
   flag works as intended, and the fix is the planned range of at least 4.5 ps at every corner in the pair
   converter. A trim that stops at its range end with its flag raised now counts as settled at the step that
   took it there, since it moves no further, and the model prints which trims stopped so. With the offsets in
   ``model/sensor_offsets.json`` both pair trims stop at their ends in the ff ramps, and the lock time reads
   31.31 us, set by the band search (``model`` bench at ff, model on schematic fits).

Feedback driver read 250 ps short at ss_cold
   The fbck driver was timed from both input edges, which are 250 ps apart, and its 260 ps delay at ss, -40 C and
   1.71 V was matched to the wrong edge, so the fitted feedback delay read 927 instead of 1177 ps (the model's fits
   on the records of the loop bench's short form at ss_cold). Stages that follow their inputs are now timed from
   rising edges only.

Divide-by-16 check at ss_cold
   The check stopped the loop bench at ss_cold, where the first flop's delay was 205.6 ps against 0.8 of half its
   input period. The divider divides correctly there: its outputs run at exactly 1, 2 and 4 ns, and the delay
   includes the output inverter outside the toggle loop. The check now bounds each delay by the spacing of the
   edges it is timed from and requires every flop to toggle once per rising input edge. The first flop divides
   by 3 only with the tank at 4.8 GHz.

Band search tie at ss
   At ss and 125 C band 20 runs 15 MHz low and band 21 11.6 MHz high at the preset, and one count of the 512-cycle
   window is 7.8 MHz, so band 21 reads one or two counts of error by phase and a tie keeps band 20. A 39 ppm
   change of the fitted top frequency flips the choice, and ramp_vctrl_min_v reads 0.468 V (band 21) or 0.614 V
   (band 20); both meet the row.

Behavioural time step
   Below 32 points a reference cycle the lock time moved by 0.3 to 14 us, because the controller's bridge reads
   the feedback clock only at time points. The lock and ramp runs use 32 points a cycle with a truncation
   tolerance of 20 (``doc/attempts/model_cpu_*.rst``).

Control voltage lifted by the starting tank
   Starting the tank lifts vctrl by about 12 mV at tt, and the open loop takes more than ten reference cycles to
   pull it back, so the ripple read in a short run was not the locked ripple. The pump bench measures the lift
   in a 2 ns probe, averaged over whole tank periods because a plain mean carries up to 2 mV of the 2f0 ripple,
   and starts the ripple run that far below lock. At ss the lift seen in the probe does not persist to the
   release, so the ripple is read over the last two cycles of the run (``pump`` bench at tt and ss, schematic,
   runs of commit 7f78e41).

Kick of the first pump pulse
   The first pulse after release lifts vctrl by about 4 mV at tt, which dies away in about four cycles. Cycles 5
   and 6 read the spur within 0.2 dB of cycles 9 and 10 at tt and ff and 0.1 dB at ss, so the ripple run is six
   cycles long (``pump`` bench, schematic, ``signoff sim`` runs at tt, ss and ff).

Spur read with the window's drift
   vctrl drifting 0.09 mV a cycle over the two-cycle window made the spur read 0.57 dB low at tt. The window now
   loses the line through the means of its first and last reference periods, which is exact for a periodic
   ripple on a linear drift (``pump`` bench at tt, ``signoff sim`` runs before and after). A least-squares line takes part of the ripple's own sine term, and a line through
   the end samples picks up the tank's 2f0 ripple.

Spur spread at ss
   At ss the spur moves between -68.1 and -69.7 dBc from one two-cycle window to the next while vctrl wanders by
   4 mV and the tank runs about 5 MHz below 32 times the reference. About 0.8 dB either way is the reading's own
   spread there.

KLU in the offset and preset decks
   Under the sign-off start-up file (``ngbehavior=hsa``), KLU stopped the five-cycle offset gain run at its last
   time point at ff, 1.71 V and 125 C with "timestep too small" on the held source, and overflowed the varactor
   model's cosh at the first 5 ps step of the preset run at ss with low resistors and capacitors once C2 was cut
   to 0.22 pF. Both decks use the default sparse solver; the ripple decks keep KLU (``pump`` bench at tt, ss, ff
   and the four crossings, schematic).

Offset search stopped short
   With a tolerance of 0.1 fC a cycle the ff offset search stopped 0.5 ps from zero and moved the spur by 0.4 dB.
   The search now runs to 0.03 fC with up to four secant steps.

Split loop bench
----------------

Preset missing at the start of the co-simulation
   The controller's flops start at zero in d_cosim and its reset comes through the synchroniser, so the preset
   stayed low until the first clk62 edge, the pump drove vctrl to 1.72 V, and the run started 20 mV off the tap
   with a 3.3 ns phase error. The settling deck ORs a 40 ns power-on pulse into the preset and starts vctrl and
   the filter zero at the measured tap.

Feedback edges off by 30 ps
   The behavioural feedback clock has no time constant of its own, so 100 to 200 ps time steps placed its edges
   up to 30 ps off. The settling run holds the step to 40 ps, and d_cosim's output delay is set to 100 ps from
   its 1 ns default.

Cycle count of 31 in a correcting cycle
   Counting oscillator edges between reference edges gave 31 whenever a reference edge fell just after an
   oscillator edge. A phase-based count in each reference period followed, but in a run started on frequency it
   reads 32 whatever the divider does. The count is now the number of tank cycles between successive fb rising
   edges, which a divide-by-15 or -17 stage moves to 30 or 34.

Transistor run started off frequency
   The preset switch pulls vctrl toward the tap within a few nanoseconds, so the ``.ic`` value is not where the
   transistor run starts. The start is taken from the mean vctrl of a short preset run of the whole IP. The
   whole-IP oscillator still drifts up by about 7 MHz over 90 ns as the varactor bias settles, which keeps the
   ten-cycle comparison with the model above 20 % at tt and ff (``loop`` bench, CI run).

Preset hold in the settling run
   The settling run starts at the tap, yet waited through the controller's 64-cycle preset hold, 146 of
   331 CPU-seconds at tt. Its controller is built with an 8-cycle hold (``PRESET_CYCLES``); the logic bench and
   the model's lock run keep 64. A hold under five cycles ends before the wrapper writes its band override.
   ``ngspice vlnggen`` refused ``-G`` and silently built the default library, so the Verilator arguments go after
   ``--``.

Shorter transistor preset run
   The tank drifts up about 1 MHz every 2.5 ns while its bias settles, so a 12 ns preset run read low over its
   own window. A quadratic in time, fitted from 6 ns to the end of the run, is averaged over 6 to 16 ns and gives
   the start of the 16 ns run within 0.33 mV.

Transistor start at ff
   Two preset runs in band 11 at ff read 3.98172 GHz at 0.9740 V and 3.98307 GHz at 1.0331 V, about 23 MHz/V
   inside the IP against 185 MHz/V fitted, so the linear correction left the transistor run about 18 MHz slow
   while held, which sets step_error_pct at ff (69.7 %).

Settling run cost
   A time step of 100 to 200 ps moved the edge errors by 7 to 39 ps, because the behavioural feedback clock is
   an ideal source and the kit inverters after it hold charges below chgtol, so step control never sees its
   edges. Tighter chgtol, pacing sources and extra breakpoints cost more than the 40 ps step, which stays. The
   slow tail through the filter zero takes 158 to 184 cycles to come within 1 ps, so the run keeps its 160
   cycles (``doc/attempts/loop_cpu_*.rst``, ``loop`` bench at tt, schematic). The transistor runs keep their
   5 ps step, because at 10 ps the varactor model's cosh term overflowed.

Control node counted twice in the settling run
   The settling run added the fitted node less the drawn filter, though the fit held the pump, preset switch and
   window comparators that the settling deck has on transistors, 1.48 pF where 0.66 pF was missing at tt. The
   deck's own node is now read and only the difference is added. Its detector has no reset state at the
   operating point, so the node is read from a 1 mV sine after a preset pulse instead of an AC analysis.

Step response differenced
   The ten-cycle comparison read 25.5 % at tt and 65.7 % at ff because the transistor run started off frequency
   and the oscillator settled inside the IP. Each run is now paired with the same run without the step, and the
   model's run likewise, so the start, the settling and the static offset drop out. No preset run is needed, and
   the ten-cycle comparison reads 0.5 to 2.2 % (``doc/attempts/model_agreement_4.rst``).

Slower settling tail with the larger C1
   With C1 at 43.2 pF the zero sits near 0.33 MHz, and the run from the tap to the lock voltage leaves a tail
   with a time constant of about 60 reference cycles. At ss, where the chosen band locks 69 mV below the tap,
   the settling run comes within 50 ps only after 129 cycles and ends at -35 ps after 160, so the lock row reads
   39.1 ps where it read 23.7 ps with 28.8 pF. At tt and ff the last ten cycles read 12.3 and 10.4 ps (``loop``
   bench, schematic and model, CI run of commit ffd2bde).

Jitter estimate
---------------

Pump noise folded through its pulses
   Scaling all of the pump's on-state noise by its duty cycle overstated the in-band floor (about -105 dBc/Hz).
   Noise that repeats in every pulse scales with the square of the duty cycle, and the estimate now folds the
   density through the pulses (about -114 dBc/Hz at tt).

Coil noise with the tank held
   With the tank held by sources for ``.noise``, the coil's resistor noise reads as v/R at low frequency. The
   coil is left out of the noise deck and its noise is added at the carrier by formula.

Feedback stages at their own rate
   Each feedback stage's density was taken at its own clock, but the detector samples every feedback edge once a
   reference period, so the divider feed was 16 times low. Feedback and reference stages now use 125 MHz. The
   divide-by-2 and the I path's corrector reach the output at 2 GHz and the feedback at 125 MHz. The effect is
   about 0.01 ps at tt.

Pump term after the pump and detector changes
   The estimate's pump term rose from 0.27 to 0.38 ps at tt (0.49 ps at ss), while the other terms moved by
   under 0.01 ps. The reset time is now read from each branch's charge, 403 ps at tt where the idle switch's gate
   gave about 260 ps, and the pump's on-state noise scales with it; the class-AB buffer is in the pump's noise
   deck too. The two causes were not separated (``model`` bench, model estimate, CI runs of 4657dec and ffd2bde).

Pair converters with the skew trim
----------------------------------

Figures here come from the pair decks (``benches/pair.py``, schematic), through ``make pair-decks`` or run by hand
with the header and start-up file that ``signoff sim`` writes for the bench. Skew sigma is over eight mismatch
samples.

Coupling ratio of the first converter
   The gate swing of the first converter was 0.84 of the preamp swing, not 0.7, and the preamp gave only 0.30 V
   peak to peak at 2 GHz from its 440 MHz load pole. With four times the gate area on the same 2.4 kOhm and
   200 uA the preamp swing fell to 0.19 V. The preamp now carries 500 uA into 1.4 kOhm (0.37 V, gain 1.3 at
   2 GHz), and 11 x 11 um coupling capacitors give a ratio of 0.72.

Gain inverter as a copy of the self-biased one
   A low-threshold gain inverter with the self-biased inverter's sizes tracked its trip point, but its gate load
   cut the first stage's gain at 2 GHz to 1.6, and the skew sigma rose to 2.21 ps at tt. The gain inverter is a
   regular-threshold 8/20 um pair at minimum length.

Gain inverter at twice the length
   A regular-threshold gain inverter at L = 0.3 um tripped well above the self-biased level, so its output sat
   near 0.27 V on average and the outputs swung only from 0.8 to 1.8 V at tt. Minimum length with n:p 2:5 keeps
   the trip near the self-biased level.

Wide inverters at minimum length
   Four times the width at minimum length in both inverters gave 0.67 ps at tt but 7.7 mW a pair, because the
   self-biased inverters draw their full standing current at the trip point. Their W and L are doubled instead.

Trim windows read before the banks settle
   The first 2 ns after a full-scale code change read up to 0.35 ps short of the settled skew, and the step
   across the most significant bit depended on the direction of the sweep. A bank left floating takes about 2 ns
   to find its level at tt, so every code is now held for 2 ns before its window.

Trims reversed by the output cross-coupling
   With cross-coupling at half the drivers the trims moved the skew the wrong way at ss and -40 C (51 wrong
   steps), and the step ranged from 0.26 ps at ff to 1.46 ps at ss. A bank slows both edges of its node, and the
   cross-coupling carries the late falling edge of out over to the rising edge of outb, which outweighs the
   delay of out's own edge where the drive edges are slow. Banks that pass the node to a grounded unit through
   their switches load one edge more than the other, but nfet switches reversed the trims at tt and regular pfet
   switches did not switch at ss and -40 C. The cross-coupling is now a third of the drivers, which keeps the
   sign everywhere but raises the raw skew (1.20 ps at tt, 2.33 ps at ss) and leaves five wrong-way steps near
   the range ends at ss and -40 C (``doc/attempts/pair_skew_4.rst`` and ``pair_skew_5.rst``).

Gate-capacitor trim units
   Banks of 1 x 1 um MIM units step 1.01 ps at tt, 2.10 ps at ss and 125 C and 0.41 ps at ff, and no smaller MIM
   unit exists. Units made of the gates of small nfets, their channel nodes pulled to vss when selected and held at
   vdd otherwise, stepped at most 0.24 ps at tt and 0.40 ps at ss and 125 C. Their step fell to about 0.08 ps a
   code at ss and -40 C, a range of 1.1 ps there, and the range at tt was 3.2 ps. The channel forms only while the
   drive node is a threshold above the channel node, so the units' effect depends on the threshold against the
   swing. The cell keeps the MIM banks (``doc/attempts/pair_skew_6.rst`` and ``pair_skew_7.rst``).

Floating channel nodes
   Gate units whose channel nodes floated when not selected, as the MIM units' nodes do, gave 0.07 ps a code at
   tt, and the same bank read 1.17 and 0.71 ps at full scale with the codes in opposite order. Gate units need
   every channel node driven.

Code 0 offset from the hold pfets
   A pfet on the bit in parallel with a pfet on the bank's sign held the unselected channel nodes through one pfet
   in bank a and two in bank b at code 0. The weaker hold lets its nodes follow the drive node, so code 0 sat at
   +0.32 ps with 1 x 0.3 um units, and tsign with a zero magnitude read 0.17 ps away from code 0 with
   0.42 x 0.3 um units. A series pair on the sign and the bit's inverse, off in both banks while the bit is low,
   removed the offset.

Hand-run trim decks at the wrong supply
   Hand-run copies of the trim deck with a fixed 1.8 V supply showed gate units 0.65 to 1 um wide keeping 84 to 91
   % of their ss, 125 C step at ss and -40 C. At the corner's 1.71 V the same kind of unit kept about a fifth of
   it. Hand runs must take the supply of the corner they stand for.

Mismatch samples after a change of the converter
   Mismatch values are drawn in netlist order, so devices added to the converter give the q pair's devices new
   draws while the i pair, which comes first in the deck, keeps its own. Compare a change of the converter on the
   i pair's samples.

Power at ff
   At 600 uA the pair took 4.78 mW at ff. The preamp now carries 500 uA, and the pair takes 4.46 mW there
   (5.80 mW at ff and 125 C).

Input load of the single converter
   With the pair's new preamp, the single converter loaded the sum 1.5 to 3 fF more than the pair at 2 GHz. It
   now has a 10.7 um input pair at 300 uA into 2 kOhm, the pair's coupling capacitor and self-biased inverter,
   and a 5.5 x 5.5 um capacitor that balances the other preamp output. At the bias point it loads each input with
   15.10 and 15.19 fF against the pair's 15.18 fF at tt, and within 0.5 fF of the pair at ss and ff.

The trim is wired through ``qgen`` to the IP's level, where the controller runs it through the sensor's pair
modes. Its largest step is 1.01 ps at tt, 2.10 ps at ss and 0.41 ps at ff. With a fixed 4-bit code a step
of at most 0.3 ps and a range of at least 4.5 ps hold together only where the step is exactly 0.3 ps, so a trim
whose step spreads sevenfold over the corners can't meet both, and the item stays in ``signoff/pending``.

Corrector step
--------------

Alpha units on another device length
   The DAC units and the alpha idle sources were L = 4 um devices on the nbias diode (W = 2 um, L = 0.5 um), so
   their ratio to the beta tail moved with corner and temperature and the phase per code read 0.32 to 0.42
   degree. Each idac and vsum now copies one tail device, turns it through a 2 to 1 pfet mirror into a local
   diode of ten tail devices, and draws its units and idle sources as tail devices on that diode, so a unit is
   1/20 of a tail device. Hand operating-point decks, not kept in the project, gave a unit within 4 % of 1/20 of
   the tail at tt, ss (-40 and 125 C) and ff (-40 and 125 C). The turns cost about 70 uA in each of the six
   cells.

Phase per code through the converters
   With the first loop's converters the CMOS outputs moved 1.39 to 1.62 times the phase per code of the
   corrector outputs, depending on corner, and ss at -40 C read 0.356 degree a code. With the present converters
   the phase per code from the range ends reads 0.387 to 0.445 degree over tt (-40, 27 and 125 C), ss and ff
   (-40 and 125 C), and 0.401 to 0.475 degree between codes -1 and +1, above 0.45 at ss and -40 C (edge timing in
   the quadrature bench's deck without the sensor, no mismatch, schematic, run by a script that called the bench's
   deck functions and is not kept in the project; the CI quadrature bench prints the phase per code between the
   range ends of each sample at the corner's own temperature).

A code step kicks the converters
   A step of one alpha code moves the corrector outputs' common mode by about 1.6 mV and charges the switch's
   source node through the alpha pair. The AC-coupled pair converters turn that into up to 3.6 degrees of Q/Qb
   skew, which dies away in about 4 ns at tt and 5 ns at ss and -40 C, and a step of fifteen codes drops Q edges
   for about 3 ns at ss and -40 C. The quadrature bench waits 5 ns after a step of one code and 0.15 ns more for
   each further code. In lock the controller steps the code at most every 16 clk62 cycles, so a step disturbs
   the outputs for about 2 % of the time.

Rising-edge sensors before the one in place
-------------------------------------------

A rising-edge detector was drawn and simulated in block decks and in the quadrature bench
(``doc/attempts/sensor_4.rst``). Each clock reaches its channel through a selector of four transmission gates,
a NAND with three inverters makes a pulse of about 100 ps on each rising edge, and four NOR set-reset latches span
the rising-edge intervals, blanked around each rotation and demodulated ahead of the averages. It nulled the
quadrature intervals within 0.05 degree at tt and ff without mismatch, and the null stayed within 0.0011 degree as
the chop edge swept one I cycle. It was not taken for four reasons.

* At ss its gain fell to 0.67 mV/ps against 6.17 at tt, probably because the 100 ps pulse outlasts the 125 ps
  interval there, so the latch follows the pulse width.
* Falling edges reach the channel nodes through the selector's shared gate lines: a 10 ps duty error on q and qb
  moved the null 0.42 degree.
* It drew 1.3 to 1.7 mW against 1 mW, and its averages settled with about 125 ns against 40, because the
  comparator's input pairs load them with about 0.85 pF.
* Its 370 transistors ran the quadrature deck at about 5.5 CPU-seconds a nanosecond against 0.85 without it,
  which put a quadrature sample at 10 to 22 CPU-minutes against about 4 (``doc/attempts/quadrature_cpu_2.rst``).
  The cost is the device count, not the step: an 8 ns block-deck run took 2300 time points at the 5 ps limit with
  3.7 Newton iterations each.

A second rising-edge detector (``doc/attempts/sensor_5.rst``) takes the interval from a NAND of two channel
levels, with no pulses or latches, and holds its select lines with capacitors. It kept its gain at every corner
(4.05 to 4.84 mV/ps) and a 10 ps duty error moved its null 0.045 degree at tt and 0.061 degree at ff, and it ran
its block deck at about 1.6 CPU-seconds a nanosecond with 223 transistors. Its pair-mode offsets without mismatch
(-0.56 to +0.35 ps), its mismatch offsets (0.54 degree sigma over three tt samples), and its supply (1.23 to
1.50 mW) miss. Its level resistors sat outside the chop and the two blanks of a chop period differed by 66 ps, and
the sensor in place is this design with both corrected (``doc/attempts/sensor_6.rst``).

With the first of them in the quadrature bench at tt, sample 1, the pair loops stood 7 to 9 codes from their edge-timing nulls
and the spacing after trim read 4.7 degrees (``doc/attempts/spacing_4.rst``).

Sensor of the IP
----------------

Rotation spread by the select lines
   In the first build of attempt 6 each select line carried its 0.55 pF cap_mim_m3_1 and each complement line
   was driven from its own line, so at tt sa fell at 2.91 ns and sab rose at 3.38 ns, and the channels kept
   switching until about 3.9 ns. The blank ended two I cycles after the rotating flop, at 3.59 ns, and the sums
   were still 150 mV apart there, so the I-pair null read -4.04 ps (``sensor_nominal``, tt). The complement lines
   are now driven from a buffer chain in parallel with their lines, the rotation follows the blank's start through
   two inverters, and the blank ends three I cycles after its start (-0.34 ps).

Select lines without capacitors
   The select-line capacitors cost about 0.2 mW at tt (1.10 mW with them, 0.89 mW without, ``sensor_nominal``),
   so a build without them was committed first. Without them each clock edge that couples through the gates moves
   its select line, and so the delay of the other channels on that line, and a 10 ps duty error on q and qb moved
   the quadrature null 0.24 degree at tt and 0.36 degree at ss (``sensor_skew_duty``), against 0.07 and 0.18
   degree with them. The capacitors were put back.

Averages started away from the sums
   The block deck started both averages at 0.53 of the supply, the sums' level at tt. At ss the sums sit at 0.98 V
   and the averages started at 0.91 V, so both drifted by about 40 mV over a run, and the mismatch of the two
   averaging paths (series resistor, capacitor, comparator input) turned part of that drift into an offset: the
   first ss mismatch sample read -0.70 degree with the old start and -0.54 degree with the averages started at the
   sums' level. Each corner now starts them at its own sums' level.

Ripple on the crossbar's middle nodes
   In the pair modes each sum carries a 2 GHz ripple of 0.13 V peak to peak (0.07 V at 4 GHz in quadrature
   mode), since the compared interval fills one half of the cycle. In the build without select-line capacitors,
   the sums' difference demodulated over the connected time is -0.15 mV in the I pair and +0.03 mV in the Q pair
   at tt (about 0.05 ps), but the averages read -0.53 and +0.52 ps (``sensor_nominal``, tt, analysed again). The likely cause is the charge that the crossbar's middle nodes and
   sp and sn hold at the blank's edges, which fall at a fixed phase of I, so the part of the ripple that it holds
   does not cancel between the chop states. It is not fixed. Holding the interval gates during the rotation, so
   that the sums can be filtered to a small ripple without a rotation transient after the blank, is the next step.

Two-period reading of the null
   The block deck reads a null from two runs of two chop periods each, extrapolating from the pull on the
   averages, which settle with a time constant of about 62 ns. At tt, 230 ns runs with no skew settled to nulls of
   +0.047 degree, -0.11 ps and +1.08 ps, where the two-period reading gave -0.019 degree, -0.34 ps and +0.57 ps
   (``doc/attempts/sensor_6.rst``). The difference was not traced, so a figure of the block deck is uncertain by
   that much, and the long runs are the check.
