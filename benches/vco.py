import numpy as np

import oscillator
import spicerun

CELLS = oscillator.CELLS
BANDS = range(oscillator.BANDS)
# frequency rises with vctrl in every band, so the ends of the range give each band's limits
VCTRL = (0.4, 1.4)
FINE = tuple(round(0.4 + 0.1 * step, 2) for step in range(11))
TARGET = 4.0e9


def overlap_pct(ranges):
    try:
        array = np.asarray(ranges, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("band ranges are not numeric") from error
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < 2:
        raise ValueError(f"need two or more (low, high) band ranges, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("band ranges hold non-finite values")

    ordered = sorted(array.tolist(), key=lambda pair: pair[0] + pair[1])
    least = None
    for (low_a, high_a), (low_b, high_b) in zip(ordered, ordered[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise ValueError("a band does not tune with vctrl")
        share = 100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower
        least = share if least is None else min(least, share)
    return least


def main():
    env = spicerun.environment()
    spicerun.announce(env, CELLS)

    # bands up at each end of the range, so that each run's kick suits the next; band 0 runs twice at the high
    # end, because its kick would otherwise be sized from the top band at the low end
    low, high = VCTRL
    points = [(band, low) for band in BANDS] + [(BANDS[0], high)] + [(band, high) for band in BANDS]
    sweep = oscillator.sweep(env, points, "vco_sweep")
    supply = oscillator.supply_currents(env, "vco_sweep")
    table = {(row["band"], row["vctrl"]): row for row in sweep}

    ranges = []
    for band in BANDS:
        rows = [table[(band, vctrl)] for vctrl in VCTRL]
        frequencies = [row["f"] for row in rows]
        ranges.append((min(frequencies), max(frequencies)))
        kvco = (frequencies[-1] - frequencies[0]) / (VCTRL[-1] - VCTRL[0])
        amplitudes = [row["amplitude"] for row in rows]
        currents = [row["current"] for row in rows]
        print(f"info: band {band:2d}: " + " ".join(f"{f / 1e9:.4f}" for f in frequencies)
              + f" GHz at {' '.join(f'{v:g}' for v in VCTRL)} V, kvco {kvco / 1e6:.0f} MHz/V between them,"
              f" amplitude {min(amplitudes):.3f} to {max(amplitudes):.3f} V, current {np.mean(currents) * 1e3:.2f} mA")

    order = sorted(BANDS, key=lambda band: sum(ranges[band]))
    if order != list(BANDS):
        print("info: bands out of code order by frequency: " + " ".join(map(str, order)))

    # lock band: the one whose range is centred nearest the target
    lock = min(BANDS, key=lambda band: abs(sum(ranges[band]) / 2 - TARGET))
    extra = [(lock, vctrl) for vctrl in FINE if vctrl not in VCTRL]
    fine = {row["vctrl"]: row["f"] for row in oscillator.sweep(env, extra, "vco_lock_band")}
    fine.update({vctrl: table[(lock, vctrl)]["f"] for vctrl in VCTRL})
    volts = np.array(FINE)
    frequencies = np.array([fine[vctrl] for vctrl in FINE])
    slopes = np.diff(frequencies) / np.diff(volts)
    print(f"info: lock band {lock}: kvco " + " ".join(f"{slope / 1e6:.0f}" for slope in slopes)
          + f" MHz/V in steps from {volts[0]:g} to {volts[-1]:g} V, {slopes.min() / 1e6:.0f} to {slopes.max() / 1e6:.0f}")
    if frequencies[0] <= TARGET <= frequencies[-1] and np.all(slopes > 0):
        crossing = float(np.interp(TARGET, frequencies, volts))
        segment = min(max(int(np.searchsorted(volts, crossing)) - 1, 0), len(slopes) - 1)
        print(f"info: 4.0 GHz in band {lock} at vctrl {crossing:.3f} V, kvco {slopes[segment] / 1e6:.0f} MHz/V")
    else:
        print(f"info: 4.0 GHz not reached monotonically in band {lock}")

    amplitudes = [row["amplitude"] for row in sweep]
    currents = [row["current"] for row in sweep]
    rest = -supply["vsupply"] - supply["vcore"] - supply["vdivider"]
    print(f"info: tank amplitude {min(amplitudes):.3f} to {max(amplitudes):.3f} V differential peak")
    print(f"info: vco current {min(currents) * 1e3:.2f} to {max(currents) * 1e3:.2f} mA, "
          f"bias and vref {rest * 1e3:.3f} mA at the operating point, "
          f"power {(np.mean(currents) + rest) * env['vdd'] * 1e3:.2f} mW")

    spicerun.figure("fmin_ghz", min(low for low, _ in ranges) / 1e9)
    spicerun.figure("fmax_ghz", max(high for _, high in ranges) / 1e9)
    spicerun.figure("overlap_pct", overlap_pct(ranges))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, KeyError, OSError) as error:
        spicerun.fail(str(error))
