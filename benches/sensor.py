import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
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
DRIVES = ("v(xsensor.x)", "v(xsensor.y)")
SERIES = ("v(xsensor.sp)", "v(xsensor.sn)")
AVERAGES = ("v(xsensor.avp)", "v(xsensor.avn)")
CLOCKS = tuple(f"v({tap})" for tap in TAPS)
BLANKS = ("v(xsensor.e1)", "v(xsensor.e2)")
# the retiming chain on ckr, each flop's input after the first
RETIMING = ("v(xsensor.q1)", "v(xsensor.e1)", "v(xsensor.q3)", "v(xsensor.q4)")
RECORD = (*CLOCKS, *DRIVES, *SERIES, *AVERAGES, *BLANKS, *RETIMING[2:], "v(xsensor.q1)", "v(xsensor.ckr)", "v(sense)", "v(clk62)", "v(xsensor.sa)", "i(vsensor)")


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


# the averages start at the sums' mean level of the corner's nominal run (fraction of vdd). Started 72 mV away at
# ss, their drift over a run turned a mismatch of the two averaging paths into an offset
LEVEL = {"tt": 0.532, "ss": 0.581, "ff": 0.503}


def deck(env, mode="quadrature", rise=(0, 0, 0, 0), fall=(0, 0, 0, 0), chop_phase=CHOP_PHASE, stop=37e-9,
         extra="", vectors=None, title="sensor bench", chop=CHOP, split=0.0):
    """The block deck: four clocks with rising and falling edges moved by rise and fall (seconds, in the order
    i, q, ib, qb), clk62, the mode bits and the sensor, run for stop and written to sensor.txt."""
    vdd = env["vdd"]
    bits = MODES[mode]
    lines = [title, spicerun.includes(env, LEVELS), f".include {cell_library()}", ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0", "",
             "* clocks through the source impedance, each with the serializer load"]
    for index, tap in enumerate(TAPS):
        start = FIRST + index * PERIOD / 4
        lines.append(clock_source(tap, start + rise[index], start + PERIOD / 2 + fall[index], vdd))
        lines += [f"r{tap} {tap}_source {tap} {SOURCE:g}",
                  f"xload_{tap} {tap} vss vss vdd vdd load_{tap} sky130_fd_sc_hd__clkinv_8",
                  f"cwire_{tap} {tap} vss 30f"]
    low = chop / 2 - 50e-12
    lines += ["", "* clk62 through 100 ohm, falling first at chop_phase",
              f"vclock clock_source vss pulse({vdd} 0 {chop_phase - 25e-12:.6e} 50p 50p {low:.6e} {chop:.6e})",
              "rclock clock_source clk62 100",
              f"vmode1 mode1 vss {vdd * bits[0]}", f"vmode0 mode0 vss {vdd * bits[1]}",
              "vsensor vdd sensor_vdd 0",
              "xsensor sensor_vdd vss i ib q qb clk62 mode1 mode0 sense sensor",
              "csense sense vss 5f", extra,
              f".ic {AVERAGES[0]}={LEVEL[env['corner']] * vdd + split / 2:.4f} "
              f"{AVERAGES[1]}={LEVEL[env['corner']] * vdd - split / 2:.4f}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3e} {stop:.6e}",
              f"wrdata sensor.txt {' '.join(vectors or RECORD)}",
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


# the drive sum (about 20 kohm) reaches each average through two blank switches (about 4 kohm) and a 20 kohm
# resistor, so the voltage across that resistor is 1/2.2 of the sum's pull on the average; it is zero while the blank
# holds the averages
SCALE = 2.2


def settled_difference(t, table, begin, end, vdd=1.8):
    """The time mean over [begin, end] of the drive sums' difference, rp side less rn side, in volts, counted while
    the averages are connected: the pull on each average plus, while connected, the averages' own difference."""
    pull = drive_difference(t, table[SERIES[0]], table[AVERAGES[0]], begin, end)
    push = drive_difference(t, table[SERIES[1]], table[AVERAGES[1]], begin, end)
    connected = ((np.asarray(table[BLANKS[0]]) > vdd / 2) == (np.asarray(table[BLANKS[1]]) > vdd / 2)).astype(float)
    held = drive_difference(t, connected * table[AVERAGES[0]], connected * table[AVERAGES[1]], begin, end)
    return SCALE * (pull - push) + held


def late(mode, amount):
    """Rising-edge shifts that lengthen the compared interval by amount (seconds)."""
    return {"quadrature": (0, amount, 0, amount), "i_pair": (0, 0, amount, 0), "q_pair": (0, 0, 0, amount)}[mode]


def run_point(env, name, mode, rise=(0, 0, 0, 0), fall=(0, 0, 0, 0), chop_phase=CHOP_PHASE, extra="", chop=CHOP):
    """One run: the measured interval error, the settled drive difference over one chop period and the power."""
    text = deck(env, mode, rise=rise, fall=fall, chop_phase=chop_phase, extra=extra, title=f"sensor bench {name}",
                chop=chop, stop=chop_phase + 2 * chop + 2.5e-9)
    spicerun.run(text, name, env["dir"])
    table = measure.load_table(env["dir"] / "sensor.txt")
    (env["dir"] / "sensor.txt").rename(env["dir"] / f"{name}.txt")
    t, vdd = table["time"], env["vdd"]
    begin, end = chop_window(rotations(t, table["v(xsensor.sa)"], vdd / 2), chop_phase - 0.2e-9)
    error = interval_error(t, [table[clock] for clock in CLOCKS], vdd / 2, mode, begin, end)
    difference = settled_difference(t, table, begin, end, vdd)
    power = measure.average_power_mw(t, table["i(vsensor)"], vdd, begin, end, sign=1)
    return {"error": error, "difference": difference, "power": power}


def offset(env, mode, prefix="", extra="", chop_phase=CHOP_PHASE, gain=None, chop=CHOP):
    """The sensor's null against the edge-timing null (seconds of the compared interval) and the gain (V/s); with
    gain given, one run at no skew."""
    base = run_point(env, f"{prefix}{mode}", mode, chop_phase=chop_phase, extra=extra, chop=chop)
    if gain is None:
        step = run_point(env, f"{prefix}{mode}_late", mode, rise=late(mode, STEP_SKEW), fall=late(mode, STEP_SKEW),
                         chop_phase=chop_phase, extra=extra, chop=chop)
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
    the pair modes. Four 37 ns runs (about 6 CPU-minutes at tt), the pair-mode gains scaled from the quadrature gain.
    A 125 MHz chop in 20 ns runs read -0.093 degree, 0.63 and 1.46 ps at tt against -0.052 degree, 0.27 and 0.65 ps
    here, so the chop is kept at clk62's rate."""
    if folder is not None:
        env = {**env, "dir": Path(folder)}
    zero, gain, _ = offset(env, "quadrature", prefix="fit_")
    result = {"quadrature": zero * DEGREES}
    for mode in ("i_pair", "q_pair"):
        zero, _, _ = offset(env, mode, prefix="fit_", gain=gain * PAIR_GAIN[env["corner"]])
        result[mode] = zero * 1e12
    return result


def case_fit(env):
    for mode, value in nominal_offsets(env).items():
        spicerun.figure(f"fit_{mode}_offset_{UNITS[mode][0]}", value)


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
            mode_gain = quadrature_gain * PAIR_GAIN[env["corner"]]
            zero, _, power = offset(env, mode, gain=mode_gain)
        report_offset(mode, zero, mode_gain, "_detector")
        # sense compares avp with avn, so an input offset of the comparator moves the null by its share of the gain.
        # The gain is read over a whole chop period, blanks included, while the averages settle to the mean over the
        # connected time, so the comparator sees the gain divided by the connected fraction
        report_offset(mode, zero - comparator * CONNECTED / mode_gain, mode_gain)


# the blank lasts three of the 32 I cycles of a chop state
CONNECTED = 29 / 32


# pair-mode gain over quadrature gain, from the nominal runs of sensor_nominal at each corner
PAIR_GAIN = {"tt": 0.532, "ss": 0.513, "ff": 0.502}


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


def settle_time(t, difference, begin, end):
    """The time constant of an exponential decay of difference over [begin, end], from a straight-line fit to its
    logarithm."""
    t, difference = np.asarray(t), np.asarray(difference)
    keep = (t >= begin) & (t <= end)
    if keep.sum() < 10:
        raise ValueError(f"no samples between {begin:.3e} and {end:.3e} s")
    values = difference[keep]
    if np.any(values <= 0) or values[-1] > 0.8 * values[0]:
        raise ValueError("the averages' difference does not decay through the window")
    slope = np.polyfit(t[keep], np.log(values), 1)[0]
    return -1.0 / slope


# the averages start 100 mV apart and the run lasts about one and a half time constants
SPLIT = 0.1
SETTLE_STOP = 60e-9
SETTLE_LEFT = 0.02


def case_settle(env):
    """The averages' time constant in quadrature mode, and the wait after a mode change in clk62 cycles."""
    text = deck(env, "quadrature", stop=SETTLE_STOP, split=SPLIT, title="sensor bench settle")
    spicerun.run(text, "settle", env["dir"])
    table = measure.load_table(env["dir"] / "sensor.txt")
    t = table["time"]
    tau = settle_time(t, table[AVERAGES[0]] - table[AVERAGES[1]], 2e-9, t[-1])
    spicerun.figure("settle_ns", tau * 1e9)
    spicerun.figure("settle_cycles", float(np.ceil(tau * np.log(1 / SETTLE_LEFT) / CHOP)))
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
    """The flop that ends the blank slowed by a load on its output, on a copy of the cells' netlist."""
    zero, gain, _ = offset(env, "quadrature", prefix="plain_")
    patched = env["dir"] / "cells_slowed.spice"
    patched.write_text(slowed_netlist(env["netlist"].read_text()))
    slowed, _, _ = offset({**env, "netlist": patched}, "quadrature", prefix="slowed_", gain=gain)
    plain_table = measure.load_table(env["dir"] / "plain_quadrature.txt")
    slowed_table = measure.load_table(env["dir"] / "slowed_quadrature.txt")
    delay = edge_shift(plain_table, slowed_table, BLANKS[1], env["vdd"] / 2)
    print(f"info: {SLOW_LOAD} on {SLOW_NET} delays its edges by {delay * 1e12:+.3f} ps and moves the null "
          f"{(slowed - zero) * DEGREES:+.4f} deg")
    spicerun.figure("slowed_delay_ps", delay * 1e12)
    spicerun.figure("slowed_shift_deg", abs(slowed - zero) * DEGREES)


def edge_shift(plain, slowed, name, level):
    """The mean shift of every edge of one signal between two runs."""
    shifts = []
    for direction in ("rise", "fall"):
        before = np.asarray(measure.crossings(plain["time"], plain[name], level, direction))
        after = np.asarray(measure.crossings(slowed["time"], slowed[name], level, direction))
        if len(before) != len(after) or len(before) == 0:
            raise ValueError(f"{name} has {len(before)} and {len(after)} {direction} edges in the two runs")
        shifts.append(after - before)
    return float(np.mean(np.concatenate(shifts)))


# e2 ends the blank: a load on it lengthens both blanks of a chop period
SLOW_NET = "e2"
SLOW_LOAD = "1f"


def slowed_netlist(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == [".subckt", "chopclk"]:
            if SLOW_NET not in fields[2:]:
                raise ValueError(f"chopclk has no port {SLOW_NET}")
            lines.insert(index + 1, f"cslow {SLOW_NET} vss {SLOW_LOAD}")
            return "\n".join(lines) + "\n"
    raise ValueError("no chopclk subcircuit in the netlist")


def flop_margins(t, clock, inputs, level):
    """The least setup and hold margins, in seconds, of flops clocked on the rising edge of clock whose inputs change
    once a clock cycle at most: each input change against the clock edge before it (hold) and after it (setup)."""
    edges = np.asarray(measure.crossings(t, clock, level, "rise"))
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} clock edges")
    setup, hold = np.inf, np.inf
    changes = 0
    for name, values in inputs.items():
        moves = np.sort(np.concatenate([measure.crossings(t, values, level, "rise"),
                                        measure.crossings(t, values, level, "fall")]))
        moves = moves[(moves > edges[0]) & (moves < edges[-1])]
        for move in moves:
            after = int(np.searchsorted(edges, move))
            hold = min(hold, move - edges[after - 1])
            setup = min(setup, edges[after] - move)
            changes += 1
    if changes == 0:
        raise ValueError("no flop input changes between clock edges")
    return float(setup), float(hold)


def case_margins(env):
    """Setup and hold of the retiming flops after the synchroniser, in the quadrature block deck."""
    text = deck(env, "quadrature", stop=CHOP_PHASE + 2 * CHOP + 2.5e-9, title="sensor bench margins")
    spicerun.run(text, "margins", env["dir"])
    table = measure.load_table(env["dir"] / "sensor.txt")
    setup, hold = flop_margins(table["time"], table["v(xsensor.ckr)"], {name: table[name] for name in RETIMING},
                               env["vdd"] / 2)
    spicerun.figure("setup_ps", setup * 1e12)
    spicerun.figure("hold_ps", hold * 1e12)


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
     "about": "null shift with the flop that ends the blank about 1 ps slow"},
    {"name": "sensor_setup", "figure": "sensor_margins.setup_ps", "min": 0, "unit": "ps",
     "about": "least setup margin of the retiming flops after the synchroniser"},
    {"name": "sensor_hold", "figure": "sensor_margins.hold_ps", "min": 0, "unit": "ps",
     "about": "least hold margin of the retiming flops after the synchroniser"},
    {"name": "sensor_sweep_quadrature", "figure": "sensor_sweep_quadrature.quadrature_sweep_deg", "max": 0.05,
     "unit": "deg", "corners": ["tt"], "reason": "21 runs a mode; the chop edge's phase, not the corner, is swept",
     "about": "null spread with the chop edge anywhere in the I cycle"},
    {"name": "sensor_sweep_i_pair", "figure": "sensor_sweep_i_pair.i_pair_sweep_ps", "max": 0.1, "unit": "ps",
     "corners": ["tt"], "reason": "the chop edge's phase, not the corner, is swept",
     "about": "i-pair null spread with the chop edge anywhere in the I cycle"},
    {"name": "sensor_sweep_q_pair", "figure": "sensor_sweep_q_pair.q_pair_sweep_ps", "max": 0.1, "unit": "ps",
     "corners": ["tt"], "reason": "the chop edge's phase, not the corner, is swept",
     "about": "q-pair null spread with the chop edge anywhere in the I cycle"},
]
ROWS.append({"name": "sensor_fit", "figure": "sensor_fit.fit_quadrature_offset_deg", "max": 0.15, "unit": "deg",
             "stretch": True, "about": "the model fit's quadrature offset from the 125 MHz chop decks"})
