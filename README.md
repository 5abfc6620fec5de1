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

Every figure below is from a schematic simulation (no layout is drawn yet) of the commit that carries this
README, run by the bench named in each row at the corners of `signoff/twiq.limits.toml`: tt (1.8 V, 27 °C), ss
(1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). Rows of the behavioural model, the
controller and its flow are not built yet and stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VCO lowest frequency, all bands, 0.4 to 1.4 V, -40/27/125 °C | ≤ 3.92 GHz | 3.594 to 3.636 | 3.484 to 3.519 | 3.687 to 3.731 | `vco` |
| VCO highest frequency | ≥ 4.08 GHz | 4.452 to 4.529 | 4.423 to 4.508 | 4.464 to 4.532 | `vco` |
| least overlap of adjacent bands | ≥ 50 % | 88.2 | 84.6 | 90.4 | `vco` |
| worst reference-to-feedback edge error, last 10 of 60 reference cycles after a 200 ps step | ≤ 50 ps | 26.6 | 10.1 | 30.4 | `loop` |
| VCO cycles in each of those reference cycles | 32 | 32 | 32 | 32 | `loop` |
| whole IP supply power, serializer loads on a separate supply | ≤ 45 mW | 18.1 | 15.6 | 20.7 | `loop` |
| reference spur at the VCO output | ≤ -40 dBc | -72.1 | -70.9 | -74.7 | `pump` |
| vctrl drift with preset asserted, fb 5 % off (own row) | ≤ 5 mV | 3e-5 | 8e-6 | 3e-4 | `pump` |
| loop-filter pole over zero, vctrl node counted (own row) | ≥ 15 | 24.4 | 28.2 | 21.1 | `pump` |
| wrong window-flag decisions, -40 and 125 °C (own row) | 0 | 0 | 0 | 0 | `window` |
| spacing error after trim, 5 mismatch samples | ≤ 1.5° | 1.00 to 2.16 | not run | not run | `quadrature` |
| spacing error at code 0 (printed) | | 1.09 to 1.76 | not run | not run | `quadrature` |
| spacing change with the sensor attached (own row) | ≤ 0.1° | 0.010 to 0.140 | not run | not run | `quadrature` |

The VCO figures are from the vco bench at every corner at -40, 27 and 125 °C, the pump figures from the pump
bench at each corner with the div2 cell on the tank, and the window figures from the window bench at each corner
at -40 and 125 °C. The loop figures are from the whole transistor IP (all 13 cells) in one settling run a corner, tt 40 CPU-minutes, ss 38 CPU-minutes, ff 41 CPU-minutes for the bench, of which the settling run is most. The quadrature figures are from tt mismatch samples 1 to 5 of the quadrature bench. Its ss and
ff samples were not run in full before this commit: without mismatch the bench gives 0.39 ° after trim at ss and
0.46 ° at ff. The untrimmable I to Ib and Q to Qb skew of the clock buffers' mismatch (up to 1.6 °) and the sensor's
own offset (about 0.5 ° sigma) keep the spacing row open.

The whole-IP settling run takes 38 to 41 CPU-minutes a corner, over the 30 minutes that the split into a
behavioural settling run and ten transistor cycles would allow; that split needs the model, which is not built
yet. `doc/plots/lock_tt.png` (vctrl and the edge error of the tt loop run) is written by `doc/plots/plot_lock.py`
from that run's `settle.dat`.

## Use

Set-up and the main build (Python packages, every cell netlisted from its schematic):

    make setup all

Tests (pytest, then the whole sign-off run on `signoff/twiq.toml`, which prints `signoff/pending` first):

    make test

`.ci/run` runs these two on a fresh machine. The project needs `signoff`, the sign-off command of this workplace,
on PATH, together with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is a sign-off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bias, vref, pfd, cp, lf, vco, div2, vsum, idac, cml2cmos, tspc, xorpd, comp) |
| `spice/` | hand-written levels above them: div16, qgen, sensor and the IP `twiq` |
| `benches/` | command benches run by `signoff` and the measurement functions they share |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement functions, with their inputs in `tests/cases/` |
| `doc/` | design review, design notes, attempt records and plots |
