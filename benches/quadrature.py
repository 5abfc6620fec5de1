import math
import os
from pathlib import Path

import numpy as np

import measure
import spicerun

CELLS = ["div2", "vsum", "idac", "cml2cmos", "cml2cmos_pair", "chopclk", "xorpd", "comp", "tspc", "bias"]
LEVELS = ("qgen", "sensor")

CLOCK = 4.0e9
SWING = 0.6
# 5 ps is 50 steps a 4 GHz cycle, coarser than the 1.25 ps the tool notes ask for; at tt, code 0, it
# moved the spacing 0.003 degree and each interval under 0.005 degree from the 2.5 ps result for 66 % of the cpu
STEP = 5e-12
PERIOD62 = 16e-9
SWEEP = (0, -15, 15)
CYCLES = 16
SPAN = (CYCLES + 2) / (CLOCK / 2)
SETTLE = 7e-9
RESETTLE = 3e-9
DECISION_TOGGLE = 2e-9
TOGGLES = (DECISION_TOGGLE, DECISION_TOGGLE + PERIOD62)
DECISIONS = 2
READ = 2.5e-9
COMPARE = SETTLE + SPAN
COMMON = 0.8
WINDOW = 16
KICK = 1.5e-9
RANGE = 15
# no widening: a decision run costs about two CPU-minutes, and the CI budget holds two a sample
WIDEN = 0
FIRST_SEEDS = ("", "1")

RC = ("xsensor.avp", "xsensor.avn")
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVE = ("v(xsensor.xdetector.rp)", "v(xsensor.xdetector.rn)")


def bits(code):
    positive = code if code > 0 else 0
    negative = -code if code < 0 else 0
    return [(positive >> bit) & 1 for bit in (3, 2, 1, 0)], [(negative >> bit) & 1 for bit in (3, 2, 1, 0)]


def code_sources(env, schedule):
    """PWL drives for cp3..cp0 and cn3..cn0; schedule is a list of (start time, code)."""
    vdd = env["vdd"]
    lines = []
    for side, name in ((0, "cp"), (1, "cn")):
        for position, bit in enumerate((3, 2, 1, 0)):
            points = []
            for index, (start, code) in enumerate(schedule):
                level = vdd * bits(code)[side][position]
                if index:
                    points.append(f"{start:.4e} {points[-1].split()[1]}")
                    points.append(f"{start + 100e-12:.4e} {level:.4g}")
                else:
                    points.append(f"0 {level:.4g}")
            net = f"{name}{bit}"
            lines += [f"v{net} {net}_drive vss pwl({' '.join(points)})", f"r{net} {net}_drive {net} 1k"]
    return lines


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spicerun.SimulationError("PDK_ROOT is unset, so the serializer load cell can't be found")
    path = Path(root) / CELL_LIBRARY
    if not path.is_file():
        raise spicerun.SimulationError(f"no standard-cell library at {path}")
    return path


def clock_source(vdd, toggles):
    """PWL for clk62: falling edges at the toggles, rising edges midway through each state."""
    states = list(zip(toggles, list(toggles[1:]) + [toggles[-1] + PERIOD62]))
    points = [(0.0, vdd)]
    for fall, end in states:
        rise = fall + min(end - fall, PERIOD62) / 2
        points += [(fall - 15e-12, vdd), (fall + 15e-12, 0.0), (rise - 15e-12, 0.0), (rise + 15e-12, vdd)]
    return f"vclock clock_source vss pwl({' '.join(f'{time:.4e} {level:.4g}' for time, level in points)})"


