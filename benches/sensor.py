import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spicerun  # noqa: E402

CELLS = ["chopclk", "xorpd", "comp", "tspc"]
LEVELS = ("sensor",)
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PERIOD = 500e-12
CHOP = 16e-9
EDGE = 40e-12
SOURCE = 150.0
STEP = 5e-12
TAPS = ("i", "q", "ib", "qb")
DEGREES = 360.0 / PERIOD

# the first rising edge of I at the source; the others follow a quarter period apart
FIRST = 100e-12
# clk62 falls (chop toggles) this long after the I edge that starts the run's second nanosecond
CHOP_PHASE = 1.0e-9 + FIRST + 60e-12

MODES = {"quadrature": (0, 0), "i_pair": (0, 1), "q_pair": (1, 0)}
DRIVES = ("v(xsensor.rp)", "v(xsensor.rn)")
AVERAGES = ("v(xsensor.avp)", "v(xsensor.avn)")
CLOCKS = tuple(f"v({tap})" for tap in TAPS)


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spicerun.SimulationError("PDK_ROOT is unset, so the serializer load cell can't be found")
    path = Path(root) / CELL_LIBRARY
    if not path.is_file():
        raise spicerun.SimulationError(f"no standard-cell library at {path}")
    return path


def clock_source(name, rise, fall, vdd):
    """A 2 GHz pulse whose rising edge starts at rise and falling edge at fall (mid-edge times less half an edge)."""
    width = (fall - rise) % PERIOD - EDGE
    return f"v{name} {name}_source vss pulse(0 {vdd} {rise:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {PERIOD:.6e})"


