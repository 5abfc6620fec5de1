# Twiq

Twiq is a 4.0 GHz integer-N LC charge-pump PLL with a calibrated quadrature generator, on SKY130 at 1.8 V. It is
the transmit clock of a quarter-rate 8 Gb/s serializer: a CML divide-by-2 splits the oscillator into 2.0 GHz I and
Q, a vector-sum corrector (Q' = βQ + αI, α set by a signed 4-bit code) trims their spacing, and CML-to-CMOS buffers
drive I, Q, Ib and Qb into the serializer. Each of the four clocks is specified into one sky130_fd_sc_hd__clkinv_8
input and 30 fF of wire, the load of every bench that measures them; with four times that load the outputs no
longer reach the rails at the slow corner (schematic transient of the oscillator, bias, references, qgen, div16
and sensor at ss, band 21, code 0, in a deck that is not among the project's benches). The loop locks from -40 to
125 °C on a 125 MHz reference (N = 32).

```
 ref 125 MHz ─► PFD ─► CP ─► LF ─► vctrl ─► VCO 4 GHz ══► DIV2 ══╦═► VSUM(I, code 0) ═► BUF ─► I, Ib ─┐
      │          ▲ rst  ▲                     ▲  band[4:0]  (CML)  ╚═► VSUM(Q, code c) ═► BUF ─► Q, Qb ─┤
      │          │      └─ BIAS (constant gm) ─┴─ tails                      ▲ c = ±15           taps ▼
      │          └── fb ◄── DIV16 (TSPC) ◄── BUF(I) ; BUF(Q) ─► dummy load     │      SENSE (chopped XOR, RC, comparator)
      └─► TSPC ÷2 ─► clk62 ─► CTRL (SystemVerilog) ◄───── sense, window flags ─┘
```

## Results

Every figure below comes from one CI run (`.ci/run` in a fresh clone, `signoff run signoff/twiq.toml`, ending
SIGNOFF OPEN) of commit fd866fb, whose benches and cells are those of this commit, at the corners of `signoff/twiq.limits.toml`: tt
(1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). No layout is
drawn yet, so every transistor figure is schematic. Model figures come from the behavioural model, whose
parameters the model bench fits at the same corner from transistor block runs of the schematic cells.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| VCO lowest frequency, all bands, 0.4 to 1.4 V, -40/27/125 °C | ≤ 3.92 GHz | 3.592 to 3.637 | 3.488 to 3.528 | 3.687 to 3.731 | schematic, `vco` |
| VCO highest frequency | ≥ 4.08 GHz | 4.452 to 4.528 | 4.423 to 4.511 | 4.464 to 4.530 | schematic, `vco` |
| least overlap of adjacent bands | ≥ 50 % | 88.1 | 84.5 | 90.2 | schematic, `vco` |
| reference spur at the VCO output | ≤ -40 dBc | -74.1 | -69.9 | -77.2 | schematic, `pump` |
| vctrl drift with preset asserted, fb 5 % off (own row) | ≤ 5 mV | 3e-5 | 1.2e-3 | 3e-4 | schematic, `pump` |
| loop-filter pole over zero, whole vctrl node counted (own row) | ≥ 15 | 23.4 | 26.1 | 20.8 | schematic, `pump` |
| vctrl node with both window comparators and the varactor wells (printed) | | 1.70 pF | 1.67 pF | 1.74 pF | schematic, `pump` |
| static phase offset of the pump, fb late (printed) | | 4.7 ps | -5.7 ps | 9.1 ps | schematic, `pump` |
| wrong window-flag decisions, -40 and 125 °C (own row) | 0 | 0 | 0 | 0 | schematic, `window` |
| least closed-loop bandwidth over lockable bands | ≥ 1.5 MHz | 2.89 | 3.33 | 2.32 | model, `model` |
| greatest closed-loop bandwidth | ≤ 6 MHz | 3.12 | 3.39 | 2.70 | model, `model` |
| least phase margin | ≥ 50° | 62.0 | 60.8 | 60.4 | model, `model` |
| random jitter at I, 10 kHz to 62.5 MHz (estimate) | ≤ 1.5 ps | 0.41 | 0.53 | 0.34 | model estimate, `model` bench of the CI run of bd85860 (the same jitter model on the three-trim cells; 0.40, 0.51 and 0.32 ps before the converter nodes were measured) |
| lock from reset, band search and trim included | ≤ 40 µs | 31.3 | 31.3 | 31.3 | model, `model` |
| cycle slips in the 100 µs temperature ramps | 0 | 0 | 0 | 0 | model, `model` |
| band changes in the ramps | 0 | 0 | 0 | 0 | model, `model` |
| lowest and highest vctrl in the ramps | 0.4 to 1.4 V | 0.59 to 1.24 | 0.45 to 1.23 | 0.65 to 1.25 | model, `model` |
| worst spacing in the ramps, trim running (stretch) | ≤ 1.5° | 0.33 | 0.50 | 0.40 | model, `model` |
| worst reference-to-feedback edge error, last ten cycles | ≤ 50 ps | 12.4 | 39.2 | 9.7 | schematic and model, `loop` settling run |
| tank cycles between successive fb edges, each of ten cycles | 32 | 32 | 32 | 32 | schematic, `loop` transistor runs |
| model against transistors, differenced phase step | ≤ 20 % | 3.9 | 4.5 | 3.3 | schematic and model, `loop` |
| whole IP supply power, serializer loads apart | ≤ 45 mW | 22.1 | 19.3 | 25.2 | schematic, `loop` transistor run |
| spacing error after trim, 5 mismatch samples | ≤ 1.5° | 0.86 to 1.51 | 0.83 to 1.98 | 0.62 to 1.12 | schematic, `quadrature` |
| spacing error at code 0 (printed) | | 0.58 to 1.73 | 1.47 to 3.45 | 0.54 to 1.34 | schematic, `quadrature` |
| spacing change with the sensor attached (own row) | ≤ 0.1° | 0.024 to 0.139 | 0.010 to 0.105 | 0.018 to 0.104 | schematic, `quadrature` |
| failed checks of the logic bench | 0 | 0 | | | logic, `logic` (Icarus) |
| outputs unknown after reset | 0 | 0 | | | logic, `logic` (Icarus) |

The bandwidth and phase-margin rows are the model's, as the specification asks. The model gives the oscillator one
gain curve, a quadratic in vctrl fitted at 0.4, 0.9 and 1.4 V and shared by all 32 bands, which reads above the
transistors' gain near the ends of that range (schematic operating points of the oscillator with its coil, bias,
vref and qgen load at ss and ff, in decks that are not among the project's benches); in the bands that lock there
the circuit's closed-loop bandwidth is below the model's figure.

The loop bench splits the closed loop in two runs, as the specification allows when the whole transistor IP
would take more than 30 minutes a corner to settle. The settling run holds the detector, pump, filter, bias,
references and window comparators on transistors, with the Verilog-A oscillator and dividers fitted at that corner
and the controller acting through d_cosim. It starts from the vdd/2 tap in the band that the search picks, with a
200 ps phase error, and gives the edge error. Its vctrl node gets only the capacitance that the behavioural blocks
leave out, the fit's whole node less the deck's own. The transistor run holds the whole IP for ten reference
cycles, started at the fitted lock voltage, and gives the count of tank cycles between successive fb edges, the
sign of the correction and the power. Every run is paired with the same run without the step, and the step
response is their difference, so a start off frequency, the oscillator's settling inside the IP and the static
phase offset drop out. The model agreement is the worse of the two comparisons with the model's own differenced
run, whose detector carries the static offset fitted from the pump's charge into a held vctrl. The tt settling
run is plotted in `doc/plots/lock_tt.png` by `doc/plots/plot_lock.py`, and the phase noise by source at tt in
`doc/plots/phase_noise_tt.png` by `doc/plots/plot_phase_noise.py`, each from the CI run's output folder
(`python3 doc/plots/plot_lock.py build/signoff/twiq/spec "RUN"`), with the run named under the plot.

The 60-cycle run of the whole IP on transistors (`make settle60`, tt, schematic, commit 7d6dde0) came within 50 ps
after 11 reference cycles and gave 23.2 ps over its last ten, 32 tank cycles between fb edges in each of the 60
cycles and 18.9 mW, in 2074 CPU-s. It ran on the pair converters and corrector units before the present ones and
has not been run on these.

The pair converters have a preamp with gain at 2 GHz ahead of their thresholds, which brought the worst spacing
after trim from 4.63° to 1.98°, but four of the 15 samples still miss 1.5°, three of them at ss. The converters
leave up to 1.84° of I to Ib or Q to Qb skew at the loop's codes, which the α code can't see, and their signed
skew trims are held at code 0, because the sensor in place can't read the pairs. Its detector, a chopped
pass-gate XOR behind nfet multiplexers, nulls the mean of the rising and falling intervals, so its offset against
the edge-timing null reads -0.88° to +0.88°, and in 6 of the 15 samples the trimmed spacing is larger than at
code 0. A rising-edge detector with pair modes and a controller running the three trims in turn were built and
simulated, and are not in place (`doc/attempts/sensor_4.rst`, `doc/attempts/spacing_4.rst`). What stays open is
listed with its reason in `signoff/pending`. Design failures and their fixes are in `doc/design_notes.rst`, the
attempts at open rows in `doc/attempts/`, and the crossings of the ranges in `doc/crossings.rst`.

### CPU time of the CI run

Summed from the CPU time that each bench prints in the CI log, on an 8-core machine with every core busy, which
reads about twice the unloaded figure.

| Bench | Runs | CPU-minutes |
|---|---|---|
| `loop` | 3 corners, 1164 to 1236 s each, two settling runs and two ten-cycle transistor runs a corner | 59.6 |
| `quadrature` | 15 mismatch samples, 119 to 215 s each | 42.0 |
| faults | `filter_units` (model bench at 3 corners) and `logic_even_decisions` | 12.8 |
| `model` | 3 corners, 217 to 291 s each | 12.5 |
| `pump` | 3 corners, 130 to 184 s each | 8.1 |
| `vco` | 3 corners at -40, 27 and 125 °C, 45 to 56 s each | 7.5 |
| `window` | 3 corners at -40 and 125 °C | 0.6 |
| `logic` | one run | 0.2 |
| total | | 143.4 |

The run of fd866fb took 35 minutes on 8 cores, within the 200 CPU-minutes that CI allows. A CI run of dc39532,
with the same cells and benches, shared the machine with other simulations and read 172.0 CPU-minutes before its
fault stage was stopped (loop 73.5, quadrature 61.8), so under full load the total can come close to the limit. The loop bench pairs each run with
the same run without the step, which doubles its settling and transistor runs; the ten-cycle transistor runs
start at the fitted lock voltage, with no preset run of their own. The quadrature bench runs its range ends and
detached window in a deck without the sensor, and the loop bench's settling run uses a controller built with an
8-cycle preset hold, since it starts at the tap.

## Controller registers

The controller (`rtl/twiq_ctrl.sv`) runs on clk62, the reference halved. Writes are taken from the third clk62
cycle after reset release, and read data appears one clk62 edge after the address.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CTRL | read/write | 0 enable (reset 1; 0 holds the preset), 1 restart (write 1), 2 trim enable (reset 1), 3 trim polarity (reset 1: a high sense steps the code up), 4 band override (reset 0), 5 hold on loss (reset 0: a loss of lock restarts the preset and search; 1: the preset stays released and lock is declared again after three good windows) |
| 0x1 | STATUS | read, write 1 to clear bits 1 and 6 | 0 locked, 1 lock lost (sticky), 2 calibration failure, 3 vhi_flag, 4 vlo_flag, 5 search done, 6 window fault (sticky), 7 preset |
| 0x2 | BAND | read/write | read: band in use; write: override band [4:0] |
| 0x3 | CODE | read/write | read: [7] forced, [6:0] signed code; write: [7] = 1 forces code [4:0] and holds the trim, [7] = 0 resumes the trim from the present code |
| 0x4, 0x5 | COUNT_LOW, COUNT_HIGH | read | feedback count of the last window, [7:0] and [9:8] |

After reset the controller holds the preset for 64 clk62 cycles, runs a binary band search of five 256-cycle
counts and then keeps the nearest of the chosen band and its two neighbours from 512-cycle counts. Lock is
declared after three successive 256-cycle windows within one count, and lost on an error of two counts or a
window flag held for 1 µs. The sign-sign trim starts at the preset release and keeps running in lock, with
decisions 17 and 15 cycles apart so that they alternate between the sensor's chop states. A calibration failure is
flagged when, in at least 8 of 16 successive steps, the code stands at ±15 and the sensor asks for a step past it, so
a loop alternating between 14 and 15 at a null inside the range is not flagged.

## Use

Set-up and the main build (Python packages, every cell netlisted from its schematic):

    make setup all

Tests (pytest, then the whole sign-off run on `signoff/twiq.toml`, which prints `signoff/pending` first):

    make test

`.ci/run` runs these two on a fresh machine. The project needs `signoff`, the sign-off command of this workplace,
on PATH, together with ngspice, xschem, OpenVAF, Verilator, Icarus and the SKY130 PDK under `$PDK_ROOT`. `make`
also compiles the Verilog-A model (`build/vco.osdi`) and the controller's d_cosim library. `make params` rewrites
`model/params/*.json`, the fitted parameter sets that the logic bench, the jitter command and the long run read.
Each set carries the sha256 of the netlists it was fitted from, and every loader refuses it once a netlist
differs. `make crossings` and `make settle60` run the crossings of the ranges and the 60-cycle whole-transistor
settling run outside CI; the long run is judged on its own rows (lock, lock_count and power). `make pair-decks`
runs the pair converters' block decks outside CI (skew over eight mismatch samples, the trim sweep, power and input
capacitance at tt, ss and ff). Only a last line of SIGNOFF PASS
from `signoff run` is a sign-off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bias, vref, pfd, cp, lf, vco, div2, vsum, idac, cml2cmos, cml2cmos_pair, tspc, xorpd, chopclk, comp) |
| `spice/` | hand-written levels above them: div16, qgen, sensor, the IP `twiq` and the settling deck's `settle` |
| `model/` | the Verilog-A oscillator and loop, the block fits, the phase-domain equations, the jitter estimate, the behavioural loop and the fitted parameter sets |
| `rtl/`, `tb/` | the controller and its d_cosim wrapper, the Icarus reset test and the self-checking logic bench |
| `benches/` | command benches run by `signoff` and the measurement functions they share |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement and fit functions, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes, attempt records and plots |