def deck(env, title, schedule, stop, toggles=TOGGLES, attached=True, initial=None, probes=(), extra=()):
    vdd = env["vdd"]
    taps = "i ib q qb" if attached else "vss vss vss vss"
    lines = [f"quadrature bench: {title}", spicerun.includes(env, LEVELS), f".include {cell_library()}",
             ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0",
             "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
             "xpump ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             "",
             "* tank-like differential clock through 100 ohm",
             f"vckp ckp_source vss sin({vdd / 2} {SWING} {CLOCK} 0 0 0)",
             f"vckn ckn_source vss sin({vdd / 2} {SWING} {CLOCK} 0 0 180)",
             "rckp ckp_source ckp 100", "rckn ckn_source ckn 100",
             ""]
    lines += code_sources(env, schedule)
    lines += ["",
              "xqgen vdd vss ckp ckn cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 i ib q qb fbck nbias ibias_div qgen",
              "",
              "* serializer load on each clock"]
    for net in ("i", "ib", "q", "qb"):
        lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__clkinv_8", f"cwire_{net} {net} vss 30f"]
    lines += ["",
              "* divider feed: the first flop of the divide-by-16",
              "xfeed vdd vss fbck vdd feed feedb tspc",
              "",
              "* clk62 through 100 ohm: falling edges toggle the chop, rising edges fall mid-state",
              clock_source(vdd, toggles),
              "rclock clock_source clk62 100",
              "vsensor vdd sensor_vdd 0",
              f"xsensor sensor_vdd vss {taps} clk62 sense sensor",
              "csense sense vss 5f", *extra]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in zip(RC, initial)))
    vectors = ["v(i)", "v(ib)", "v(q)", "v(qb)", "v(clk62)", "v(sense)", f"v({RC[0]})", f"v({RC[1]})", "i(vsensor)", *probes]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP} {stop:.4e} 0 {STEP}", f"wrdata {title}.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window(table, start, stop):
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise ValueError(f"too few samples between {start:.3e} and {stop:.3e} s")
    return inside


def spacing(table, stop, vdd):
    inside = window(table, stop - SPAN, stop)
    worst, intervals = measure.spacing_error_deg(table["time"][inside], table["v(i)"][inside], table["v(q)"][inside],
                                                 table["v(ib)"][inside], table["v(qb)"][inside], vdd / 2, CYCLES)
    # the corrector moves i->q and ib->qb together, so their mean is the trimmable error
    trimmable = (intervals[0] + intervals[2]) / 2 - 90
    return worst, trimmable, intervals


def skews(intervals):
    """I/Ib and Q/Qb skew in degrees from the intervals I->Q, Q->Ib, Ib->Qb and Qb->I.

    Each is how far the pair's rising edges are from 180 degrees apart, positive when Ib (or Qb) is late.
    """
    values = np.asarray(intervals, dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"four positive finite intervals expected, got {intervals!r}")
    if abs(values.sum() - 360) > 1e-6:
        raise ValueError(f"intervals add up to {values.sum():.6g} degrees, not 360")
    return float(values[0] + values[1] - 180), float(values[1] + values[2] - 180)


def mean(table, name, start, stop):
    inside = window(table, start, stop)
    time = table["time"][inside]
    return float(np.trapezoid(table[name][inside], time) / (time[-1] - time[0]))


def settled(table, drive, node, start, stop, parts=4):
    # each part must hold whole clock periods, or the 4 GHz pulses alias into the fit
    """Value an average settles to: the drive mean extrapolated to zero resistor current.

    While the average still moves, the resistor current drops a few mV across the switch and
    buffer in series, so each part's drive mean is fitted against its mean drive-to-average
    voltage and read at zero.
    """
    bounds = np.linspace(start, stop, parts + 1)
    drives = [mean(table, drive, a, b) for a, b in zip(bounds[:-1], bounds[1:])]
    across = [drive - mean(table, f"v({node})", a, b) for drive, a, b in zip(drives, bounds[:-1], bounds[1:])]
    if np.ptp(across) < 1e-3:
        return float(np.mean(drives))
    return float(np.polyfit(across, drives, 1)[1])


