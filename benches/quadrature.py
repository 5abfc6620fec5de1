import os
import re
import subprocess
from pathlib import Path

import numpy as np

import measure
import sensor
import spicerun
from sensor import cell_library

CELLS = ["div2", "vsum", "idac", "cml2cmos", "cml2cmos_pair", "chopclk", "xorpd", "comp", "tspc", "bias"]
LEVELS = ("qgen", "sensor")

CLOCK = 4.0e9
OUTPUT = CLOCK / 2
SWING = 0.6
# 5 ps is 50 steps a 4 GHz cycle, coarser than the 1.25 ps the tool notes ask for; at tt, code 0, it
# moved the spacing 0.003 degree and each interval under 0.005 degree from the 2.5 ps result for 66 % of the cpu
STEP = 5e-12
RAMP = 100e-12
EDGE = 15e-12

# window lengths in output cycles: spacing figures over 8, the range ends and the 1 fF skew over 4, drive means
# over 2
CYCLES = 8
SHORT = 4
DRIVE_CYCLES = 2

# codes between the two drive-mean windows: the pair modes' drive moves only about 2 mV a code, so their windows
# stand three codes apart
SPAN = {"alpha": 1, "i": 3, "q": 3}
SETTLE = 4e-9
RESETTLE = 1.5e-9
RELOAD = 2e-9

# a code step moves the corrector outputs' common mode, which the AC-coupled pair converters turn into skew for
# about 4 ns at tt and 5 ns at ss and -40 C, so a window after a code change waits 5 ns, and more for a larger step.
# a pair trim step settles in the converters' own 2 ns
CODE_SETTLE = 5e-9
JUMP = 0.15e-9
TRIM_SETTLE = 2e-9

# the converters start late at ff, 1.71 V and 125 C (about 5 ns), so the first window waits until every
# clock has swung rail to rail for a whole nanosecond, in steps of STARTUP up to LATEST
STARTUP = 2e-9
LATEST = 16e-9

# drive means are taken over 1 ns (whole 4 GHz periods) at the end of each window and again in the other
# chop state once the sums have recovered from the toggle: the rotation is retimed about 2 ns after the clk62
# edge and the sums settle within 1 mV about 2.5 ns later. The taps may load the clocks differently in the two
# chop states, so spacing is always measured in the same one
PART = 1e-9
CLEAR = 5e-9

# the averages are clamped through the sweeps that read drive means, at the sums' level that the sensor's block
# decks find at the corner. Each drive carries only a share of its sum's pull on the average (about a third),
# so it follows the average, and averages left free would turn their own drift into drive. The share is read by
# moving the clamps 10 mV apart, and the drive means are taken back to what the averages settle to
SPLIT = 10e-3

# each pair of decisions is a fresh analysis whose operating point holds the averages at the code's settled
# values through 10 ohm, so the comparator's preamplifier, which settles with a time constant of about 6 ns, starts
# settled on them. The clamp stays on through both decisions, 0.6 ns either side of a chop toggle, and the
# averages must stand within a quarter of the change per code (never less than 1 mV) of those values
DECIDE = 1e-9
HOLD = 0.6e-9
CLAMP = 10
TOLERANCE = 1e-3
SHARE = 0.25

# the comparator's offset sigma is at most 1 mV, so where the drive means put the settled averages more than five
# sigma from zero the decision is taken as they say, and a comparator decision beyond that against them fails the run
BAND = 5e-3

# the averages ripple at 4 GHz, so they are read as means over the output cycle before each clock edge, as the
# comparator's preamplifier sees them
#
# every transient with the sensor starts with the taps parked and the averages clamped for five 4 GHz periods,
# so the detector never runs on the operating point's static clocks
PARK = 1.25e-9

RANGE = 15
STEPS = 12
FIRST_SEEDS = ("", "1")

# the three trims, the sensor mode (mode1, mode0) that reads each, and the order the controller runs them in
TRIMS = ("i", "q", "alpha")
MODES = {"alpha": (0, 0), "i": (0, 1), "q": (1, 0)}
NAMES = {"alpha": "alpha code", "i": "I pair trim", "q": "Q pair trim"}
ERRORS = {"alpha": "trimmable error", "i": "I/Ib skew", "q": "Q/Qb skew"}
ZERO = {"alpha": 0, "i": 0, "q": 0, "mode": "alpha"}

TAPS = ("i", "ib", "q", "qb")
BITS = ("cp3", "cp2", "cp1", "cp0", "cn3", "cn2", "cn1", "cn0",
        "ti3", "ti2", "ti1", "ti0", "ti_sign", "tq3", "tq2", "tq1", "tq0", "tq_sign")
AVERAGES = ("v(xsensor.avp)", "v(xsensor.avn)")
DRIVES = ("v(xsensor.sp)", "v(xsensor.sn)")
CLOCKS = ("v(i)", "v(ib)", "v(q)", "v(qb)")
VECTORS = (*CLOCKS, "v(clk62)", "v(sense)", *AVERAGES, *DRIVES, "i(vsensor)")
WIRE = 1e-3
OPEN = 1e12
EXTRA = 1e-15
HORIZON = 1e-6
# Newton alone for the operating point, and ngspice's own sequence
OP_NEWTON = "optran 1 0 0 0 0 0"
OP_DEFAULT = "optran 1 1 1 100n 10u 0"
DEGREES_PS = 360 * OUTPUT * 1e-12


