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

RESULTS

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