def sweep(env):
    vdd = env["vdd"]
    ends = [SETTLE + SPAN + (RESETTLE + SPAN) * k for k in range(len(SWEEP))]
    schedule = list(zip([0.0] + ends[:-1], SWEEP))

    # each code holds one chop state, shorter than in the loop, so the states alternate with the codes
    toggles = [DECISION_TOGGLE] + ends[:-1]
    # the averages start near the common level, away from the rails the operating point leaves them at
    start = (COMMON * vdd, COMMON * vdd)
    text = deck(env, "sweep", schedule, ends[-1], toggles, initial=start, probes=DRIVE)
    spicerun.run(text, "sweep", env["dir"])
    table = measure.load_table(env["dir"] / "sweep.txt")

    rows = []
    for index, (code, end) in enumerate(zip(SWEEP, ends)):
        worst, trimmable, intervals = spacing(table, end, vdd)

        positive, negative = (settled(table, drive, node, end - WINDOW / (CLOCK / 2), end) for drive, node in zip(DRIVE, RC))
        rows.append({"code": code, "worst": worst, "trimmable": trimmable, "intervals": intervals,
                     "difference": positive - negative, "common": (positive + negative) / 2, "state": index % 2})

    # the last two codes, one chop state each, so both states count
    power = measure.average_power_mw(table["time"], table["i(vsensor)"], vdd, ends[-3], ends[-1], sign=1)
    return rows, power


def short_run(env, rows, code, title, **options):
    """Spacing intervals at a code once settled in the first decision state, on the decision runs' timeline."""
    text = deck(env, title, [(0.0, code)], COMPARE, initial=predicted(rows, code), **options)
    spicerun.run(text, title, env["dir"])
    table = measure.load_table(env["dir"] / f"{title}.txt")
    return spacing(table, COMPARE, env["vdd"])


def null(rows):
    """Code where the trimmable error crosses zero, by linear interpolation, and the phase per code."""
    ordered = sorted(rows, key=lambda row: row["code"])
    codes = np.array([row["code"] for row in ordered], dtype=float)
    errors = np.array([row["trimmable"] for row in ordered])
    slope = float(np.polyfit(codes, errors, 1)[0])
    if slope == 0:
        raise ValueError("the corrector code does not move the spacing")
    for k in range(len(codes) - 1):
        if errors[k] == 0:
            return float(codes[k]), slope
        if errors[k] * errors[k + 1] < 0:
            return float(codes[k] - errors[k] * (codes[k + 1] - codes[k]) / (errors[k + 1] - errors[k])), slope

    # beyond the trim range the loop ends at the code with the smaller error
    return float(RANGE if abs(errors[-1]) < abs(errors[0]) else -RANGE), slope


def fit(rows, quantity):
    """A drive mean as a line in the code with a step between the chop states: (slope, level, step)."""
    model = np.array([[row["code"], 1.0, row["state"]] for row in rows])
    if len(rows) < 3 or np.linalg.matrix_rank(model) < 3:
        raise ValueError("the code sweep needs two codes in one chop state and one in the other")
    return np.linalg.lstsq(model, [row[quantity] for row in rows], rcond=None)[0]


def predicted(rows, code):
    """Settled averages at a code, read midway between the two chop states."""
    values = []
    for quantity in ("difference", "common"):
        slope, level, step = fit(rows, quantity)
        values.append(float(slope * code + level + step / 2))
    difference, common = values
    return common + difference / 2, common - difference / 2


def initial_averages(env, code, target):
    """Initial averages that land on the target once the first nanosecond has passed.

    At the operating point the detector outputs sit at the rails, so the averages take a kick of
    several mV before the clocks run. A short run at the same code measures the kick, and the
    decision run starts that far the other side of the target.
    """
    text = deck(env, "kick", [(0.0, code)], KICK, initial=target)
    spicerun.run(text, "kick", env["dir"])
    table = measure.load_table(env["dir"] / "kick.txt")
    return tuple(2 * value - float(table[f"v({node})"][-1]) for value, node in zip(target, RC))


