import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import measure
import spicerun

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

# window lengths in output cycles: spacing figures over 16, the phase at the range ends and the 1 fF skew over 4
CYCLES = 16
SHORT = 4
SETTLE = 4e-9
RESETTLE = 1.5e-9
RELOAD = 2e-9

# drive means are taken over 1 ns (whole 4 GHz periods) at the end of the spacing window and again in the
# other chop state once the detector output has recovered from the toggle, about 2 ns; the taps may load
# the clocks differently in the two chop states, so spacing is always measured in the same one
PART = 1e-9
CLEAR = 2.5e-9

# decisions follow the start-up kick, which is over by about 2.7 ns at tt; a decision must see
# its code's settled average within a quarter of the change per code (and never needs better than 1 mV)
TAU = 40e-9
DECIDE = 3e-9
HOLD = 0.6e-9
READ = 0.5e-9
TOLERANCE = 1e-3
SHARE = 0.25
RETRIES = 2

RANGE = 15
SWEEP = (0, -15, 15)
SEARCH = 5
STEPS = 8
FIRST_SEEDS = ("", "1")

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TAPS = ("i", "ib", "q", "qb")
AVERAGES = ("v(xsensor.avp)", "v(xsensor.avn)")
DRIVES = ("v(xsensor.xdetector.rp)", "v(xsensor.xdetector.rn)")
VECTORS = ("v(i)", "v(ib)", "v(q)", "v(qb)", "v(clk62)", "v(sense)", *AVERAGES, *DRIVES, "i(vsensor)")
WIRE = 1e-3
OPEN = 1e12
EXTRA = 1e-15
HORIZON = 1e-6


class Session:
    """One ngspice process in pipe mode, so that the kit's models are read once for every analysis."""

    MARK = "@@ready"
    # in pipe mode a bad command or vector only warns, so these count as failures too
    REFUSED = r"(?im)^.*\b(is not available|unknown command|no such vector|syntax error)\b.*$"

    def __init__(self, text, name, folder):
        self.name = name
        self.folder = Path(folder)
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
        fatal = re.search(spicerun.FATAL, output) or re.search(self.REFUSED, output)
        if fatal:
            raise spicerun.SimulationError(f"{self.name}: ngspice failed: {fatal.group(0).strip()} (log {self.log.name})")
        return output

    def report(self, name):
        used = self.cpu()
        print(f"info: cpu {name} {used - self.counted:.1f} s")
        self.counted = used

    def table(self, title):
        self.command(f"wrdata {title}.txt {' '.join(VECTORS)}")
        table = measure.load_table(self.folder / f"{title}.txt")
        missing = [name for name in VECTORS if name not in table]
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


def code_points(schedule, vdd):
    """PWL points for cp3..cp0 and cn3..cn0 from a list of (start time, code)."""
    sources = {}
    for side, name in ((0, "cp"), (1, "cn")):
        for position, bit in enumerate((3, 2, 1, 0)):
            points = []
            for start, code in schedule:
                level = vdd * bits(code)[side][position]
                if points:
                    points += [(start, points[-1][1]), (start + RAMP, level)]
                else:
                    points.append((0.0, level))
            sources[f"v{name}{bit}"] = points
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


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spicerun.SimulationError("PDK_ROOT is unset, so the serializer load cell can't be found")
    path = Path(root) / CELL_LIBRARY
    if not path.is_file():
        raise spicerun.SimulationError(f"no standard-cell library at {path}")
    return path