class Session:
    """One ngspice process in pipe mode, so that the kit's models are read once for every analysis."""

    MARK = "@@ready"
    # in pipe mode a bad command or vector only warns, so these count as failures too
    REFUSED = r"(?im)^.*\b(is not available|unknown command|no such vector|syntax error)\b.*$"

    def __init__(self, text, name, folder, vectors=None):
        self.name = name
        self.folder = Path(folder)
        self.vectors = tuple(vectors or VECTORS)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            raise spicerun.SimulationError(f"ngspice can't start: {error}") from error
        self.counted = 0.0
        self.command("set num_threads=1\nset wr_singlescale\nset wr_vecnames")

    def cpu(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def command(self, text):
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise spicerun.SimulationError(f"{self.name}: ngspice stopped taking commands ({error})") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spicerun.SimulationError(f"{self.name}: ngspice ended (log {self.log.name})")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        fatal = spicerun.fatal_line(output) or re.search(self.REFUSED, output)
        if fatal:
            raise spicerun.SimulationError(f"{self.name}: ngspice failed: {fatal.group(0).strip()} (log {self.log.name})")
        return output

    def report(self, name):
        used = self.cpu()
        print(f"info: cpu {name} {used - self.counted:.1f} s")
        self.counted = used

    def table(self, title):
        self.command(f"wrdata {title}.txt {' '.join(self.vectors)}")
        table = measure.load_table(self.folder / f"{title}.txt")
        missing = [name for name in self.vectors if name not in table]
        if missing:
            raise ValueError(f"{title}: no {', '.join(missing)} in the record")
        return table

    def close(self):
        if self.process.poll() is None:
            try:
                used = self.cpu()
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                used = self.counted
            self.process.stdout.read()
            self.process.wait()
            if used - self.counted >= 0.05:
                print(f"info: cpu {self.name}_exit {used - self.counted:.1f} s")
        self.log.close()


def bits(code):
    positive = code if code > 0 else 0
    negative = -code if code < 0 else 0
    return [(positive >> bit) & 1 for bit in (3, 2, 1, 0)], [(negative >> bit) & 1 for bit in (3, 2, 1, 0)]


def levels(setting):
    """Logic levels (0 or 1) of every code bit and of the mode pins for a setting of the three codes and the mode."""
    for trim in TRIMS:
        code = setting[trim]
        if not isinstance(code, (int, np.integer)) or abs(code) > RANGE:
            raise ValueError(f"{trim} code {code!r} is not an integer within +-{RANGE}")
    positive, negative = bits(setting["alpha"])
    result = dict(zip(BITS[:8], positive + negative))
    for trim in ("i", "q"):
        code = setting[trim]
        magnitude = [(abs(code) >> bit) & 1 for bit in (3, 2, 1, 0)]
        names = [f"t{trim}{bit}" for bit in (3, 2, 1, 0)] + [f"t{trim}_sign"]
        result.update(zip(names, magnitude + [int(code < 0)]))
    result["mode1"], result["mode0"] = MODES[setting.get("mode", "alpha")]
    return result


def code_points(schedule, vdd, sensor=True):
    """PWL points for every code bit (and the mode pins with the sensor) from a list of (start time, setting)."""
    names = BITS + (("mode1", "mode0") if sensor else ())
    sources = {f"v{name}": [] for name in names}
    for start, setting in schedule:
        state = levels(setting)
        for name in names:
            points = sources[f"v{name}"]
            level = vdd * state[name]
            if points:
                points += [(start, points[-1][1]), (start + RAMP, level)]
            else:
                points.append((0.0, level))
    return sources


def clock_points(edges, vdd):
    """PWL points for clk62, low at the start and changing at each edge time, rising first."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time in edges:
        points += [(time - EDGE, level), (time + EDGE, vdd - level)]
        level = vdd - level
    return points


def alter_pwl(source, points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{source}: PWL times do not increase")
    return f"alter {source} pwl = [ {' '.join(f'{time:.6e} {level:.4g}' for time, level in points)} ]"


def start_level(env):
    """The averages' start as a fraction of vdd, by corner name and else by process."""
    for name in (env["corner"], os.environ.get("SIGNOFF_PROCESS", "")):
        if name in sensor.LEVEL:
            return sensor.LEVEL[name]
    raise ValueError(f"no sum level for corner {env['corner']}, so the averages have no start")


def deck(env, attached=True):
    """The bench deck; without the sensor it serves the windows that read edge timing only."""
    vdd = env["vdd"]
    lines = ["quadrature bench" if attached else "quadrature bench without the sensor",
             spicerun.includes(env, LEVELS), f".include {cell_library()}",
             ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0",
             "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
             "xpump ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             "",
             "* tank-like differential clock through 100 ohm",
             f"vckp ckp_source vss sin({vdd / 2} {SWING} {CLOCK} 0 0 0)",
             f"vckn ckn_source vss sin({vdd / 2} {SWING} {CLOCK} 0 0 180)",
             "rckp ckp_source ckp 100", "rckn ckn_source ckn 100",
             "",
             "* code bits through 1 kohm, set by alter before each analysis"]
    for name in BITS:
        lines += [f"v{name} {name}_drive vss pwl(0 0 1 0)", f"r{name} {name}_drive {name} 1k"]
    lines += ["",
              f"xqgen vdd vss ckp ckn {' '.join(BITS)} i ib q qb fbck nbias ibias_div qgen",
              "",
              "* serializer load on each clock"]
    for net in TAPS:
        lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__clkinv_8", f"cwire_{net} {net} vss 30f"]
    lines += ["cextra ib vss 0",
              "",
              "* divider feed: the first flop of the divide-by-16",
              "xfeed vdd vss fbck vdd feed feedb tspc"]
    if not attached:
        # the sensor is the last instance, so the devices above draw the same mismatch as in the full deck
        return "\n".join(lines + [".end"]) + "\n"
    lines += ["",
              "* clk62 through 100 ohm: falling edges toggle the chop, rising edges clock the comparator",
              "vclock clock_source vss pwl(0 0 1 0)",
              "rclock clock_source clk62 100",
              "",
              "* mode pins through 1 kohm",
              "vmode1 mode1_drive vss pwl(0 0 1 0)", "rmode1 mode1_drive mode1 1k",
              "vmode0 mode0_drive vss pwl(0 0 1 0)", "rmode0 mode0_drive mode0 1k",
              "",
              "* the taps reach the clocks through 1 mohm, so one netlist also serves the detached case"]
    for net in TAPS:
        lines += [f"rtap_{net} {net} tap_{net} {WIRE}", f"rpark_{net} tap_{net} vss {OPEN}"]
    lines += ["vsensor vdd sensor_vdd 0",
              "xsensor sensor_vdd vss tap_i tap_ib tap_q tap_qb clk62 mode1 mode0 sense sensor",
              "csense sense vss 5f",
              "",
              "* clamps of the averages, closed at the start of each analysis and in the decision runs"]
    for name, average in zip(("p", "n"), AVERAGES):
        lines += [f"vpreset_{name} preset_{name} vss {start_level(env) * vdd:.5f}",
                  f"rpreset_{name} preset_{name} {average[2:-1]} {OPEN:g}"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def attach(attached=True, extra=0.0, sensor=True):
    lines = []
    if sensor:
        for net in TAPS:
            lines += [f"alter rtap_{net} = {WIRE if attached else OPEN:g}", f"alter rpark_{net} = {OPEN if attached else WIRE:g}"]
    return lines + [f"alter cextra capacitance = {extra:g}"]


def clamp(levels):
    """Commands that hold the averages at levels (p, n) through the clamps, or open them with None."""
    if levels is None:
        return [f"alter rpreset_{name} = {OPEN:g}" for name in ("p", "n")]
    return ([f"alter vpreset_{name} dc = {level:.6f}" for name, level in zip(("p", "n"), levels)]
            + [f"alter rpreset_{name} = {CLAMP:g}" for name in ("p", "n")])


def window(table, start, stop):
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise ValueError(f"too few samples between {start:.3e} and {stop:.3e} s")
    return inside


def running(table, start, stop, vdd):
    """True when every clock swings from below a tenth to above nine tenths of vdd between start and stop."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        return False
    return all(np.min(table[name][inside]) < 0.1 * vdd and np.max(table[name][inside]) > 0.9 * vdd for name in CLOCKS)


def onset(table, vdd, step=0.1e-9):
    """The first time from which every clock swings rail to rail in every output period up to the end of the
    record, to within a period."""
    end = float(table["time"][-1])
    times = np.arange(0.0, end - 1 / OUTPUT + step / 2, step)
    if not times.size:
        raise ValueError("the record is shorter than an output period")
    good = [running(table, time, time + 1 / OUTPUT, vdd) for time in times]
    if not good[-1]:
        raise ValueError("the clocks are not running at the end of the record")
    index = len(good) - 1
    while index > 0 and good[index - 1]:
        index -= 1
    return float(times[index])


def spacing(table, start, stop, vdd, cycles):
    inside = window(table, start, stop)
    worst, intervals = measure.spacing_error_deg(table["time"][inside], table["v(i)"][inside], table["v(q)"][inside],
                                                 table["v(ib)"][inside], table["v(qb)"][inside], vdd / 2, cycles)
    # the corrector moves i->q and ib->qb together, so their mean is the trimmable error
    return worst, (intervals[0] + intervals[2]) / 2 - 90, intervals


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


def errors(intervals):
    """What each trim's sensor mode compares, in degrees, positive where the sensor should read 1:
    the trimmable error (mean of I->Q and Ib->Qb less 90) and the I/Ib and Q/Qb skews."""
    i_skew, q_skew = skews(intervals)
    values = np.asarray(intervals, dtype=float)
    return {"alpha": float((values[0] + values[2]) / 2 - 90), "i": i_skew, "q": q_skew}


def mean(table, name, start, stop):
    inside = window(table, start, stop)
    time = table["time"][inside]
    return float(np.trapezoid(table[name][inside], time) / (time[-1] - time[0]))


def direction(ones, count, slope):
    """+1 or -1 for the step the loop takes at a code, 0 where the decisions split."""
    balance = 2 * ones - count
    if balance == 0:
        return 0
    # sense = 1 means the compared error is positive, so the loop steps toward a smaller error
    return int(np.sign(balance) * -np.sign(slope))


def crossing(points):
    """Where a quantity tabulated against code crosses zero, by linear interpolation; None when it doesn't."""
    ordered = sorted(points.items())
    for (low, below), (high, above) in zip(ordered, ordered[1:]):
        if below == 0:
            return float(low)
        if below * above < 0:
            return low - below * (high - low) / (above - below)
    if ordered and ordered[-1][1] == 0:
        return float(ordered[-1][0])
    return None


def null_code(points):
    """The edge-timing null of a code from its errors at measured codes: the zero crossing, else the range end
    nearer to it."""
    if len(points) < 2:
        raise ValueError("no two codes to place a null between")
    center = crossing(points)
    if center is not None:
        return center
    low, high = min(points), max(points)
    return float(high if abs(points[high]) < abs(points[low]) else low)


def nearest(center):
    return int(max(-RANGE, min(RANGE, round(center))))


def bracket(steps):
    """The codes between which the loop settles, from the step it takes at each code.

    Returns (codes, None) when the steps show them: the highest code stepping up, the lowest code
    above it stepping down and any split codes between, or the range end the loop runs into.
    Otherwise (None, code) with the next code to look at: the next code outward, or the middle of the
    undecided codes between a step up and a step down.
    """
    codes = sorted(steps)
    if not codes:
        raise ValueError("no code has been decided")
    if steps[codes[0]] <= 0:
        return ([codes[0]], None) if codes[0] == -RANGE else (None, codes[0] - 1)
    if steps[codes[-1]] >= 0:
        return ([codes[-1]], None) if codes[-1] == RANGE else (None, codes[-1] + 1)
    top = max(code for code in codes if steps[code] > 0)
    low = min(code for code in codes if steps[code] < 0)
    if low < top:
        raise ValueError(f"the steps over codes {codes[0]:+d} to {codes[-1]:+d} do not change monotonically")
    missing = [code for code in range(top + 1, low) if code not in steps]
    if missing:
        return None, missing[(len(missing) - 1) // 2]
    return list(range(top, low + 1)), None


def worse_code(codes, error):
    """Of the codes a pair loop alternates between, the one with the larger error by edge timing (error is a
    function of code); the lower code where they are equal."""
    if not codes:
        raise ValueError("no codes to choose from")
    if len(codes) == 1:
        return codes[0]
    return max(sorted(codes), key=lambda code: abs(error(code)))


def cycle_means(time, values, edges):
    """Mean of a waveform over the output cycle that ends just ahead of each clock edge."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("a waveform needs increasing times and one value for each")
    if not np.all(np.isfinite(values)):
        raise ValueError("the waveform holds non-finite values")
    means = []
    for edge in edges:
        end = edge - EDGE
        begin = end - 1 / OUTPUT
        if begin < time[0] or end > time[-1]:
            raise ValueError(f"the cycle before the edge at {edge:.3e} s is outside the record")
        inside = (time > begin) & (time < end)
        if np.count_nonzero(inside) < 20:
            raise ValueError(f"too few samples in the cycle before the edge at {edge:.3e} s")
        points = np.concatenate([[begin], time[inside], [end]])
        means.append(float(np.trapezoid(np.interp(points, time, values), points) / (end - begin)))
    return np.array(means)


def unloaded(drive, levels, shares):
    """What the averages settle to, from drive means (p, n) read with the averages clamped at levels."""
    return tuple(level + (value - level) / share for value, level, share in zip(drive, levels, shares))


def unload(records, levels, shares):
    """Drive means of records taken back to settled averages, in place."""
    for record in records.values():
        for part in record["states"].values():
            part["drive"] = unloaded(part["drive"], levels, shares)
        record["detector"] = float(np.mean([part["drive"][0] - part["drive"][1] for part in record["states"].values()]))


class Sweep:
    """One transient that visits settings in segments, paused between them so that later settings can
    follow from the earlier ones. A segment holds a spacing window and, where the drive means are wanted,
    a chop toggle and a part in the other state after it. Without the sensor it reads edge timing only."""

    def __init__(self, session, env, setting, sensor=True, title=None, held=False):
        self.session = session
        self.title = title or session.name
        self.held = held
        self.vdd = env["vdd"]
        self.sensor = sensor
        self.start = start_level(env) * env["vdd"] if sensor else None
        self.time = 0.0
        self.schedule = [(0.0, dict(setting))]
        self.edges = []
        self.records = []
        self.table = None
        self.falls = 0

    def shares(self):
        """Each drive's share of its sum's pull, from the drives with the clamps at the start level and then 10 mV
        apart, in one chop state."""
        readings = []
        for offset in (0.0, SPLIT):
            levels = [self.start + offset / 2, self.start - offset / 2]
            self.run_to(self.time + 2 * PART, clamp(levels))
            readings.append([mean(self.table, name, self.time - PART, self.time) for name in DRIVES])
        self.run_to(self.time + PART / 4, clamp([self.start] * 2))
        shares = [1 - (moved - before) / (sign * SPLIT / 2) for before, moved, sign in zip(readings[0], readings[1], (1, -1))]
        if not all(0.05 < share <= 1.05 for share in shares):
            raise ValueError(f"the drives' shares of their sums' pull read {shares[0]:.3f} and {shares[1]:.3f}")
        return tuple(shares)

    def toggle(self, time):
        self.edges += [time - HOLD, time]
        self.falls += 1

    def run_to(self, end, commands):
        self.session.command("\n".join(commands + ["delete all", f"stop when time > {end:.6e}", "resume"]))
        self.table = self.session.table(self.title)
        self.time = float(self.table["time"][-1])

    def segment(self, setting, cycles, settle, chop=True, attached=True, extra=0.0, flip=False):
        setting = {**ZERO, **setting}
        start = self.time
        before = self.schedule[-1][1]
        change = abs(setting["alpha"] - before["alpha"])
        if change:
            settle = max(settle, CODE_SETTLE + JUMP * (change - 1))
        if setting["i"] != before["i"] or setting["q"] != before["q"]:
            settle = max(settle, TRIM_SETTLE)
        if setting != self.schedule[-1][1]:
            self.schedule.append((start + 2 * EDGE, setting))
        chop = chop and self.sensor
        # every spacing window lies in the chop state of the operating point, so the chop is put back first; a
        # flipped window starts with a toggle either way
        first = start + settle
        if self.edges:
            first = max(first, self.edges[-1] + CLEAR)
        if flip or self.falls % 2:
            back = start + 2 * EDGE + HOLD
            self.toggle(back)
            first = max(first, back + CLEAR)
        stop = first + (cycles + 2) / OUTPUT
        end = stop
        if chop:
            self.toggle(stop)
            end = stop + CLEAR + PART

        commands = [alter_pwl(source, points) for source, points in code_points(self.schedule, self.vdd, self.sensor).items()]
        if self.sensor:
            commands.append(alter_pwl("vclock", clock_points(self.edges, self.vdd)))
        analysis = [f"save {' '.join(self.session.vectors)}", f"tran {STEP} {HORIZON:.4e} 0 {STEP}"]
        if start == 0:
            # the first analysis starts parked, with the averages clamped at their start until the taps attach
            stop_first = PARK if self.sensor else first
            clamps = clamp([self.start] * 2) if self.sensor else []
            self.session.command("\n".join(commands + clamps + attach(False, extra, self.sensor)
                                           + ["delete all", f"stop when time > {stop_first:.6e}"] + analysis))
            commands = clamp(None) if self.sensor and not self.held else []
            if not self.sensor:
                # the window starts SETTLE after the clocks first run, however late that is
                self.table = self.session.table(self.title)
                self.time = float(self.table["time"][-1])
                while not running(self.table, self.time - 1e-9, self.time, self.vdd):
                    if self.time >= LATEST:
                        raise ValueError(f"the clocks are not running {LATEST * 1e9:.0f} ns into the run")
                    self.run_to(self.time + STARTUP, [])
                moved = onset(self.table, self.vdd) + settle - first
                first, stop, end = first + moved, stop + moved, end + moved
        self.run_to(end, commands + attach(attached, extra, self.sensor))

        worst, trimmable, intervals = spacing(self.table, first, stop, self.vdd, cycles)
        record = {"setting": setting, "cycles": cycles, "worst": worst, "trimmable": trimmable, "intervals": intervals,
                  "skews": skews(intervals), "errors": errors(intervals), "attached": attached and self.sensor,
                  "extra": extra, "window": (first, stop), "states": {}}
        self.records.append(record)
        if not self.sensor:
            return record

        # the drive recovers for a few ns after a toggle and then creeps, and how it creeps depends on how long
        # the state before lasted, so every code is read with one history: the first state at the end of its
        # window and the other a fixed time after the toggle that ends it
        state = (self.falls - int(chop)) % 2
        spans = {state: (stop - PART, stop)}
        if chop:
            spans[1 - state] = (end - PART, end)
        record["states"] = {state: {"drive": tuple(mean(self.table, drive, low, high) for drive in DRIVES),
                                    "span": (low, high)} for state, (low, high) in spans.items()}
        readings = {state: part["drive"][0] - part["drive"][1] for state, part in record["states"].items()}
        if len(readings) == 2:
            record["detector"] = float(np.mean(list(readings.values())))
        return record


class Decisions:
    """Comparator decisions at a code, once in each chop state, in fresh analyses of the sensor session with the
    averages clamped at that code's settled values from the drive means."""

    def __init__(self, session, env):
        self.session = session
        self.vdd = env["vdd"]
        self.results = {}

    def analysis(self, setting, targets, park):
        """One decision run: four clock edges after the operating point, or after PARK with the taps parked for it.
        Returns the table and the times of the two decisions."""
        start = PARK if park else 0.0
        edges = [start + DECIDE + step * HOLD for step in range(4)]
        commands = [alter_pwl(source, points) for source, points in code_points([(0.0, setting)], self.vdd).items()]
        commands.append(alter_pwl("vclock", clock_points(edges, self.vdd)))
        commands += clamp(targets) + attach(not park)
        commands += ["delete all"] + ([f"stop when time > {PARK:.6e}"] if park else [])
        commands += [f"save {' '.join(self.session.vectors)}", OP_NEWTON if not park else OP_DEFAULT,
                     f"tran {STEP} {edges[-1] + HOLD:.4e} 0 {STEP}", OP_DEFAULT]
        self.session.command("\n".join(commands))
        if park:
            self.session.command("\n".join(attach() + ["delete all", "resume"]))
        return np.array([edges[0], edges[2]])

    def run(self, code, states, slope, per_code, setting=None, trim="alpha"):
        targets = [(states[0][k] + states[1][k]) / 2 for k in (0, 1)]
        title = f"decide_{'' if trim == 'alpha' else trim + '_'}{'m' if code < 0 else 'p'}{abs(code)}"
        wanted = targets[0] - targets[1]
        tolerance = max(TOLERANCE, SHARE * per_code)
        setting = {**ZERO, **(setting or {}), trim: code, "mode": trim}

        # the operating point is first tried with the taps attached and Newton alone. Where that fails (ff and
        # -40 C) it is found with the taps parked, as in the sweeps, and the taps are attached after PARK: with
        # them attached gmin stepping can run for minutes, and a transient operating point leaves the
        # comparator's bias (a time constant of about 140 ns) far from settled, so its preamplifier has almost
        # no gain and every decision is 1
        try:
            reads = self.analysis(setting, targets, park=False)
        except spicerun.SimulationError:
            reads = self.analysis(setting, targets, park=True)
        table = self.session.table(title)
        self.session.report(title)

        held = [float(value) for value in cycle_means(table["time"], table[AVERAGES[0]] - table[AVERAGES[1]], reads)]
        miss = max(abs(value - wanted) for value in held)
        if miss > tolerance:
            raise ValueError(f"{NAMES[trim]} {code:+d}: the clamped averages stood {miss * 1e3:.2f} mV from their "
                             f"settled values at the decisions")

        # sense may change only once the clock has fallen again, so each decision is read just ahead of
        # the rising edge that would follow it
        samples = np.interp(reads + 2 * HOLD - 2 * EDGE, table["time"], table["v(sense)"])
        if np.any((samples > 0.2 * self.vdd) & (samples < 0.8 * self.vdd)):
            raise ValueError(f"{NAMES[trim]} {code:+d}: sense output not at a logic level")
        senses = [bool(sample > self.vdd / 2) for sample in samples]
        ones = sum(senses)
        result = {"code": code, "ones": ones, "count": len(senses), "held": held, "senses": senses,
                  "wanted": wanted, "tolerance": tolerance, "step": direction(ones, len(senses), slope)}
        self.results[code] = result
        return result


def contradiction(results, tolerance):
    """A decision of 1 and one of 0 that the comparator cannot both have made if it follows the averages: the 1
    with the averages more than twice the tolerance below the 0, as ((held, code), (held, code)); else None."""
    ones = [(held, code) for code, result in results.items() for held, sense in zip(result["held"], result["senses"]) if sense]
    zeros = [(held, code) for code, result in results.items() for held, sense in zip(result["held"], result["senses"]) if not sense]
    if not ones or not zeros:
        return None
    low, high = min(ones), max(zeros)
    return (low, high) if low[0] < high[0] - 2 * tolerance else None


def against_drive(results, band):
    """The first comparator decision against the averages by more than band, a 1 with them below -band or a 0 with
    them above band, as (held, code, sense); else None."""
    for code, result in sorted(results.items()):
        for held, sense in zip(result["held"], result["senses"]):
            if (sense and held < -band) or (not sense and held > band):
                return held, code, sense
    return None


def implied(code, wanted, count, slope):
    """The decisions at a code where the drive means put the settled averages outside the band."""
    senses = [bool(wanted > 0)] * count
    ones = sum(senses)
    return {"code": code, "ones": ones, "count": count, "held": [wanted] * count, "senses": senses, "wanted": wanted,
            "step": direction(ones, count, slope), "implied": True}


def settled_states(record):
    """Drive means of the two chop states as ((p, n) in state 0, (p, n) in state 1)."""
    return record["states"][0]["drive"], record["states"][1]["drive"]


def predicted_states(records, code):
    """Drive means at an undecided code, by a line through the two measured codes nearest it."""
    nearest_codes = sorted(records, key=lambda known: (abs(known - code), known))[:2]
    if len(nearest_codes) < 2:
        raise ValueError(f"no two measured codes to predict code {code:+d} from")
    low, high = sorted(nearest_codes)
    weight = (code - low) / (high - low)
    return tuple(tuple((1 - weight) * a + weight * b for a, b in zip(state_low, state_high))
                 for state_low, state_high in zip(settled_states(records[low]), settled_states(records[high])))


def detector_gain(records, trim="alpha"):
    """Detector output per degree of the compared error, a line fitted over the measured codes."""
    points = [(record["errors"][trim], record["detector"]) for record in records.values() if "detector" in record]
    if len(points) < 2 or len({error for error, _ in points}) < 2:
        raise ValueError("no two codes with drive means to give the detector gain")
    error, detector = np.array(points).T
    return float(np.polyfit(error, detector, 1)[0])


def zero_code(records, level=0.0):
    """Code at which a line fitted to the detector output over the measured codes reads level (zero unless
    given); None if flat."""
    points = [(code, record["detector"]) for code, record in records.items() if "detector" in record]
    if len(points) < 2:
        raise ValueError("no two codes with drive means to place the detector's zero")
    codes, detector = np.array(points, dtype=float).T
    rise, offset = np.polyfit(codes, detector, 1)
    return float((level - offset) / rise) if abs(rise) > 1e-9 else None


def edge_timing(sweep):
    """Errors of the three codes at code 0 and the range ends by edge timing, in the deck without the sensor: the
    pair trims with the alpha code at 0, then the alpha code with the pair trims at their nearest codes."""
    start = sweep.segment(ZERO, CYCLES, SETTLE)
    points = {trim: {0: start["errors"][trim]} for trim in TRIMS}
    for code in (-RANGE, RANGE):
        record = sweep.segment({"i": code, "q": code}, SHORT, RESETTLE)
        for trim in ("i", "q"):
            points[trim][code] = record["errors"][trim]
    held = {trim: nearest(null_code(points[trim])) for trim in ("i", "q")}
    for code in (-RANGE, RANGE):
        points["alpha"][code] = sweep.segment({"alpha": code, **held}, SHORT, RESETTLE)["errors"]["alpha"]

    slopes = {trim: (values[RANGE] - values[-RANGE]) / (2 * RANGE) for trim, values in points.items()}
    for trim, slope in slopes.items():
        if slope == 0:
            raise ValueError(f"the {NAMES[trim]} does not move the {ERRORS[trim]}")
    return {"points": points, "slopes": slopes, "nulls": {trim: null_code(values) for trim, values in points.items()},
            "held": held, "started": start["window"][0], "untrimmed": start}


def first_codes(trim, sweep, base, center, settle):
    """Drive means at the two codes beside the edge-timing null, in the trim's sensor mode."""
    low, high = drive_codes(center, SPAN[trim])
    measured = {low: sweep.segment({**base, trim: low, "mode": trim}, DRIVE_CYCLES, settle, flip=True)}

    # the drives creep for several ns after a toggle, so both codes read their first state a window after a toggle
    # into it, and the second code's other state is taken to differ from it as at the first code, since the
    # detector's mismatch hardly changes over a few codes
    record = sweep.segment({**base, trim: high, "mode": trim}, DRIVE_CYCLES, RESETTLE, chop=False, flip=True)
    state, part = next(iter(record["states"].items()))
    record["states"][1 - state] = {"drive": other_state(measured[low], part["drive"], state), "span": None}
    readings = [record["states"][key]["drive"] for key in (0, 1)]
    record["detector"] = float(np.mean([drive[0] - drive[1] for drive in readings]))
    measured[high] = record
    return measured


def drive_codes(center, span):
    """The two codes for drive means: span codes apart, around the edge-timing null and within the range."""
    low = int(np.floor(center)) - (span - 1) // 2
    low = max(-RANGE, min(low, RANGE - span))
    return low, low + span


def other_state(reference, drive, state=0):
    """Drive means (p, n) in the other chop state from those read in state, moved as at the reference record."""
    first, second = settled_states(reference)
    values = [*first, *second, *drive]
    if len(drive) != 2 or not all(np.isfinite(values)):
        raise ValueError(f"drive means garbled: {reference['states']!r} and {drive!r}")
    if state not in (0, 1):
        raise ValueError(f"no chop state {state!r}")
    before, after = (first, second) if state == 0 else (second, first)
    return tuple(value + later - earlier for value, earlier, later in zip(drive, before, after))


def trim_loop(trim, measured, decisions, base, slope, trip=0.0):
    """The codes the loop alternates between, from the code where the drive means reach trip (the comparator's
    expected threshold) outward. Outside the band the drive means decide; the codes of the result are always
    decided by the comparator."""
    low = min(measured)
    gain = detector_gain(measured, trim)
    if gain <= 0:
        readings = ", ".join(f"{record['detector'] * 1e3:+.2f} mV at code {code:+d} ({ERRORS[trim]} "
                             f"{record['errors'][trim]:+.3f} deg)" for code, record in sorted(measured.items()))
        raise ValueError(f"{NAMES[trim]}: the drive means do not rise with the {ERRORS[trim]} ({readings}), so the "
                         f"sensor can't lead the loop to its null")
    zero = zero_code(measured)
    start = zero_code(measured, trip)
    per_code = abs(gain * slope)
    wanted = low if start is None else nearest(start)
    steps, skipped = {}, {}
    for _ in range(STEPS):
        states = settled_states(measured[wanted]) if wanted in measured else predicted_states(measured, wanted)
        settled = (states[0][0] + states[1][0]) / 2 - (states[0][1] + states[1][1]) / 2
        if abs(settled) > BAND and wanted not in skipped:
            result = implied(wanted, settled, 2, slope)
            skipped[wanted] = result
        else:
            result = decisions.run(wanted, states, slope, per_code, base, trim)
            skipped.pop(wanted, None)
            check_decisions(trim, decisions.results, result["tolerance"])
        steps[wanted] = result["step"]
        visited, wanted = bracket(steps)
        if visited is not None:
            ends = [code for code in (visited[0], visited[-1]) if code in skipped]
            if not ends:
                break
            wanted = ends[0]
    else:
        raise ValueError(f"{NAMES[trim]}: the decisions found no pair of codes after {STEPS} codes")
    # the comparator's threshold as the loop's codes show it, for the next trim's first code
    held = [decisions.results[code]["wanted"] for code in (visited[0], visited[-1])]
    return {"measured": measured, "visited": visited, "gain": gain, "zero": zero, "decisions": decisions.results,
            "implied": skipped, "trip": float(np.mean(held))}


def check_decisions(trim, results, tolerance):
    disagree = contradiction(results, tolerance)
    if disagree:
        (low_held, one), (high_held, nought) = disagree
        raise ValueError(f"{NAMES[trim]}: the comparator decided 1 with the averages {low_held * 1e3:+.2f} mV apart "
                         f"at code {one:+d} and 0 with them {high_held * 1e3:+.2f} mV apart at code {nought:+d}, so "
                         f"its decisions do not follow the averages")
    against = against_drive(results, BAND)
    if against:
        held, code, sense = against
        raise ValueError(f"{NAMES[trim]}: the comparator decided {int(sense)} at code {code:+d} with the averages "
                         f"{held * 1e3:+.2f} mV apart, against the drive means by more than {BAND * 1e3:.0f} mV")


def attached_null(measured, trim, slope):
    """Code of the edge-timing null with the sensor attached, from the errors measured at the drive-mean codes and
    the slope of the range ends: the drive-mean windows are too short to give a slope of their own."""
    if not measured:
        raise ValueError(f"{NAMES[trim]}: no code measured with the sensor attached")
    return float(np.mean([code - record["errors"][trim] / slope for code, record in measured.items()]))


def report_loop(trim, loop, slope, reference=None):
    """Prints a loop's decisions and returns its sensor offset; the null comes from reference records where given
    (the alpha loop's own spacing windows), else from the drive-mean windows."""
    measured = loop["measured"]
    center = attached_null(reference or measured, trim, slope)
    results = {**loop["implied"], **loop["decisions"]}
    for code in sorted(results):
        result = results[code]
        record = measured.get(code)
        edges = f"{ERRORS[trim]} {record['errors'][trim]:+.3f} deg, " if record else ""
        if result.get("implied"):
            print(f"info: {NAMES[trim]} {code:+d}: {edges}avp-avn settled at {result['wanted'] * 1e3:+.2f} mV by the "
                  f"drive means, outside the band, so sense {int(result['senses'][0])} without a comparator run")
            continue
        print(f"info: {NAMES[trim]} {code:+d}: sense 1 in {result['ones']} of {result['count']} decisions, {edges}"
              f"avp-avn at the decisions {result['held'][0] * 1e3:+.2f} and {result['held'][1] * 1e3:+.2f} mV "
              f"clamped at {result['wanted'] * 1e3:+.2f} mV settled")
    for code, record in sorted(measured.items()):
        states = ", ".join(f"{record['states'][key]['drive'][0] - record['states'][key]['drive'][1]:+.5f} V in state "
                           f"{key}" + ("" if record["states"][key]["span"] else " (from the other code)") for key in (0, 1))
        print(f"info: {NAMES[trim]} {code:+d}: drive difference {states}")
    if len(loop["visited"]) == 1:
        print(f"info: {NAMES[trim]}: the decisions step past the range end, so the controller stands at code "
              f"{loop['visited'][0]:+d} with its flag raised, and the offset below is only a bound")
    flip = (loop["visited"][0] + loop["visited"][-1]) / 2
    offset = (flip - center) * slope
    unit = "" if trim == "alpha" else f", {offset / DEGREES_PS:+.2f} ps"
    zero = (f"{loop['zero']:+.2f}" if loop["zero"] is not None else "nowhere")
    print(f"info: {NAMES[trim]}: null by edge timing at code {center:+.2f} with the sensor attached; detector gain "
          f"{loop['gain'] * 1e3:.2f} mV/deg, drive means zero at code {zero}; the loop alternates over codes "
          f"{loop['visited']}; sensor offset {offset:+.3f} deg{unit} (decision flip against the edge-timing null, "
          f"resolution half a code)")
    return finite(f"{NAMES[trim]} sensor offset", offset)


def finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} has no finite value")
    return value


def main():
    env = spicerun.environment()
    spicerun.announce(env, CELLS)
    vdd = env["vdd"]
    first_sample = env["seed"] in FIRST_SEEDS

    # edge timing in the deck without the sensor, which stays open for the detached and 1 fF windows at the end
    bare = Session(deck(env, attached=False), "bare", env["dir"], CLOCKS)
    session = None
    try:
        edges = Sweep(bare, env, ZERO, sensor=False)
        timing = edge_timing(edges)
        bare.report("edges")
        points, slopes, nulls = timing["points"], timing["slopes"], timing["nulls"]
        for trim in TRIMS:
            ends = f"{points[trim][-RANGE]:+.3f} and {points[trim][RANGE]:+.3f} deg at codes -15 and +15"
            step = f"{slopes[trim]:+.4f} deg" + ("" if trim == "alpha" else f" ({slopes[trim] / DEGREES_PS:+.3f} ps)")
            print(f"info: {NAMES[trim]}: {ERRORS[trim]} {ends}, {step} a code, edge-timing null at code "
                  f"{finite(NAMES[trim], nulls[trim]):+.2f} (without the sensor)")
        print(f"info: phase per code {slopes['alpha']:+.4f} deg, at code -15 {points['alpha'][-RANGE]:+.3f} deg, "
              f"at code +15 {points['alpha'][RANGE]:+.3f} deg")

        # pair drive means, each pair in its own mode with the alpha code at 0 and the other pair at its nearest code
        held = timing["held"]
        session = Session(deck(env), "quadrature", env["dir"])
        settle = max(SETTLE, timing["started"])
        sweep = Sweep(session, env, {**held, "alpha": 0, "mode": "i"}, title="pairs", held=True)
        loops = {}
        for trim in ("i", "q"):
            base = {"alpha": 0, **{other: held[other] for other in ("i", "q") if other != trim}}
            loops[trim] = {"measured": first_codes(trim, sweep, base, nulls[trim], settle), "base": base}
            settle = CLEAR
            if trim == "i":
                shares = sweep.shares()
        levels = [sweep.start] * 2
        for trim in ("i", "q"):
            unload(loops[trim]["measured"], levels, shares)
        session.report("sweep_pairs")

        # pair decisions in fresh analyses, then a second transient that starts at the pair loops' codes for the
        # alpha windows, and the alpha decisions
        pair_table = sweep.table
        final = {}
        trip = 0.0
        for trim in ("i", "q"):
            loops[trim].update(trim_loop(trim, loops[trim]["measured"], Decisions(session, env), loops[trim]["base"],
                                         slopes[trim], trip))
            trip = loops[trim]["trip"]
            measured = loops[trim]["measured"]
            line = sorted(points[trim])
            final[trim] = worse_code(loops[trim]["visited"], lambda code: measured[code]["errors"][trim] if code in measured
                                     else np.interp(code, line, [points[trim][key] for key in line]))

        center = nulls["alpha"]
        low, high = drive_codes(center, SPAN["alpha"])
        sweep = Sweep(session, env, {**final, "alpha": low, "mode": "alpha"}, title="alpha", held=True)
        alpha = first_codes("alpha", sweep, dict(final), center, max(SETTLE, timing["started"]))
        unload(alpha, levels, shares)
        alpha_table = sweep.table
        loops["alpha"] = {"measured": alpha, "base": dict(final)}
        session.report("sweep_alpha")
        loops["alpha"].update(trim_loop("alpha", alpha, Decisions(session, env), dict(final), slopes["alpha"]))

        # spacing at the alpha loop's codes, with the pair trims at the worse of theirs, in a third transient
        visited = loops["alpha"]["visited"]
        spacing_records = {}
        sweep = Sweep(session, env, {**final, "alpha": visited[0], "mode": "alpha"}, title="spacing")
        settle = max(SETTLE, timing["started"])
        for code in visited:
            spacing_records[code] = sweep.segment({**final, "alpha": code, "mode": "alpha"}, CYCLES, settle, chop=False)
            settle = RESETTLE
        session.report("spacing")
        session.close()

        # equal weight to the two chop states, in each mode
        powers = {}
        for trim, table in (("i", pair_table), ("q", pair_table), ("alpha", alpha_table)):
            record = loops[trim]["measured"][min(loops[trim]["measured"])]
            powers[trim] = np.mean([measure.average_power_mw(table["time"], table["i(vsensor)"], vdd, start, stop, sign=1)
                                    for start, stop in (part["span"] for part in record["states"].values())])

        # the sensor load at the alpha loop's first code, and on the first sample 1 fF more on ib
        fixed = visited[0]
        attached = spacing_records[fixed]
        detached = edges.segment({**final, "alpha": fixed}, CYCLES, RESETTLE)
        if first_sample:
            loaded = edges.segment({**final, "alpha": fixed}, SHORT, RELOAD, extra=EXTRA)
        bare.report("bare_end")
    finally:
        for each in (bare, session):
            if each is not None:
                each.close()

    print(f"info: each drive carries {shares[0]:.3f} (p) and {shares[1]:.3f} (n) of its sum's pull on the average, "
          f"with the averages clamped at {levels[0]:.4f} V")
    print(f"info: sensor power {finite('sensor power', powers['alpha']):.3f} mW in quadrature mode, "
          f"{finite('sensor power', powers['i']):.3f} and {finite('sensor power', powers['q']):.3f} mW in the I and Q "
          f"pair modes (both chop states)")
    offsets = {trim: report_loop(trim, loops[trim], slopes[trim], spacing_records if trim == "alpha" else None)
               for trim in TRIMS}
    codes = ", ".join(f"{NAMES[trim]} {final[trim]:+d}" for trim in ("i", "q"))
    print(f"info: pair trims held at the worse of their loops' codes: {codes}")

    untrimmed = timing["untrimmed"]
    i_before, q_before = untrimmed["skews"]
    i_after, q_after = attached["skews"]
    print(f"info: skews at code 0, I/Ib {i_before:+.3f} deg, Q/Qb {q_before:+.3f} deg (without the sensor); after the "
          f"pair trims, at alpha code {fixed:+d}, I/Ib {i_after:+.3f} deg, Q/Qb {q_after:+.3f} deg (with the sensor)")
    for code in visited:
        record = spacing_records[code]
        print(f"info: alpha code {code:+d}: spacing {record['worst']:.3f} deg, trimmable {record['trimmable']:+.3f} deg, "
              f"intervals {' '.join(f'{value:.3f}' for value in record['intervals'])} deg")
    print(f"info: spacing at code 0 {untrimmed['worst']:.3f} deg without the sensor; at alpha code {fixed:+d} "
          f"{attached['worst']:.3f} deg with the sensor, {detached['worst']:.3f} deg without")
    if first_sample:
        change = loaded["skews"][0] - detached["skews"][0]
        print(f"info: I/Ib skew at alpha code {fixed:+d} without the sensor {detached['skews'][0]:+.3f} deg, "
              f"{loaded['skews'][0]:+.3f} deg with 1 fF more on ib ({change:+.3f} deg), run on the first sample only")
    else:
        print("info: the 1 fF on ib case runs on the first sample only")
    print("info: sensor offsets " + ", ".join(f"{NAMES[trim]} {offsets[trim]:+.3f} deg" for trim in TRIMS))
    for value in (i_before, q_before, i_after, q_after):
        finite("a skew", value)

    spicerun.figure("untrimmed_deg", untrimmed["worst"])
    spicerun.figure("spacing_deg", max(spacing_records[code]["worst"] for code in visited))
    spicerun.figure("sensor_load_deg", abs(attached["worst"] - detached["worst"]))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        spicerun.fail(str(error))