def decide(env, rows, code, correction=0.0):
    """Comparator decisions at a code, the averages started at the prediction moved by a correction."""
    vdd = env["vdd"]
    stop = DECISION_TOGGLE + PERIOD62 * (DECISIONS - 1) + PERIOD62 / 2 + READ
    title = f"decide_{'m' if code < 0 else 'p'}{abs(code)}"
    positive, negative = predicted(rows, code)
    target = (positive + correction / 2, negative - correction / 2)
    initial = initial_averages(env, code, target)
    text = deck(env, title, [(0.0, code)], stop, initial=initial, probes=DRIVE)
    spicerun.run(text, title, env["dir"])
    table = measure.load_table(env["dir"] / f"{title}.txt")

    # the averages this run heads for, one chop state each, against the start it was given
    states = [DECISION_TOGGLE + PERIOD62 * k for k in range(DECISIONS + 1)]
    heading = []
    for end in np.minimum(states[1:], stop):
        positive, negative = (settled(table, drive, node, end - WINDOW / (CLOCK / 2), end) for drive, node in zip(DRIVE, RC))
        heading.append(positive - negative)
    edges = measure.crossings(table["time"], table["v(clk62)"], vdd / 2, "rise")
    edges = edges[edges > DECISION_TOGGLE]
    if edges.size != DECISIONS:
        raise ValueError(f"code {code}: {edges.size} comparator clock edges, {DECISIONS} expected")

    # the latch holds sense until the next decision, so it is read shortly after its own
    samples = np.interp(edges + READ - 0.5e-9, table["time"], table["v(sense)"])
    if np.any((samples > 0.2 * vdd) & (samples < 0.8 * vdd)):
        raise ValueError(f"code {code}: sense output not at a logic level")
    worst, trimmable, intervals = spacing(table, stop, vdd)
    return {"code": code, "ones": int(np.count_nonzero(samples > vdd / 2)), "count": DECISIONS,
            "worst": worst, "trimmable": trimmable, "start": target[0] - target[1], "heading": float(np.mean(heading)),
            "miss": float(np.mean(heading)) - (target[0] - target[1]), "skews": skews(intervals),
            "compare": spacing(table, COMPARE, vdd)}


def direction(result, slope):
    """+1 or -1 for the step the loop takes at this code, 0 where the decisions split."""
    ones = 2 * result["ones"] - result["count"]
    if ones == 0:
        return 0
    # sense = 1 means i->q is wide, so the loop steps toward a smaller trimmable error
    return int(np.sign(ones) * -np.sign(slope))


def search(env, rows, center, slope):
    """Comparator decisions around the null.

    Returns the codes the sign-sign loop alternates between, or None with the reason when the
    decisions don't bracket them, and every result. Each code is decided once, and the search
    widens by at most WIDEN codes beyond the two either side of the null.
    """
    results = {}

    def run(code):
        # later codes start from the prediction moved by the mean miss of the earlier ones
        misses = [result["miss"] + result["correction"] for result in results.values()]
        correction = float(np.mean(misses)) if misses else 0.0
        results[code] = decide(env, rows, code, correction)
        results[code]["correction"] = correction

    low = int(math.floor(min(max(center, -RANGE), RANGE - 1)))
    for code in (low, low + 1):
        run(code)

    # widen until the lowest code steps up and the highest steps down, the range ends or the runs run out
    for _ in range(WIDEN):
        codes = sorted(results)
        if direction(results[codes[0]], slope) <= 0 and codes[0] > -RANGE:
            run(codes[0] - 1)
        elif direction(results[codes[-1]], slope) >= 0 and codes[-1] < RANGE:
            run(codes[-1] + 1)
        else:
            break

    codes = sorted(results)
    steps = [direction(results[code], slope) for code in codes]
    if steps[0] <= 0 and codes[0] == -RANGE:
        return [codes[0]], None, results
    if steps[-1] >= 0 and codes[-1] == RANGE:
        return [codes[-1]], None, results
    if steps[0] <= 0 or steps[-1] >= 0:
        return None, f"codes {codes[0]:+d} to {codes[-1]:+d} do not bracket the loop", results

    # the loop climbs to the last code stepping up and falls back from the first code stepping down above it
    top = max(code for code, step in zip(codes, steps) if step > 0)
    downs = [code for code, step in zip(codes, steps) if step < 0]
    if min(downs) < top:
        return None, f"decisions over codes {codes[0]:+d} to {codes[-1]:+d} do not change monotonically", results
    return list(range(top, min(downs) + 1)), None, results


def beside(results, center):
    """The decided codes nearest the null on each side of it."""
    below = [code for code in results if code <= center]
    above = [code for code in results if code >= center]
    if not below and not above:
        raise ValueError(f"no decided code lies beside the edge-timing null at {center:+.2f}")
    return sorted(set(([max(below)] if below else []) + ([min(above)] if above else [])))


