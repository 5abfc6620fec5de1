import sys
from pathlib import Path

import numpy as np

import measure
import spicerun
from quadrature import cell_library

CELLS = ["div2", "vsum", "idac", "cml2cmos", "cml2cmos_pair", "tspc", "chopclk", "xorpd", "comp", "bias"]

CLOCK = 4.0e9
OUTPUT = CLOCK / 2
SWING = 0.6
STEP = 2.5e-12
RAMP = 50e-12

# the coupled inputs settle from power-up in about 10 ns
SETTLE = 11e-9
CYCLES = 4
# a switched bank node that is left floating takes about 2 ns to find its level, so each code gets 2 ns first
RESETTLE = 2e-9
WINDOW = CYCLES / OUTPUT
GAP = 0.05e-9
# mismatch runs read the skew over the last 8 cycles
SAMPLE_CYCLES = 8

PAIRS = {"i": ("i", "ib", "ti"), "q": ("q", "qb", "tq")}
LOADS = ("i", "ib", "q", "qb")
RANGE = 15
# the i pair walks up through every code and the q pair down, in the same transient; "-0" is tsign with a zero
# magnitude
SWEEP = ["-0"] + list(range(-RANGE, RANGE + 1))
FIT_CODES = [RANGE, -RANGE, 0]

PROBE = 2e9
SAMPLES = 8
TEMPERATURES = [-40, 125]


def code_bits(code):
    """t3 t2 t1 t0 and tsign for a signed code; "-0" is a zero magnitude with tsign set."""
    if code == "-0":
        return [0, 0, 0, 0], 1
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > RANGE:
        raise ValueError(f"trim code must be an integer within +-{RANGE} or '-0', got {code!r}")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)], int(code < 0)


def code_points(schedule, vdd):
    """PWL points for the five trim inputs from a list of (start time, code)."""
    names = ["3", "2", "1", "0", "_sign"]
    points = {name: [] for name in names}
    for start, code in schedule:
        magnitude, sign = code_bits(code)
        for name, bit in zip(names, magnitude + [sign]):
            level = vdd * bit
            if points[name]:
                points[name] += [(start, points[name][-1][1]), (start + RAMP, level)]
            else:
                points[name].append((0.0, level))
    return points


