# Twiq

Twiq is a 4.0 GHz integer-N LC charge-pump PLL with a calibrated quadrature generator, on SKY130 at 1.8 V. It is
the transmit clock of a quarter-rate 8 Gb/s serializer: a CML divide-by-2 splits the oscillator into 2.0 GHz I and
Q, a vector-sum corrector (Q' = βQ + αI, α set by a signed 4-bit code) trims their spacing, and CML-to-CMOS buffers
drive I, Q, Ib and Qb into the serializer. The loop locks from -40 to 125 °C on a 125 MHz reference (N = 32).

```
 ref 125 MHz ─► PFD ─► CP ─► LF ─► vctrl ─► VCO 4 GHz ══► DIV2 ══╦═► VSUM(I, code 0) ═► BUF ─► I, Ib ─┐
      │          ▲ rst  ▲                     ▲  band[4:0]  (CML)  ╚═► VSUM(Q, code c) ═► BUF ─► Q, Qb ─┤
      │          │      └─ BIAS (constant gm) ─┴─ tails                      ▲ c = ±15           taps ▼
      │          └── fb ◄── DIV16 (TSPC) ◄── BUF(I) ; BUF(Q) ─► dummy load     │      SENSE (chopped XOR, RC, comparator)
      └─► TSPC ÷2 ─► clk62 ─► CTRL (SystemVerilog) ◄───── sense, window flags ─┘
```

## Results

Every figure below comes from one CI run (`.ci/run` in a fresh clone, `signoff run signoff/twiq.toml`, ending
SIGNOFF OPEN) of commit ffd2bde, whose benches and cells are those of this commit, at the corners of `signoff/twiq.limits.toml`: tt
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
| least phase margin | ≥ 50° | 62.1 | 60.8 | 60.4 | model, `model` |
| random jitter at I, 10 kHz to 62.5 MHz (estimate) | ≤ 1.5 ps | 0.40 | 0.51 | 0.32 | model estimate, `model` |
| lock from reset, band search and trim included | ≤ 40 µs | 31.3 | 31.3 | 31.3 | model, `model` |
| cycle slips in the 100 µs temperature ramps | 0 | 0 | 0 | 0 | model, `model` |
| band changes in the ramps | 0 | 0 | 0 | 0 | model, `model` |
| lowest and highest vctrl in the ramps | 0.4 to 1.4 V | 0.59 to 1.24 | 0.45 to 1.23 | 0.65 to 1.25 | model, `model` |
| worst spacing in the ramps, trim running (stretch) | ≤ 1.5° | 0.30 | 0.24 | 0.38 | model, `model` |
| worst reference-to-feedback edge error, last ten cycles | ≤ 50 ps | 12.3 | 39.1 | 10.4 | schematic and model, `loop` settling run |
| tank cycles between successive fb edges, each of ten cycles | 32 | 32 | 32 | 32 | schematic, `loop` transistor runs |
| model against transistors, differenced phase step | ≤ 20 % | 3.9 | 4.7 | 3.7 | schematic and model, `loop` |
| whole IP supply power, serializer loads apart | ≤ 45 mW | 18.9 | 16.0 | 22.0 | schematic, `loop` transistor run |
| spacing error after trim, 5 mismatch samples | ≤ 1.5° | 1.37 to 3.45 | 1.52 to 4.63 | 1.19 to 3.71 | schematic, `quadrature` |
| spacing error at code 0 (printed) | | 0.72 to 2.91 | 0.90 to 3.11 | 0.40 to 3.00 | schematic, `quadrature` |
| spacing change with the sensor attached (own row) | ≤ 0.1° | 0.017 to 0.129 | 0.015 to 0.112 | 0.004 to 0.126 | schematic, `quadrature` |
| failed checks of the logic bench | 0 | 0 | | | logic, `logic` (Icarus) |
| outputs unknown after reset | 0 | 0 | | | logic, `logic` (Icarus) |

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

The 60-cycle run of the whole IP on transistors (`make settle60`, tt, schematic, commit 7d6dde0, whose cells and fitted
parameters are those of this commit) came within 50 ps after 11 reference cycles and gave 23.2 ps over its last ten,
32 tank cycles between fb edges in each of the 60 cycles and 18.9 mW, in 2074 CPU-s.

The spacing rows miss because the clock buffer pairs leave up to 3.1° of I to Ib or Q to Qb skew under mismatch,
which the trim can't see, and the sensor's zero follows that skew: the detector's zero sits -2.7° to +2.4° from
the edge-timing null, where its offset alone is 0.25° to 0.37° sigma in block decks (schematic, `doc/attempts/sensor_3.rst`). In 9 of the 15 samples the
trimmed spacing is larger than the spacing at code 0. The rising-edge skew corrector of the pair converters is not
built. The sensor's detector is a chopped pass-gate XOR behind nfet multiplexers (81 transistors), drawing 0.99
to 1.40 mW in the quadrature bench against the plan's 0.5 mW. What stays open is listed with its reason in
`signoff/pending`. Design failures and their fixes are in `doc/design_notes.rst`, the attempts at open rows in
`doc/attempts/`, and the crossings of the ranges in `doc/crossings.rst`.

### CPU time of the CI run

Summed from the CPU time that each bench prints in the CI log, on an 8-core machine with every core busy, which
reads about twice the unloaded figure.

| Bench | Runs | CPU-minutes |
|---|---|---|
| `loop` | 3 corners, 1352 to 1588 s each, two settling runs and two ten-cycle transistor runs a corner | 73.3 |
| `quadrature` | 15 mismatch samples, 133 to 208 s each | 42.5 |
| `model` | 3 corners, 280 to 391 s each | 17.3 |
| faults | `filter_units` (model bench at 3 corners) and `logic_even_decisions` | 15.8 |
| `pump` | 3 corners, 230 to 286 s each | 12.9 |
| `vco` | 3 corners at -40, 27 and 125 °C, 37 to 52 s each | 6.6 |
| `window` | 3 corners at -40 and 125 °C | 0.9 |
| `logic` | one run | 0.2 |
| total | | 169.6 |

The run took 40 minutes on 8 cores, within the 200 CPU-minutes that CI allows. The loop bench pairs each run with
the same run without the step, which doubles its settling and transistor runs; the ten-cycle transistor runs
start at the fitted lock voltage, with no preset run of their own. The quadrature bench runs its range ends and
detached window in a deck without the sensor, and the loop bench's settling run uses a controller built with an
8-cycle preset hold, since it starts at the tap.

## Controller registers

The controller (`rtl/twiq_ctrl.sv`) runs on clk62, the reference halved. Writes are taken from the third clk62
cycle after reset release, and read data appears one clk62 edge after the address.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CTRL | read/write | 0 enable (reset 1; 0 holds the preset), 1 restart (write 1), 2 trim enable (reset 1), 3 α trim polarity (reset 1: a high sense in quadrature mode steps the α code up), 4 band override (reset 0), 5 hold on loss (reset 0: a loss of lock restarts the preset and search; 1: the preset stays released and lock is declared again after three good windows) |
| 0x1 | STATUS | read, write 1 to clear bits 1 and 6 | 0 locked, 1 lock lost (sticky), 2 trim failure (any of the three flags in TRIM), 3 vhi_flag, 4 vlo_flag, 5 search done, 6 window fault (sticky), 7 preset |
| 0x2 | BAND | read/write | read: band in use; write: override band [4:0] |
| 0x3 | CODE | read/write | α code. Read: [7] forced, [6:0] signed code; write: [7] = 1 forces code [4:0] and holds this trim, [7] = 0 resumes it from the present code |
| 0x4, 0x5 | COUNT_LOW, COUNT_HIGH | read | feedback count of the last window, [7:0] and [9:8] |
| 0x6 | CODE_I | read/write | I pair trim code (ti, ti_sign), as CODE |
| 0x7 | CODE_Q | read/write | Q pair trim code (tq, tq_sign), as CODE |
| 0x8 | TRIM | read | 0 I pair failure, 1 Q pair failure, 2 α failure, [5:4] sensor mode |

After reset the controller holds the preset for 64 clk62 cycles, runs a binary band search of five 256-cycle
counts and then keeps the nearest of the chosen band and its two neighbours from 512-cycle counts. Lock is
declared after three successive 256-cycle windows within one count, and lost on an error of two counts or a
window flag held for 1 µs.

Three sign-sign trims start with the band search and keep running in lock. They take turns in the order I pair,
Q pair, α, with the sensor in the matching mode (01, 10 and 00). A turn begins with a wait of 16 clk62 cycles for
the sensor's averages, which the `MODE_WAIT` parameter sets, and then steps its code by one every 16 cycles. Each
step takes two successive decisions, which fall in opposite chop states, and moves only when both ask the same way.
A turn ends at its first reversal, at a step whose two decisions disagree, or at a step that the ±15 range stops.
A pair code is signed, with ti or tq holding the magnitude and ti_sign or tq_sign set for a negative code, and
sense high in a pair mode steps that code up. A forced code is skipped in the turns. A trim's failure flag is
raised when its code stands at ±15 and both decisions still ask for more in at least 8 of its last 16 steps, so
a code alternating between 14 and 15 is never flagged.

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
settling run outside CI; the long run is judged on its own rows (lock, lock_count and power). Only a last line of SIGNOFF PASS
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