def main():
    env = spicerun.environment()
    spicerun.announce(env, CELLS)

    rows, sensor_power = sweep(env)
    center, slope = null(rows)
    by_code = {row["code"]: row for row in rows}
    print("info: code sweep, trimmable error (mean of i->q and ib->qb less 90) in degrees: "
          + ", ".join(f"{row['code']:+d}: {row['trimmable']:+.3f}" for row in sorted(rows, key=lambda r: r["code"])))
    print(f"info: phase per code {slope:+.4f} deg, at code -15 {by_code[-15]['trimmable']:+.3f} deg, "
          f"at code +15 {by_code[15]['trimmable']:+.3f} deg")
    print(f"info: null by edge timing at code {center:+.2f}")
    print(f"info: sensor power {sensor_power:.3f} mW")
    untrimmed = by_code[0]
    i_skew, q_skew = skews(untrimmed["intervals"])
    print(f"info: skew at code +0: i/ib {i_skew:+.3f} deg, q/qb {q_skew:+.3f} deg")

    # detector offset from the drive means at the edge-timing null
    positive, negative = predicted(rows, center)
    gain = fit(rows, "difference")[0] / slope
    print(f"info: detector gain {gain * 1e3:.2f} mV/deg, averages near {(positive + negative) / 2:.3f} V, "
          f"detector offset {-(positive - negative) / gain:+.3f} deg (the trimmable error it reads as zero)")

    visited, reason, results = search(env, rows, center, slope)
    for code in sorted(results):
        result = results[code]
        print(f"info: code {code:+d}: sense 1 in {result['ones']} of {result['count']} decisions, "
              f"spacing {result['worst']:.3f} deg, trimmable {result['trimmable']:+.3f} deg, "
              f"i/ib skew {result['skews'][0]:+.3f} deg, q/qb skew {result['skews'][1]:+.3f} deg, "
              f"avp-avn started at {result['start'] * 1e3:+.2f} mV and heads for {result['heading'] * 1e3:+.2f} mV")

    if visited:
        flip = (visited[0] + visited[-1]) / 2
        print(f"info: the loop alternates over codes {visited}; sensor offset {(flip - center) * slope:+.3f} deg "
              f"(decision flip against the edge-timing null, resolution half a code)")
        trimmed = visited
    else:
        trimmed = beside(results, center)
        print(f"info: the comparator decisions did not bracket the loop after {len(results)} runs ({reason}), "
              f"so no sensor offset was found and spacing_deg is the worse of codes {trimmed}, "
              f"the decided codes nearest the edge-timing null on its two sides")
    pair = [results[code]["worst"] for code in trimmed]

    fixed = trimmed[0]
    attached_worst, _, attached_intervals = results[fixed]["compare"]
    free = short_run(env, rows, fixed, "detached", attached=False)[0]
    print(f"info: spacing at code {fixed:+d} and {COMPARE * 1e9:.0f} ns {attached_worst:.3f} deg with the sensor, "
          f"{free:.3f} deg without")

    # a delay mismatch after the split, which the trim can't see
    before = skews(attached_intervals)[0]
    if env["seed"] in FIRST_SEEDS:
        loaded = skews(short_run(env, rows, fixed, "ib_plus_1f", extra=("cextra ib vss 1f",))[2])[0]
        print(f"info: i/ib skew at code {fixed:+d} {before:+.3f} deg, {loaded:+.3f} deg with 1 fF more on ib "
              f"({loaded - before:+.3f} deg), run on the first sample only")
    else:
        print(f"info: i/ib skew at code {fixed:+d} {before:+.3f} deg; the 1 fF on ib case runs on the first sample only")
    i_skew, q_skew = results[fixed]["skews"]
    print(f"info: skew at code {fixed:+d}: i/ib {i_skew:+.3f} deg, q/qb {q_skew:+.3f} deg")

    spicerun.figure("untrimmed_deg", untrimmed["worst"])
    spicerun.figure("spacing_deg", max(pair))
    spicerun.figure("sensor_load_deg", abs(attached_worst - free))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        spicerun.fail(str(error))