def deck(env, mode="quadrature", rise=(0, 0, 0, 0), fall=(0, 0, 0, 0), chop_phase=CHOP_PHASE, stop=37e-9,
         extra="", vectors=None, title="sensor bench"):
    """The block deck: four clocks with rising and falling edges moved by rise and fall (seconds, in the order
    i, q, ib, qb), clk62, the mode bits and the sensor, run for stop and written to sensor.txt."""
    vdd = env["vdd"]
    bits = MODES[mode]
    lines = [title, spicerun.includes(env, LEVELS), f".include {cell_library()}", ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0", "", "* clocks through the source impedance, each with the serializer load"]
    for index, tap in enumerate(TAPS):
        start = FIRST + index * PERIOD / 4
        lines.append(clock_source(tap, start + rise[index], start + PERIOD / 2 + fall[index], vdd))
        lines += [f"r{tap} {tap}_source {tap} {SOURCE:g}",
                  f"xload_{tap} {tap} vss vss vdd vdd load_{tap} sky130_fd_sc_hd__clkinv_8", f"cwire_{tap} {tap} vss 30f"]
    low = CHOP / 2 - 50e-12
    lines += ["", "* clk62 through 100 ohm, falling first at chop_phase",
              f"vclock clock_source vss pulse({vdd} 0 {chop_phase - 25e-12:.6e} 50p 50p {low:.6e} {CHOP:.6e})",
              "rclock clock_source clk62 100",
              f"vmode1 mode1 vss {vdd * bits[0]}", f"vmode0 mode0 vss {vdd * bits[1]}",
              "vsensor vdd sensor_vdd 0",
              "xsensor sensor_vdd vss i ib q qb clk62 mode1 mode0 sense sensor",
              "csense sense vss 5f", extra,
              f".ic {AVERAGES[0]}={0.48 * vdd:.4f} {AVERAGES[1]}={0.48 * vdd:.4f}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3e} {stop:.6e}",
              f"wrdata sensor.txt {' '.join(vectors or (*CLOCKS, *DRIVES, *AVERAGES, 'v(sense)', 'v(clk62)', 'v(xsensor.sa)', 'i(vsensor)'))}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising(t, v, level):
    return np.asarray(measure.crossings(t, v, level, "rise"))


def interval_error(t, clocks, level, mode, begin, end):
    """Rising-edge measure of the compared intervals over [begin, end], in seconds: the mean of I->Q and Ib->Qb less
    a quarter period (quadrature), or half of I->Ib less Ib->I (i_pair), or of Q->Qb less Qb->Q (q_pair)."""
    edges = [rising(t, v, level) for v in clocks]
    edges = [e[(e >= begin) & (e <= end)] for e in edges]
    count = min(len(e) for e in edges) - 1
    if count < 4:
        raise ValueError(f"only {count + 1} rising edges of a clock between {begin:.3e} and {end:.3e} s")
    first = edges[0][0]
    # each clock's first edge at or after the first I edge, then whole periods
    aligned = []
    for e in edges:
        e = e[e >= first]
        aligned.append(e[:count])
    i, q, ib, qb = (np.asarray(e[:count]) for e in aligned)
    if not all(len(e) == count for e in (i, q, ib, qb)):
        raise ValueError("clock edges can't be paired over the window")
    iq, qib, ibqb, qbi = q - i, ib - q, qb - ib, None
    spans = {"iq": iq, "qib": qib, "ibqb": ibqb}
    for name, span in spans.items():
        if np.any(span <= 0) or np.any(span >= PERIOD):
            raise ValueError(f"the {name} interval leaves (0, {PERIOD:.3e}) s, so the clocks are out of order")
    if mode == "quadrature":
        return float(np.mean((iq + ibqb) / 2 - PERIOD / 4))
    if mode == "i_pair":
        return float(np.mean(iq + qib - PERIOD / 2))
    if mode == "q_pair":
        return float(np.mean(qib + ibqb - PERIOD / 2))
    raise ValueError(f"unknown mode {mode}")


def rotations(t, select, level):
    """Times of every change of the retimed chop state."""
    return np.sort(np.concatenate([measure.crossings(t, select, level, "rise"),
                                   measure.crossings(t, select, level, "fall")]))


def drive_difference(t, rp, rn, begin, end):
    """Time mean of rp - rn over [begin, end]."""
    t = np.asarray(t)
    keep = (t >= begin) & (t <= end)
    if keep.sum() < 10 or end <= begin:
        raise ValueError(f"no samples between {begin:.3e} and {end:.3e} s")
    tk, diff = t[keep], (np.asarray(rp) - np.asarray(rn))[keep]
    return float(np.sum((diff[1:] + diff[:-1]) / 2 * np.diff(tk)) / (tk[-1] - tk[0]))


def chop_window(times, first_after=0.0):
    """The span from a rotation to the rotation two later (one state of each kind), starting with the first rotation
    after first_after."""
    times = np.asarray(times)
    times = times[times > first_after]
    if len(times) < 3:
        raise ValueError(f"{len(times)} rotations after {first_after:.3e} s, so no whole chop period")
    return float(times[0]), float(times[2])


def null(points):
    """The measured interval error at which the drive difference is zero, and the gain, from two (error, difference)
    points."""
    (x0, d0), (x1, d1) = points
    if x1 == x0 or d1 == d0:
        raise ValueError("the two runs give no slope")
    gain = (d1 - d0) / (x1 - x0)
    return x0 - d0 / gain, gain


# rp is the drive sum seen through the series resistor, so it carries a third of the average (four 120 um
# resistors in parallel against one of 60 um); that share is taken out before the drives are compared
SHARE = 1.0 / 3.0


def settled_difference(t, table, begin, end):
    """The time mean of the drive sum's difference over [begin, end] with the averages' share removed, in volts."""
    drive = drive_difference(t, table[DRIVES[0]], table[DRIVES[1]], begin, end)
    average = drive_difference(t, table[AVERAGES[0]], table[AVERAGES[1]], begin, end)
    return (drive - SHARE * average) / (1 - SHARE)


def late(mode, amount):
    """Rising-edge shifts that lengthen the compared interval by amount (seconds)."""
    return {"quadrature": (0, amount, 0, amount), "i_pair": (0, 0, amount, 0), "q_pair": (0, 0, 0, amount)}[mode]


def run_point(env, name, mode, rise=(0, 0, 0, 0), fall=(0, 0, 0, 0), chop_phase=CHOP_PHASE, extra=""):
    """One run: the measured interval error, the settled drive difference over one chop period and the power."""
    text = deck(env, mode, rise=rise, fall=fall, chop_phase=chop_phase, extra=extra, title=f"sensor bench {name}")
    spicerun.run(text, name, env["dir"])
    table = measure.load_table(env["dir"] / "sensor.txt")
    (env["dir"] / "sensor.txt").rename(env["dir"] / f"{name}.txt")
    t, vdd = table["time"], env["vdd"]
    begin, end = chop_window(rotations(t, table["v(xsensor.sa)"], vdd / 2), chop_phase - 0.2e-9)
    error = interval_error(t, [table[clock] for clock in CLOCKS], vdd / 2, mode, begin, end)
    difference = settled_difference(t, table, begin, end)
    power = measure.average_power_mw(t, table["i(vsensor)"], vdd, begin, end, sign=1)
    return {"error": error, "difference": difference, "power": power}


def offset(env, mode, prefix="", extra="", chop_phase=CHOP_PHASE, gain=None):
    """The sensor's null against the edge-timing null (seconds of the compared interval) and the gain (V/s); with
    gain given, one run at no skew."""
    base = run_point(env, f"{prefix}{mode}", mode, chop_phase=chop_phase, extra=extra)
    if gain is None:
        step = run_point(env, f"{prefix}{mode}_late", mode, rise=late(mode, STEP_SKEW), fall=late(mode, STEP_SKEW),
                         chop_phase=chop_phase, extra=extra)
        zero, gain = null([(base["error"], base["difference"]), (step["error"], step["difference"])])
    else:
        zero = base["error"] - base["difference"] / gain
    return zero, gain, base["power"]


STEP_SKEW = 2e-12
UNITS = {"quadrature": ("deg", DEGREES), "i_pair": ("ps", 1e12), "q_pair": ("ps", 1e12)}


def report_offset(mode, zero, gain, tag=""):
    unit, scale = UNITS[mode]
    spicerun.figure(f"{mode}{tag}_offset_{unit}", zero * scale)
    print(f"info: {mode}{tag}: gain {gain * 1e-12 * 1e3:.3f} mV/ps")


def nominal_offsets(env, folder=None):
    """Nominal offsets of every mode at the corner of env, for the model's fit: degrees in quadrature mode and ps in
    the pair modes. Six runs, about 60 CPU-seconds each at tt."""
    if folder is not None:
        env = {**env, "dir": Path(folder)}
    result = {}
    for mode in MODES:
        zero, gain, power = offset(env, mode, prefix="fit_")
        result[mode] = zero * UNITS[mode][1]
    return result


def case_nominal(env):
    powers = []
    for mode in MODES:
        zero, gain, power = offset(env, mode)
        report_offset(mode, zero, gain)
        powers.append(power)
    spicerun.figure("power_mw", max(powers))


def comparator_offset(env):
    """The comparator's input offset (volts) at the averages' level, from a slow differential ramp: the mean of the
    inputs where its decisions change from low to high."""
    vdd = env["vdd"]
    level = 0.48 * vdd
    span, cycles = 6e-3, 48
    stop = cycles * CHOP
    lines = ["comparator offset", spicerun.includes(env, ()), ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0",
             f"vp inp vss pwl(0 {level - span / 2:.6f} {stop:.4e} {level + span / 2:.6f})",
             f"vn inn vss pwl(0 {level + span / 2:.6f} {stop:.4e} {level - span / 2:.6f})",
             f"vclock clock_source vss pulse(0 {vdd} {CHOP / 2:.4e} 50p 50p {CHOP / 2 - 50e-12:.4e} {CHOP:.4e})",
             "rclock clock_source clk vss 100".replace(" vss 100", " 100"),
             "xcomparator vdd vss inp inn clk out comp", "cout out vss 5f",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 10p {stop:.4e}", "wrdata comparator.txt v(inp) v(inn) v(clk) v(out)", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", "comparator", env["dir"])
    table = measure.load_table(env["dir"] / "comparator.txt")
    return decision_flip(table["time"], table["v(inp)"] - table["v(inn)"], table["v(clk)"], table["v(out)"], vdd / 2)


def decision_flip(t, difference, clock, out, level, settle=2e-9):
    """The input difference halfway between the last low and the first high decision, each read settle after a
    rising clock edge, for an input difference that rises through the run."""
    edges = np.asarray(measure.crossings(t, clock, level, "rise"))
    if len(edges) < 4:
        raise ValueError(f"only {len(edges)} clock edges")
    reads = edges + settle
    reads = reads[reads < t[-1]]
    decisions = np.interp(reads, t, out) > level
    inputs = np.interp(edges[:len(reads)], t, difference)
    if decisions[0] or not decisions[-1]:
        raise ValueError("the decisions do not start low and end high, so the ramp misses the offset")
    first_high = int(np.argmax(decisions))
    if not np.all(decisions[first_high:]) or np.any(decisions[:first_high]):
        raise ValueError("the decisions change more than once along the ramp")
    return float((inputs[first_high - 1] + inputs[first_high]) / 2)


def case_mismatch(env):
    comparator = comparator_offset(env)
    print(f"info: comparator offset {comparator * 1e3:+.3f} mV")
    gain = None
    for mode in MODES:
        if mode == "quadrature":
            zero, gain, power = offset(env, mode)
            quadrature_gain = gain
            mode_gain = gain
        else:
            # a pair-mode run with the late edge costs as much as the mode's own run, so its gain is scaled from the
            # sample's quadrature gain by the ratio of the nominal gains at tt
            mode_gain = quadrature_gain * PAIR_GAIN
            zero, _, power = offset(env, mode, gain=mode_gain)
        report_offset(mode, zero, mode_gain, "_detector")
        # sense compares avp with avn, so an input offset of the comparator moves the null by its share of the gain
        report_offset(mode, zero - comparator / mode_gain, mode_gain)


PAIR_GAIN = 0.57


def case_skew_duty(env):
    """A known rising-edge skew and a known duty error on the quadrature null."""
    base = run_point(env, "plain", "quadrature")
    rising = run_point(env, "rising", "quadrature", rise=late("quadrature", STEP_SKEW), fall=(0, 0, 0, 0))
    duty = run_point(env, "duty", "quadrature", rise=(0, 0, 0, 0), fall=DUTY)
    zero, gain = null([(base["error"], base["difference"]), (rising["error"], rising["difference"])])
    spicerun.figure("rising_mv_per_ps", (rising["difference"] - base["difference"]) / STEP_SKEW * 1e-9)
    spicerun.figure("duty_mv_per_ps", (duty["difference"] - base["difference"]) / DUTY_PS * 1e-9)
    print(f"info: duty case: falling edges of q and qb {DUTY_PS * 1e12:.0f} ps late, rising edges moved "
          f"{(duty['error'] - base['error']) * 1e12:+.4f} ps by the load")
    spicerun.figure("duty_shift_deg", abs(duty["error"] - duty["difference"] / gain - zero) * DEGREES)


DUTY_PS = 10e-12
DUTY = (0, DUTY_PS, 0, DUTY_PS)


def case_sweep(env, mode, step=25e-12):
    """The null with the chop edge at every step across one I cycle."""
    zero, gain, _ = offset(env, mode, prefix="sweep0_")
    worst = 0.0
    for index in range(1, int(round(PERIOD / step))):
        phase = CHOP_PHASE + index * step
        point, _, _ = offset(env, mode, prefix=f"sweep{index}_", chop_phase=phase, gain=gain)
        unit, scale = UNITS[mode]
        print(f"info: chop edge +{index * step * 1e12:.0f} ps: null {point * scale:+.4f} {unit}")
        worst = max(worst, abs(point - zero))
    unit, scale = UNITS[mode]
    spicerun.figure(f"{mode}_sweep_{unit}", worst * scale)


def case_slowed(env):
    """One interval latch slowed by 2 fF more on its output, about 1 ps."""
    zero, gain, _ = offset(env, "quadrature", prefix="plain_")
    slowed, _, _ = offset(env, "quadrature", prefix="slowed_", extra=SLOW, gain=gain)
    print(f"info: slowed latch moves the null {(slowed - zero) * DEGREES:+.4f} deg")
    spicerun.figure("slowed_shift_deg", abs(slowed - zero) * DEGREES)


SLOW = "cslow xsensor.xdetector.w1 vss 2f"


ROWS = [
    {"name": "sensor_power", "figure": "sensor_nominal.power_mw", "max": 1.0, "unit": "mW",
     "about": "sensor supply at 2 GHz, worst mode"},
    {"name": "sensor_quadrature_sigma", "figure": "sensor_mismatch.quadrature_offset_deg", "max": 0.15, "unit": "deg",
     "samples": 8, "statistic": "sigma", "about": "quadrature-mode offset with the comparator, 8 mismatch samples"},
    {"name": "sensor_i_pair_sigma", "figure": "sensor_mismatch.i_pair_offset_ps", "max": 0.1, "unit": "ps",
     "samples": 8, "statistic": "sigma", "about": "i-pair offset with the comparator, 8 mismatch samples"},
    {"name": "sensor_q_pair_sigma", "figure": "sensor_mismatch.q_pair_offset_ps", "max": 0.1, "unit": "ps",
     "samples": 8, "statistic": "sigma", "about": "q-pair offset with the comparator, 8 mismatch samples"},
    {"name": "sensor_duty", "figure": "sensor_skew_duty.duty_shift_deg", "max": 0.05, "unit": "deg",
     "about": "null shift from 10 ps of duty error on q and qb"},
    {"name": "sensor_slowed", "figure": "sensor_slowed.slowed_shift_deg", "max": 0.1, "unit": "deg",
     "about": "null shift with one interval latch about 1 ps slow"},
    {"name": "sensor_sweep_quadrature", "figure": "sensor_sweep_quadrature.quadrature_sweep_deg", "max": 0.05,
     "unit": "deg", "corners": ["tt"], "reason": "20 runs a mode; the chop edge's phase, not the corner, is swept",
     "about": "null spread with the chop edge anywhere in the I cycle"},
    {"name": "sensor_sweep_i_pair", "figure": "sensor_sweep_i_pair.i_pair_sweep_ps", "max": 0.1, "unit": "ps",
     "corners": ["tt"], "reason": "the chop edge's phase, not the corner, is swept",
     "about": "i-pair null spread with the chop edge anywhere in the I cycle (100 ps steps)"},
    {"name": "sensor_sweep_q_pair", "figure": "sensor_sweep_q_pair.q_pair_sweep_ps", "max": 0.1, "unit": "ps",
     "corners": ["tt"], "reason": "the chop edge's phase, not the corner, is swept",
     "about": "q-pair null spread with the chop edge anywhere in the I cycle (100 ps steps)"},
]
BENCHES = ["nominal", "mismatch", "skew_duty", "slowed", "sweep_quadrature", "sweep_i_pair", "sweep_q_pair"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"no TOML form for {value!r}")


def table_lines(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def config(project="signoff/twiq.toml"):
    """The block decks' configuration: the project's models, corners and cells, with the sensor's own rows."""
    import tomllib

    root = Path(__file__).resolve().parent.parent
    project_config = tomllib.loads((root / project).read_text())
    limits = tomllib.loads((root / project_config["include"]).read_text())
    lines = [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""]
    lines += table_lines("[models]", limits["models"])
    for corner in limits["corner"]:
        lines += table_lines("[[corner]]", corner)
    lines += table_lines("[library]", project_config["library"])
    lines += table_lines("[spice]", project_config["spice"])
    for name in BENCHES:
        lines += table_lines("[[bench]]", {"name": f"sensor_{name}", "command": f"python3 benches/sensor.py {name}",
                                           "cell": CELLS, "minutes": 60})
    for row in ROWS:
        lines += table_lines("[[spec]]", row)
    return "\n".join(lines)


def main(argv):
    if argv == ["config"]:
        print(config(), end="")
        return
    cases = {"nominal": case_nominal, "mismatch": case_mismatch, "skew_duty": case_skew_duty,
             "slowed": case_slowed}
    for mode in MODES:
        cases[f"sweep_{mode}"] = lambda env, mode=mode: case_sweep(env, mode, 25e-12 if mode == "quadrature" else 100e-12)
    if len(argv) != 1 or argv[0] not in cases:
        raise ValueError("usage: sensor.py " + "|".join(cases))
    env = spicerun.environment()
    spicerun.announce(env, CELLS)
    cases[argv[0]](env)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spicerun.SimulationError, ValueError, KeyError, OSError) as error:
        spicerun.fail(str(error))
