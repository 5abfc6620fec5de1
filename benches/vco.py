import numpy as np

import measure
import spicerun

CELLS = ["vco", "bias", "vref", "div2"]
BANDS = range(32)
VCTRL = (0.4, 0.9, 1.4)
FINE = tuple(round(0.4 + 0.1 * step, 2) for step in range(11))
TARGET = 4.0e9
STEP = 4e-12
SETTLE = 1.8e-9
STOP = 3.8e-9

# pi model of the off-chip coil: 2 nH, Q = 10 at 4 GHz, 50 fF each end
COIL = """
lcoil lp coil 2n
rcoil coil ln 5.03
clp lp vss 50f
cln ln vss 50f
"""


# the divider loads the tank; its outputs see about the corrector's input
LOAD = """xdivider vdd_divider vss lp ln ip in qp qn ibias_div div2
cip ip vss 20f
cin in vss 20f
cqp qp vss 20f
cqn qn vss 20f"""


def deck(env, points, title):
    vdd = env["vdd"]
    lines = [f"vco bench: {title}", spicerun.includes(env), ".options method=trap",
             f"vsupply vdd vss {vdd}", "vcore vdd vdd_vco 0", "vdivider vdd vdd_divider 0",
             "vground vss 0 0", "vcontrol vctrl vss 0.9",
             "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
             "xpump ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             "xvref vdd vss vctrl preset presetb vpre vlo vhi vvar2 vvar1 vvar0 vref",
             "vpreset preset_drive vss 0", "rpreset preset_drive preset 1k",
             f"vpresetb presetb_drive vss {vdd}", "rpresetb presetb_drive presetb 1k",
             "xvco vdd_vco vss lp ln vctrl band4 band3 band2 band1 band0 vvar2 vvar1 vvar0 nbias vco",
             LOAD, COIL]
    for bit in range(5):
        lines += [f"vband{bit} band{bit}_drive vss 0", f"rband{bit} band{bit}_drive band{bit} 1k"]

    # a short current kick starts the tank from its balanced operating point
    lines += ["ikick vss lp pulse(0 8m 10p 10p 10p 100p)", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata supply.txt i(vsupply) i(vcore) i(vdivider)"]
    for index, (band, vctrl) in enumerate(points):
        lines += [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"alter vcontrol dc={vctrl}", f"tran {STEP} {STOP} {SETTLE} {STEP}",
                  f"wrdata point{index}.txt v(lp) v(ln) i(vcore)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_points(env, points, title):
    spicerun.run(deck(env, points, title), title, env["dir"])
    results = []
    for index, (band, vctrl) in enumerate(points):
        table = measure.load_table(env["dir"] / f"point{index}.txt")
        time = table["time"]
        difference = table["v(lp)"] - table["v(ln)"]
        try:
            frequency = measure.frequency(time, difference, 0.0)
        except ValueError as error:
            raise ValueError(f"band {band} at {vctrl} V does not oscillate: {error}") from error
        amplitude = (difference.max() - difference.min()) / 2
        current = np.mean(table["i(vcore)"])
        results.append({"band": band, "vctrl": vctrl, "f": frequency, "amplitude": amplitude, "current": current})
    return results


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

    sweep = measure_points(env, [(band, vctrl) for band in BANDS for vctrl in VCTRL], "vco_sweep")
    supply = measure.load_table(env["dir"] / "supply.txt")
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
    fine = {row["vctrl"]: row["f"] for row in measure_points(env, extra, "vco_lock_band")}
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
    rest = -supply["i(vsupply)"][0] - supply["i(vcore)"][0] - supply["i(vdivider)"][0]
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