ROWS.append({"name": "sensor_settle", "figure": "sensor_settle.settle_cycles", "max": 16, "unit": "cycles",
             "about": "clk62 cycles after a mode change until a full-range difference falls below 2 %"})
BENCHES = ["nominal", "mismatch", "skew_duty", "slowed", "margins", "sweep_quadrature", "sweep_i_pair", "sweep_q_pair",
           "fit", "settle"]


def config(project="signoff/twiq.toml"):
    """The block decks' configuration: the project's models, corners and cells, with the sensor's own rows."""
    import tomllib

    root = Path(__file__).resolve().parent.parent
    project_config = tomllib.loads((root / project).read_text())
    limits = tomllib.loads((root / project_config["include"]).read_text())
    lines = [f"kind = {loop.toml_value(limits['kind'])}", f"kit = {loop.toml_value(limits['kit'])}", ""]
    lines += loop.table_lines("[models]", limits["models"])
    for corner in limits["corner"]:
        lines += loop.table_lines("[[corner]]", corner)
    lines += loop.table_lines("[library]", project_config["library"])
    lines += loop.table_lines("[spice]", project_config["spice"])
    for name in BENCHES:
        lines += loop.table_lines("[[bench]]", {"name": f"sensor_{name}", "command": f"python3 benches/sensor.py {name}",
                                           "cell": CELLS, "minutes": 60})
    for row in ROWS:
        lines += loop.table_lines("[[spec]]", row)
    return "\n".join(lines)


def main(argv):
    if argv == ["config"]:
        print(config(), end="")
        return
    cases = {"nominal": case_nominal, "mismatch": case_mismatch, "skew_duty": case_skew_duty,
             "slowed": case_slowed, "margins": case_margins, "fit": case_fit, "settle": case_settle}
    for mode in MODES:
        cases[f"sweep_{mode}"] = lambda env, mode=mode: case_sweep(env, mode)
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