def pwl(points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times do not increase")
    if len(points) == 1:
        points = points + [(1.0, points[0][1])]
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def pair_skew_ps(time, out, outb, level, start, stop):
    """Mean rising-edge skew of a complementary pair in ps, over the whole out cycles in [start, stop].

    Each cycle runs from a rising edge of out to the next; the skew is how far the first rising edge of outb in
    it lies from the middle, positive when outb is late.
    """
    if not start < stop:
        raise ValueError(f"window start {start!r} is not before its stop {stop!r}")
    rises = measure.crossings(time, out, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole cycles of out in the window, need 2")
    others = measure.crossings(time, outb, level, "rise")
    index = np.searchsorted(others, rises[:-1], side="left")
    if np.any(index >= others.size):
        raise ValueError("outb has no rising edge after the last out edge")
    period = np.diff(rises)
    phase = (others[index] - rises[:-1]) / period
    if np.any(phase >= 1):
        raise ValueError("outb misses a rising edge in an out cycle")
    return float(np.mean(phase * period - period / 2) * 1e12)


def period_spread_ps(time, out, level, start, stop):
    """Largest less smallest period of out in ps over [start, stop]; a relaxation of the middle nodes, which the
    cross-coupling once caused at about 400 MHz, shows as a spread of many ps."""
    rises = measure.crossings(time, out, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole cycles of out in the window, need 2")
    periods = np.diff(rises)
    return float((periods.max() - periods.min()) * 1e12)


def trim_figures(codes, skews):
    """Step, one-sided ranges and wrong-way steps of a trim sweep.

    codes run over -15..15 in either order and skews are the matching rising-edge skews in ps; a positive code
    makes the skew smaller. Returns (largest step, smallest one-sided range, count of steps the wrong way).
    """
    if len(codes) != len(skews):
        raise ValueError(f"{len(codes)} codes against {len(skews)} skews")
    table = dict(zip(codes, skews))
    wanted = set(range(-RANGE, RANGE + 1))
    if set(table) != wanted or len(codes) != len(wanted):
        raise ValueError("a trim sweep needs every code from -15 to +15 once")
    values = np.array([table[code] for code in sorted(table)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a trim sweep holds a non-finite skew")
    steps = -np.diff(values)
    wrong = int(np.count_nonzero(steps <= 0))
    reach = min(table[-RANGE] - table[0], table[0] - table[RANGE])
    return float(np.max(np.abs(steps))), float(reach), wrong


def drive_lines(vdd):
    return ["* tank-like differential clock through 100 ohm",
            f"vckp ckp_source vss sin({vdd / 2} {SWING} {CLOCK} 0 0 0)",
            f"vckn ckn_source vss sin({vdd / 2} {SWING} {CLOCK} 0 0 180)",
            "rckp ckp_source ckp 100", "rckn ckn_source ckn 100",
            "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
            "xpump ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
            "",
            "* the corrector ahead of the pairs, both sums at code 0",
            "xdivider vdd vss ckp ckn ip in qp qn ibias_div div2",
            "xsum_q vdd vss ip in qp qn q_p q_n q_pos q_neg nbias vsum",
            "xdac_q_pos vdd vss vss vss vss vss q_pos nbias idac",
            "xdac_q_neg vdd vss vss vss vss vss q_neg nbias idac",
            "xsum_i vdd vss qp qn ip in i_p i_n i_pos i_neg nbias vsum",
            "xdac_i_pos vdd vss vss vss vss vss i_pos nbias idac",
            "xdac_i_neg vdd vss vss vss vss vss i_neg nbias idac"]


def deck(env, schedules, stop, title="pair converters"):
    """Both pairs behind the corrector, each on its own supply, with the serializer loads and one sensor tap."""
    vdd = env["vdd"]
    lines = [title, spicerun.includes(env, ("sensor",)), f".include {cell_library()}", ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0",
             f"vpair_i vdd_i vss {vdd}", f"vpair_q vdd_q vss {vdd}", ""]
    lines += drive_lines(vdd)
    lines += ["", "* trim codes through 1 kohm"]
    for name, (_, _, prefix) in PAIRS.items():
        for bit, points in code_points(schedules[name], vdd).items():
            lines += [f"v{prefix}{bit} {prefix}{bit}_drive vss {pwl(points)}",
                      f"r{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 1k"]
    lines += ["",
              "xbuffer_i vdd_i vss i_p i_n i ib nbias ti3 ti2 ti1 ti0 ti_sign cml2cmos_pair",
              "xbuffer_q vdd_q vss q_p q_n q qb nbias tq3 tq2 tq1 tq0 tq_sign cml2cmos_pair",
              "xbuffer_fb vdd vss i_p i_n fbck nbias cml2cmos",
              "xbuffer_dummy vdd vss q_p q_n dummy nbias cml2cmos",
              "xdummy_load vdd vss dummy vdd dummy_q dummy_qb tspc",
              "xfeed vdd vss fbck vdd feed feedb tspc",
              "",
              "* serializer load and the sensor on each clock, parked in quadrature mode with clk62 low"]
    for net in LOADS:
        lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__clkinv_8", f"cwire_{net} {net} vss 30f"]
    lines += ["xtap vdd vss i ib q qb vss vss vss tap_sense sensor",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {STEP:g} {stop:.6e} 0",
              "wrdata pair.txt v(i) v(ib) v(q) v(qb) i(vpair_i) i(vpair_q)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(env):
    """Small-signal input capacitance of one pair and one single converter at 2 GHz, inputs at the sum's levels."""
    vdd = env["vdd"]
    return "\n".join([
        "pair converter input capacitance", spicerun.includes(env), ".options method=trap",
        f"vsupply vdd vss {vdd}", "vground vss 0 0",
        "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
        "xpump ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
        "* the sum's output common mode, read from the bias point of a sum at rest",
        "xsum vdd vss vss vss vss vss sum_p sum_n sum_pos sum_neg nbias vsum",
        "xdac_pos vdd vss vss vss vss vss sum_pos nbias idac",
        "xdac_neg vdd vss vss vss vss vss sum_neg nbias idac",
        "epair_p pair_p_src vss sum_p vss 1", "epair_n pair_n_src vss sum_n vss 1",
        "esingle_p single_p_src vss sum_p vss 1", "esingle_n single_n_src vss sum_n vss 1",
        "vpair_p pair_p_src pair_p dc 0 ac 0.5", "vpair_n pair_n_src pair_n dc 0 ac 0.5 180",
        "vsingle_p single_p_src single_p dc 0 ac 0.5", "vsingle_n single_n_src single_n dc 0 ac 0.5 180",
        "xpair vdd vss pair_p pair_n out outb nbias vss vss vss vss vss cml2cmos_pair",
        "xsingle vdd vss single_p single_n single nbias cml2cmos",
        "xfeed vdd vss single vdd feed feedb tspc",
        ".control", "set num_threads=1",
        f"ac lin 1 {PROBE:g} {PROBE:g}",
        "let cpair = -imag(i(vpair_p)) / (2 * pi * 2e9 * 0.5)",
        "let cpairn = imag(i(vpair_n)) / (2 * pi * 2e9 * 0.5)",
        "let csingle = -imag(i(vsingle_p)) / (2 * pi * 2e9 * 0.5)",
        "let csinglen = imag(i(vsingle_n)) / (2 * pi * 2e9 * 0.5)",
        "echo cap_values = $&cpair $&cpairn $&csingle $&csinglen",
        ".endc", ".end"]) + "\n"


def schedules(codes, held=False):
    """Code schedules for both pairs and the measuring windows: the i pair takes each code and the q pair its
    negative, so one transient checks both banks of both pairs. With held, the first code is applied from the
    start and read as soon as the inputs have settled."""
    plan = {"i": [(0.0, codes[0] if held else 0)], "q": [(0.0, negated(codes[0]) if held else 0)]}
    windows = []
    time = SETTLE
    for number, code in enumerate(codes):
        wait = 0.0 if held and number == 0 else RESETTLE
        if wait:
            plan["i"].append((time, code))
            plan["q"].append((time, negated(code)))
        windows.append((code, time + wait, time + wait + WINDOW))
        time += wait + WINDOW + GAP
    return plan, windows, time


def negated(code):
    return code if code in ("-0", 0) else -code


def run_sweep(env, codes, name, held=False):
    plan, windows, stop = schedules(codes, held)
    spicerun.run(deck(env, plan, stop, f"pair converters, trim codes {codes[0]} to {codes[-1]}"), name, env["dir"])
    table = measure.load_table(env["dir"] / "pair.txt")
    level = env["vdd"] / 2
    readings = {"i": {}, "q": {}}
    for code, start, end in windows:
        readings["i"][code] = pair_skew_ps(table["time"], table["v(i)"], table["v(ib)"], level, start, end)
        readings["q"][negated(code)] = pair_skew_ps(table["time"], table["v(q)"], table["v(qb)"], level, start, end)
    return readings, table, windows


def trim_fit(env, folder):
    """Nominal trim step in ps a code and skew at code 0 (mean and each pair), from codes +-15 and 0 on both pairs. env is
    spicerun.environment()'s dict; the deck and its table are written in folder."""
    env = {**env, "dir": Path(folder)}
    readings, _, _ = run_sweep(env, FIT_CODES, "pair_fit", held=True)
    for name, reading in readings.items():
        print(f"info: {name} pair skew at codes -15, 0 and +15: {reading[-RANGE]:+.3f}, {reading[0]:+.3f} and "
              f"{reading[RANGE]:+.3f} ps")
    steps = [(reading[-RANGE] - reading[RANGE]) / (2 * RANGE) for reading in readings.values()]
    return {"step_ps": float(np.mean(steps)), "skew_ps": float(np.mean([reading[0] for reading in readings.values()])),
            "skew_i_ps": float(readings["i"][0]), "skew_q_ps": float(readings["q"][0])}


def sample_run(env):
    stop = SETTLE + SAMPLE_CYCLES / OUTPUT
    spicerun.run(deck(env, {"i": [(0.0, 0)], "q": [(0.0, 0)]}, stop, "pair converters, code 0"), "pair_sample", env["dir"])
    table = measure.load_table(env["dir"] / "pair.txt")
    start, end = SETTLE, table["time"][-1]
    level = env["vdd"] / 2
    spicerun.figure("skew_i_ps", pair_skew_ps(table["time"], table["v(i)"], table["v(ib)"], level, start, end))
    spicerun.figure("skew_q_ps", pair_skew_ps(table["time"], table["v(q)"], table["v(qb)"], level, start, end))
    print("info: spread of the output periods at code 0: "
          + ", ".join(f"{net} {period_spread_ps(table['time'], table[f'v({net})'], level, start, end):.2f} ps" for net in LOADS))


def nominal_run(env):
    readings, table, windows = run_sweep(env, SWEEP, "pair_sweep")
    for name, reading in readings.items():
        print(f"info: {name} pair skew by code (ps): " + ", ".join(f"{code}: {reading[code]:+.3f}" for code in SWEEP))
    figures = [trim_figures(list(range(-RANGE, RANGE + 1)), [reading[code] for code in range(-RANGE, RANGE + 1)])
               for reading in readings.values()]
    spicerun.figure("trim_step_ps", max(step for step, _, _ in figures))
    spicerun.figure("trim_range_ps", min(reach for _, reach, _ in figures))
    spicerun.figure("trim_wrong_steps", sum(wrong for _, _, wrong in figures))
    spicerun.figure("zero_sign_ps", max(abs(reading["-0"] - reading[0]) for reading in readings.values()))
    spicerun.figure("skew_i_ps", readings["i"][0])
    spicerun.figure("skew_q_ps", readings["q"][0])

    # power of each pair with its load, at code 0
    code_zero = next((start, end) for code, start, end in windows if code == 0)
    print("info: spread of the output periods at code 0: "
          + ", ".join(f"{net} {period_spread_ps(table['time'], table[f'v({net})'], env['vdd'] / 2, *code_zero):.2f} ps"
                      for net in LOADS))
    power = [measure.average_power_mw(table["time"], table[f"i(vpair_{name})"], env["vdd"], *code_zero) for name in PAIRS]
    print(f"info: pair power at code 0: i {power[0]:.3f} mW, q {power[1]:.3f} mW")
    spicerun.figure("power_mw", max(power))

    text = spicerun.run(capacitance_deck(env), "pair_input", env["dir"])
    pair_p, pair_n, single_p, single_n = spicerun.echoed(text, "cap_values", 4)
    print(f"info: input capacitance at 2 GHz: pair {pair_p * 1e15:.2f} and {pair_n * 1e15:.2f} fF, "
          f"cml2cmos {single_p * 1e15:.2f} and {single_n * 1e15:.2f} fF")
    spicerun.figure("cin_pair_ff", pair_p * 1e15)
    spicerun.figure("cin_single_ff", single_p * 1e15)


def config(project):
    """A configuration for the pair decks alone, with the models and corners of the project's limits and rows
    at the plan's budgets for the pair converter."""
    import tomllib

    import loop

    settings = tomllib.loads((spicerun.ROOT / project).read_text())
    limits = tomllib.loads((spicerun.ROOT / settings["include"]).read_text())
    lines = [f"kind = {loop.toml_value(limits['kind'])}", f"kit = {loop.toml_value(limits['kit'])}", ""]
    lines += loop.table_lines("[models]", limits["models"])
    for corner in limits["corner"]:
        lines += loop.table_lines("[[corner]]", corner)
    lines += loop.table_lines("[library]", settings["library"])
    lines += loop.table_lines("[spice]", settings["spice"])
    lines += loop.table_lines("[[bench]]", {"name": "pair", "command": "python3 benches/pair.py", "cell": CELLS,
                                            "minutes": 20})
    lines += loop.table_lines("[[bench]]", {"name": "pair_fit", "command": "python3 benches/pair.py fit",
                                            "cell": CELLS, "minutes": 10})
    rows = [
        {"name": "pair_skew_i", "figure": "pair.skew_i_ps", "max": 1.0, "unit": "ps", "samples": SAMPLES,
         "statistic": "sigma", "about": "raw rising-edge skew of the i pair at code 0"},
        {"name": "pair_skew_q", "figure": "pair.skew_q_ps", "max": 1.0, "unit": "ps", "samples": SAMPLES,
         "statistic": "sigma", "about": "raw rising-edge skew of the q pair at code 0"},
        {"name": "pair_trim_step", "figure": "pair.trim_step_ps", "max": 0.3, "unit": "ps",
         "at": {"temp": TEMPERATURES}, "about": "largest skew change between adjacent trim codes"},
        {"name": "pair_trim_range", "figure": "pair.trim_range_ps", "min": 4.5, "unit": "ps",
         "at": {"temp": TEMPERATURES}, "about": "smaller of the skew changes from code 0 to +15 and to -15"},
        {"name": "pair_trim_monotonic", "figure": "pair.trim_wrong_steps", "max": 0,
         "at": {"temp": TEMPERATURES}, "about": "trim steps that do not move the skew the way the code asks"},
        {"name": "pair_power", "figure": "pair.power_mw", "max": 4.5, "unit": "mW",
         "about": "one pair with its serializer load and sensor tap"},
    ]
    for row in rows:
        lines += loop.table_lines("[[spec]]", row)
    return "\n".join(lines)


def fit_run(env):
    result = trim_fit(env, env["dir"])
    spicerun.figure("fit_step_ps", result["step_ps"])
    spicerun.figure("fit_skew_ps", result["skew_ps"])


def main(fit=False):
    env = spicerun.environment()
    spicerun.announce(env, CELLS)
    if fit:
        fit_run(env)
    elif env["seed"]:
        sample_run(env)
    else:
        nominal_run(env)


if __name__ == "__main__":
    sys.path.insert(0, str(spicerun.ROOT))
    try:
        if sys.argv[1:] == ["config"]:
            print(config("signoff/twiq.toml"))
            sys.exit(0)
        if sys.argv[1:] not in ([], ["fit"]):
            raise ValueError("usage: pair.py [config|fit]")
        main(sys.argv[1:] == ["fit"])
    except (spicerun.SimulationError, ValueError, KeyError, OSError) as error:
        spicerun.fail(str(error))
