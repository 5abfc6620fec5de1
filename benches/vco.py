import numpy as np

import oscillator
import spicerun

CELLS = oscillator.CELLS
BANDS = range(oscillator.BANDS)
VCTRL = (0.4, 0.9, 1.4)
FINE = tuple(round(0.4 + 0.1 * step, 2) for step in range(11))
TARGET = 4.0e9


def overlap_pct(ranges):
    ordered = sorted(ranges, key=lambda pair: pair[0] + pair[1])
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

    # bands up at one voltage and down at the next, so that each run's kick suits the next
    points = [(band, vctrl) for index, vctrl in enumerate(VCTRL)
              for band in (BANDS if index % 2 == 0 else reversed(BANDS))]
    sweep = oscillator.sweep(env, points, "vco_sweep")
    supply = oscillator.supply_currents(env, "vco_sweep")
    table = {(row["band"], row["vctrl"]): row for row in sweep}

    ranges = []
    for band in BANDS:
        rows = [table[(band, vctrl)] for vctrl in VCTRL]
        frequencies = [row["f"] for row in rows]
        ranges.append((min(frequencies), max(frequencies)))
        kvco = (frequencies[2] - frequencies[0]) / (VCTRL[2] - VCTRL[0])
        amplitudes = [row["amplitude"] for row in rows]
        currents = [row["current"] for row in rows]
        print(f"info: band {band:2d}: " + " ".join(f"{f / 1e9:.4f}" for f in frequencies)
              + f" GHz at {' '.join(f'{v:g}' for v in VCTRL)} V, kvco {kvco / 1e6:.0f} MHz/V at 0.9 V from the outer points,"
              f" amplitude {min(amplitudes):.3f} to {max(amplitudes):.3f} V, current {np.mean(currents) * 1e3:.2f} mA")

    order = sorted(BANDS, key=lambda band: sum(ranges[band]))
    if order != list(BANDS):
        print("info: bands out of code order by frequency: " + " ".join(map(str, order)))

    # lock band: the one whose 0.9 V frequency is nearest the target
    lock = min(BANDS, key=lambda band: abs(table[(band, 0.9)]["f"] - TARGET))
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