def deck(env):
    vdd = env["vdd"]
    lines = ["quadrature bench", spicerun.includes(env, LEVELS), f".include {cell_library()}",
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
    for name in ("cp", "cn"):
        for bit in (3, 2, 1, 0):
            lines += [f"v{name}{bit} {name}{bit}_drive vss pwl(0 0 1 0)", f"r{name}{bit} {name}{bit}_drive {name}{bit} 1k"]
    lines += ["",
              "xqgen vdd vss ckp ckn cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 i ib q qb fbck nbias ibias_div qgen",
              "",
              "* serializer load on each clock"]
    for net in TAPS:
        lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__clkinv_8", f"cwire_{net} {net} vss 30f"]
    lines += ["cextra ib vss 0",
              "",
              "* divider feed: the first flop of the divide-by-16",
              "xfeed vdd vss fbck vdd feed feedb tspc",
              "",
              "* clk62 through 100 ohm: falling edges toggle the chop, rising edges clock the comparator",
              "vclock clock_source vss pwl(0 0 1 0)",
              "rclock clock_source clk62 100",
              "",
              "* the taps reach the clocks through 1 mohm, so one netlist also serves the detached case"]
    for net in TAPS:
        lines += [f"rtap_{net} {net} tap_{net} {WIRE}", f"rpark_{net} tap_{net} vss {OPEN}"]
    lines += ["vsensor vdd sensor_vdd 0",
              "xsensor sensor_vdd vss tap_i tap_ib tap_q tap_qb clk62 sense sensor",
              "csense sense vss 5f",
              "",
              f".param start_p={0.8 * vdd:.5f} start_n={0.8 * vdd:.5f}",
              f".ic v({AVERAGES[0][2:-1]})={{start_p}} v({AVERAGES[1][2:-1]})={{start_n}}",
              ".end"]
    return "\n".join(lines) + "\n"


def attach(attached=True, extra=0.0):
    lines = []
    for net in TAPS:
        lines += [f"alter rtap_{net} = {WIRE if attached else OPEN:g}", f"alter rpark_{net} = {OPEN if attached else WIRE:g}"]
    return lines + [f"alter cextra capacitance = {extra:g}"]


def window(table, start, stop):
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise ValueError(f"too few samples between {start:.3e} and {stop:.3e} s")
    return inside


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


def mean(table, name, start, stop):
    inside = window(table, start, stop)
    time = table["time"][inside]
    return float(np.trapezoid(table[name][inside], time) / (time[-1] - time[0]))


def direction(ones, count, slope):
    """+1 or -1 for the step the loop takes at a code, 0 where the decisions split."""
    balance = 2 * ones - count
    if balance == 0:
        return 0
    # sense = 1 means i->q is wide, so the loop steps toward a smaller trimmable error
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


def bracket(steps):
    """The codes between which the loop settles, from the step it takes at each code.

    Returns (codes, None) when the steps show them: the highest code stepping up, the lowest code
    above it stepping down and any split codes between, or the range end the loop runs into.
    Otherwise (None, code) with the next code to look at.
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
        return None, missing[0]
    return list(range(top, low + 1)), None


def next_code(steps, detector):
    """The next code for the drive-mean search: inside the bracket, nearest where the detector reads zero."""
    codes, candidate = bracket(steps)
    if codes is not None or candidate is None:
        return candidate
    top = max((code for code in steps if steps[code] > 0), default=None)
    downs = [code for code in steps if steps[code] < 0 and (top is None or code > top)]
    if top is None or not downs:
        return candidate
    low = min(downs)
    zero = crossing({top: detector[top], low: detector[low]})
    if zero is None:
        return candidate
    return int(min(max(round(zero), top + 1), low - 1))


class Sweep:
    """One transient that visits codes in segments, paused between them so that later codes can
    follow from the earlier ones. A segment holds a spacing window and, where the drive means are wanted,
    a chop toggle and a part in the other state after it."""

    def __init__(self, session, env):
        self.session = session
        self.vdd = env["vdd"]
        self.time = 0.0
        self.schedule = [(0.0, SWEEP[0])]
        self.edges = []
        self.records = []
        self.table = None
        self.falls = 0

    def toggle(self, time):
        self.edges += [time - HOLD, time]
        self.falls += 1

    def segment(self, code, cycles, settle, chop=True, attached=True, extra=0.0):
        start = self.time
        if code != self.schedule[-1][1]:
            self.schedule.append((start + 2 * EDGE, code))
        # every spacing window lies in the chop state of the operating point, so the chop is put back first
        first = start + settle
        back = None
        if self.falls % 2:
            back = start + 2 * EDGE + HOLD
            self.toggle(back)
            first = max(first, back + RESETTLE)
        stop = first + (cycles + 2) / OUTPUT
        end = stop
        if chop:
            self.toggle(stop)
            end = stop + CLEAR + PART

        commands = [alter_pwl(source, points) for source, points in code_points(self.schedule, self.vdd).items()]
        commands.append(alter_pwl("vclock", clock_points(self.edges, self.vdd)))
        commands += attach(attached, extra)
        commands += ["delete all", f"stop when time > {end:.6e}"]
        if start == 0:
            commands += [f"save {' '.join(VECTORS)}", f"tran {STEP} {HORIZON:.4e} 0 {STEP}"]
        else:
            commands.append("resume")
        self.session.command("\n".join(commands))
        self.table = self.session.table("sweep")
        self.time = float(self.table["time"][-1])

        worst, trimmable, intervals = spacing(self.table, first, stop, self.vdd, cycles)
        # the drive creeps for several ns after a toggle, so both states are read the same time after theirs
        spans = {0: (back + CLEAR, back + CLEAR + PART) if back is not None else (stop - PART, stop)}
        if chop:
            spans[1] = (end - PART, end)
        parts = {state: {"drive": tuple(mean(self.table, drive, low, high) for drive in DRIVES), "span": (low, high)}
                 for state, (low, high) in spans.items()}
        record = {"code": code, "cycles": cycles, "worst": worst, "trimmable": trimmable, "intervals": intervals,
                  "skews": skews(intervals), "attached": attached, "extra": extra, "window": (first, stop),
                  "states": parts}
        readings = {state: part["drive"][0] - part["drive"][1] for state, part in parts.items()}
        if len(readings) == 2:
            record["detector"] = float(np.mean(list(readings.values())))
        else:
            # one chop state only: less that state's share as the first window measured it
            reference = self.records[0]
            state, reading = next(iter(readings.items()))
            shares = {key: part["drive"][0] - part["drive"][1] for key, part in reference["states"].items()}
            record["detector"] = reading - (shares[state] - reference["detector"])
        self.records.append(record)
        return record


class Decisions:
    """Comparator decisions at a code in short fresh analyses, each started so that the averages stand
    at that code's settled values when the comparator is clocked, once in each chop state."""

    def __init__(self, session, env, sweep):
        self.session = session
        self.vdd = env["vdd"]
        # start-up response of each average from a zero start, from the sweep's first nanoseconds
        table = sweep.table
        self.response = [float(np.interp(DECIDE, table["time"], table[column]) - table[column][0] * math.exp(-DECIDE / TAU))
                         for column in AVERAGES]
        self.results = {}

    def run(self, code, states, slope, per_code):
        targets = [(states[0][k] + states[1][k]) / 2 for k in (0, 1)]
        edges = [DECIDE, DECIDE + HOLD, DECIDE + 2 * HOLD]
        reads = np.array([edges[0], edges[2]])
        stop = edges[-1] + READ + 0.1e-9
        title = f"decide_{'m' if code < 0 else 'p'}{abs(code)}"
        wanted = targets[0] - targets[1]
        tolerance = max(TOLERANCE, SHARE * per_code)

        for attempt in range(RETRIES + 1):
            starts = [(target - response) * math.exp(DECIDE / TAU) for target, response in zip(targets, self.response)]
            commands = [f"alterparam start_p={starts[0]:.6f}", f"alterparam start_n={starts[1]:.6f}", "reset"]
            commands += [alter_pwl(source, points) for source, points in code_points([(0.0, code)], self.vdd).items()]
            commands.append(alter_pwl("vclock", clock_points(edges, self.vdd)))
            commands += attach()
            commands += [f"save {' '.join(VECTORS)}", f"tran {STEP} {stop:.4e} 0 {STEP}"]
            self.session.command("\n".join(commands))
            table = self.session.table(title)
            self.session.report(title if not attempt else f"{title}_again{attempt}")

            # read just ahead of each clock edge, before the comparator kicks back onto the averages; the
            # start-up response seen here serves the next start, since it depends on where the averages stand
            values = [np.interp(reads - EDGE, table["time"], table[column]) for column in AVERAGES]
            self.response = [float(np.mean(value)) - start * math.exp(-DECIDE / TAU) for value, start in zip(values, starts)]
            held = [float(value) for value in values[0] - values[1]]
            miss = max(abs(value - wanted) for value in held)
            if miss <= tolerance:
                break
            if attempt == RETRIES:
                raise ValueError(f"code {code}: the averages missed their settled values at the decisions by "
                                 f"{miss * 1e3:.2f} mV after {RETRIES + 1} starts")

        # the latch holds sense until the next decision, so it is read shortly after its own
        samples = np.interp(reads + READ, table["time"], table["v(sense)"])
        if np.any((samples > 0.2 * self.vdd) & (samples < 0.8 * self.vdd)):
            raise ValueError(f"code {code}: sense output not at a logic level")
        ones = int(np.count_nonzero(samples > self.vdd / 2))
        result = {"code": code, "ones": ones, "count": len(samples), "held": held, "wanted": wanted, "tolerance": tolerance,
                  "step": direction(ones, len(samples), slope), "attempts": attempt + 1}
        self.results[code] = result
        return result


def spacing_run(session, env, codes):
    """Spacing at codes the sweep did not reach, one window after another in a fresh run with the chop held."""
    schedule, windows, time = [], [], 0.0
    for code in codes:
        settle = SETTLE if not schedule else RESETTLE
        schedule.append((time + 2 * EDGE if schedule else 0.0, code))
        windows.append((time + settle, time + settle + (CYCLES + 2) / OUTPUT))
        time = windows[-1][1]
    title = "spacing_" + "_".join(f"{'m' if code < 0 else 'p'}{abs(code)}" for code in codes)
    commands = ["reset"] + [alter_pwl(source, points) for source, points in code_points(schedule, env["vdd"]).items()]
    commands += attach() + [f"save {' '.join(VECTORS)}", f"tran {STEP} {time:.4e} 0 {STEP}"]
    session.command("\n".join(commands))
    table = session.table(title)
    session.report(title)
    records = {}
    for code, (first, stop) in zip(codes, windows):
        worst, trimmable, intervals = spacing(table, first, stop, env["vdd"], CYCLES)
        records[code] = {"code": code, "cycles": CYCLES, "worst": worst, "trimmable": trimmable, "intervals": intervals,
                         "skews": skews(intervals)}
    return records


def settled_states(record):
    """Drive means of the two chop states as ((p, n) in state 0, (p, n) in state 1)."""
    return record["states"][0]["drive"], record["states"][1]["drive"]


def predicted_states(records, code):
    """Drive means at an undecided code, by a line through the two measured codes nearest it."""
    nearest = sorted(records, key=lambda known: (abs(known - code), known))[:2]
    if len(nearest) < 2:
        raise ValueError(f"no two measured codes to predict code {code:+d} from")
    low, high = sorted(nearest)
    weight = (code - low) / (high - low)
    return tuple(tuple((1 - weight) * a + weight * b for a, b in zip(state_low, state_high))
                 for state_low, state_high in zip(settled_states(records[low]), settled_states(records[high])))


def main():
    env = spicerun.environment()
    spicerun.announce(env, CELLS)
    vdd = env["vdd"]
    first_sample = env["seed"] in FIRST_SEEDS

    session = Session(deck(env), "quadrature", env["dir"])
    try:
        # code sweep
        sweep = Sweep(session, env)
        sweep.segment(SWEEP[0], CYCLES, SETTLE)
        for code in SWEEP[1:]:
            sweep.segment(code, SHORT, RESETTLE, chop=False)
        by_code = {record["code"]: record for record in sweep.records}
        untrimmed = by_code[0]
        slope = (by_code[RANGE]["trimmable"] - by_code[-RANGE]["trimmable"]) / (2 * RANGE)
        if slope == 0:
            raise ValueError("the corrector code does not move the spacing")
        print("info: code sweep, trimmable error (mean of i->q and ib->qb less 90) in degrees: "
              + ", ".join(f"{code:+d}: {by_code[code]['trimmable']:+.3f}" for code in sorted(by_code)))
        print(f"info: phase per code {slope:+.4f} deg, at code -15 {by_code[-RANGE]['trimmable']:+.3f} deg, "
              f"at code +15 {by_code[RANGE]['trimmable']:+.3f} deg")
        # equal weight to the two chop states
        power = np.mean([measure.average_power_mw(sweep.table["time"], sweep.table["i(vsensor)"], vdd, low, high, sign=1)
                         for low, high in (part["span"] for part in untrimmed["states"].values())])
        print(f"info: sensor power {power:.3f} mW (code 0, both chop states)")
        i_skew, q_skew = untrimmed["skews"]
        print(f"info: skew at code +0: i/ib {i_skew:+.3f} deg, q/qb {q_skew:+.3f} deg")

        # search by drive means: the codes where the detector output changes sign
        measured = {record["code"]: record for record in sweep.records}
        for count in range(SEARCH + 1):
            steps = {code: direction(int(record["detector"] > 0), 1, slope) for code, record in measured.items()}
            codes, _ = bracket(steps)
            wanted = next_code(steps, {code: record["detector"] for code, record in measured.items()})
            if codes is not None:
                short = [code for code in codes if measured[code]["cycles"] < CYCLES]
                if not short:
                    break
                wanted = short[0]
            if count == SEARCH:
                raise ValueError(f"the drive-mean search found no pair of codes in {SEARCH} windows")
            measured[wanted] = sweep.segment(wanted, CYCLES, RESETTLE)
        center = crossing({code: record["trimmable"] for code, record in measured.items()})
        if center is None:
            center = float(RANGE if abs(by_code[RANGE]["trimmable"]) < abs(by_code[-RANGE]["trimmable"]) else -RANGE)
        print(f"info: null by edge timing at code {center:+.2f}")
        zero = crossing({code: record["detector"] for code, record in measured.items()})
        differences = {code: record["detector"] for code, record in measured.items()}
        gain = (differences[RANGE] - differences[-RANGE]) / (by_code[RANGE]["trimmable"] - by_code[-RANGE]["trimmable"])
        print(f"info: detector gain {gain * 1e3:.2f} mV/deg; drive means read zero at code "
              + (f"{zero:+.2f}, a detector offset of {(zero - center) * slope:+.3f} deg" if zero is not None
                 else "beyond the range"))

        # load cases at the last searched code, in the same transient
        attached = sweep.records[-1]
        fixed = attached["code"]
        if attached["cycles"] < CYCLES:
            raise ValueError("the sweep ended without a full window at a searched code")
        detached = sweep.segment(fixed, CYCLES, RELOAD, chop=False, attached=False)
        if first_sample:
            loaded = sweep.segment(fixed, SHORT, RELOAD, chop=False, extra=EXTRA)
        session.report("sweep")

        # comparator decisions at the codes the drive means bracket, then outward until the loop's pair shows
        decisions = Decisions(session, env, sweep)
        per_code = abs(differences[RANGE] - differences[-RANGE]) / (2 * RANGE)
        steps = {}
        candidates = [code for code in (codes or []) if code in measured]
        for code in candidates:
            steps[code] = decisions.run(code, settled_states(measured[code]), slope, per_code)["step"]
        for count in range(STEPS + 1):
            visited, wanted = bracket(steps) if steps else (None, candidates[0] if candidates else None)
            if visited is not None:
                break
            if count == STEPS:
                raise ValueError(f"the decisions found no pair of codes after stepping {STEPS} codes outward")
            known = {code: record for code, record in measured.items() if len(record.get("states", ())) == 2}
            states = settled_states(known[wanted]) if wanted in known else predicted_states(known, wanted)
            steps[wanted] = decisions.run(wanted, states, slope, per_code)["step"]

        # spacing at visited codes that only the decisions reached
        missing = [code for code in visited if code not in measured or measured[code]["cycles"] < CYCLES]
        if missing:
            measured.update(spacing_run(session, env, missing))
    finally:
        session.close()

    for code in sorted(decisions.results):
        result = decisions.results[code]
        record = measured.get(code)
        edges = (f"spacing {record['worst']:.3f} deg, trimmable {record['trimmable']:+.3f} deg, "
                 f"i/ib skew {record['skews'][0]:+.3f} deg, q/qb skew {record['skews'][1]:+.3f} deg, "
                 if record and record["cycles"] >= CYCLES else "")
        print(f"info: code {code:+d}: sense 1 in {result['ones']} of {result['count']} decisions, {edges}"
              f"avp-avn at the decisions {result['held'][0] * 1e3:+.2f} and {result['held'][1] * 1e3:+.2f} mV "
              f"against {result['wanted'] * 1e3:+.2f} mV settled, {result['attempts']} start(s)")
    flip = (visited[0] + visited[-1]) / 2
    print(f"info: the loop alternates over codes {visited}; sensor offset {(flip - center) * slope:+.3f} deg "
          f"(decision flip against the edge-timing null, resolution half a code)")

    attached_worst = attached["worst"]
    print(f"info: spacing at code {fixed:+d} {attached_worst:.3f} deg with the sensor, {detached['worst']:.3f} deg without")
    before = attached["skews"][0]
    if first_sample:
        after = loaded["skews"][0]
        print(f"info: i/ib skew at code {fixed:+d} {before:+.3f} deg, {after:+.3f} deg with 1 fF more on ib "
              f"({after - before:+.3f} deg), run on the first sample only")
    else:
        print(f"info: i/ib skew at code {fixed:+d} {before:+.3f} deg; the 1 fF on ib case runs on the first sample only")
    i_skew, q_skew = attached["skews"]
    print(f"info: skew at code {fixed:+d}: i/ib {i_skew:+.3f} deg, q/qb {q_skew:+.3f} deg")

    spicerun.figure("untrimmed_deg", untrimmed["worst"])
    spicerun.figure("spacing_deg", max(measured[code]["worst"] for code in visited))
    spicerun.figure("sensor_load_deg", abs(attached_worst - detached["worst"]))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        spicerun.fail(str(error))
