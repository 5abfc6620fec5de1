import math
import os
import sys
from pathlib import Path

import numpy as np

from . import equations, loopmeasure
from .params import check as check_params, load as load_params

ROOT = Path(__file__).resolve().parent.parent
OSCILLATOR = ROOT / "build" / "vco.osdi"
CONTROLLER = ROOT / "build" / "twiq_ctrl_cosim.so"

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
DIVIDE = 32

RESET_RELEASE = 100e-9
# a lock later than 40 us fails its row whether or not it is seen
LOCK_STOP = 41e-6
RAMP = 100e-6
RAMP_START = 40e-6
RAMP_TAIL = 2e-6
REFERENCE_DELAY = 1e-9
EDGE = 40e-12
POINTS_PER_CYCLE = 50
# the lock and ramp runs read the same lock time, band, vctrl and trim code at 32 points a reference cycle
# as at 50 and 100; at 25 and below the controller's window counts shift and lock moves by a microsecond or more
LOOP_POINTS_PER_CYCLE = 32
OUTPUT_STEP = 0.25e-9

# XSPICE parts cut trtol to 1 unless told otherwise, which costs a third more steps in the long runs. At 20
# the long runs take a tenth fewer steps than at 7, with the same lock, band and ramp figures. The step run is
# short and is compared with transistors, so it takes tight tolerances
LOOP_OPTIONS = "xtrtol=20"
STEP_OPTIONS = "trtol=1 reltol=1e-4"
RAMP_ENDS = (-40.0, 125.0)
SETTLED_CYCLES = 10

SAVED = ["phase", "vctrl", "temp", "bandcode", "code", "codei", "codeq", "locked", "preset", "failalpha", "faili",
         "failq"]
TRIMS = (("pair I", "codei"), ("pair Q", "codeq"), ("alpha", "code"))

# untrimmed errors of the lock and ramp runs: the worst untrimmed quadrature error from mismatch, and three sigma
# of the pair converters' raw rising-edge skew, on top of the fitted nominal values
MISMATCH_QUADRATURE_DEG = 4.5
MISMATCH_SKEW_PS = 3.0
DEG_PER_PS = 360 * 2e9 * 1e-12
CODE_END = 15


class ModelError(RuntimeError):
    pass


def frequency(params, band, vctrl, temp):
    offset = vctrl - params["vco_vmid"]
    x = 1 + params["vco_kband"] * (31 - band) - params["vco_kv1"] * offset + params["vco_kv2"] * offset ** 2
    return params["vco_ftop_hz"] * (1 + params["vco_tc"] * (temp - 27)) / math.sqrt(x)


def trimmable_error_deg(params, temp, code):
    return (params["trim_error_code0_deg"] + params["trim_error_tc"] * (np.asarray(temp) - 27)
            + params["trim_deg_per_code"] * np.asarray(code))


def pair_skew_ps(params, pair, code):
    return params[f"pair_skew_{pair}_ps"] - params["pair_step_ps"] * np.asarray(code)


def spacing_error_deg(params, temp, code, code_i, code_q):
    """Largest deviation from 90 deg of the four rising-edge intervals.

    With the trimmable error a (the mean of I->Q and Ib->Qb less 90 deg) and each pair's skew s (Ib or Qb
    late from the half period), the intervals are 90 + a -+ (s_q - s_i)/2 and 90 - a +- (s_i + s_q)/2, so
    the largest deviation is |a| + (|s_i| + |s_q|)/2."""
    skews = np.abs(pair_skew_ps(params, "i", code_i)) + np.abs(pair_skew_ps(params, "q", code_q))
    return np.abs(trimmable_error_deg(params, temp, code)) + DEG_PER_PS * skews / 2


def mismatch_case(params):
    return dict(params, trim_error_code0_deg=params["trim_error_code0_deg"] + MISMATCH_QUADRATURE_DEG,
                pair_skew_i_ps=params["pair_skew_i_ps"] + MISMATCH_SKEW_PS,
                pair_skew_q_ps=params["pair_skew_q_ps"] - MISMATCH_SKEW_PS)


def detector_offset(params):
    """Offset of the detector's fb input that makes the model settle at the fitted static phase offset.

    The model's pump mismatch alone leaves fb late by the reset time times (down - up) / up, so the
    detector takes the rest."""
    scale = 1 + params["icp_tc"] * (params["temp"] - 27)
    up = (params["icp_a"] + 0.5 * params["icp_mismatch_a"]) * scale
    down = (params["icp_a"] - 0.5 * params["icp_mismatch_a"]) * scale
    if up <= 0 or down <= 0:
        raise ModelError(f"pump currents are not positive: up {up:.3g}, down {down:.3g} A")
    return params["static_offset_s"] - params["pfd_reset_s"] * (down - up) / up


def loop_cells(params, delay=REFERENCE_DELAY):
    keys = ["vco_ftop_hz", "vco_kband", "vco_kv1", "vco_kv2", "vco_vmid", "vco_tc", "feedback_delay_s",
            "icp_a", "icp_mismatch_a", "icp_tc", "pfd_reset_s", "preset_v", "trim_deg_per_code",
            "trim_error_code0_deg", "trim_error_tc", "sensor_offset_deg", "window_low_v", "window_high_v",
            "pair_step_ps", "pair_skew_i_ps", "pair_skew_q_ps", "sensor_offset_i_ps",
            "sensor_offset_q_ps"]
    values = " ".join(f"{key}={params[key]:.9g}" for key in keys)
    return f"""* oscillator, reference, detector, pump, preset switch, sensor and window comparators
nloop vdd 0 vctrl temp band4 band3 band2 band1 band0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 preset
+ mode1 mode0 ti3 ti2 ti1 ti0 ti_sign tq3 tq2 tq1 tq0 tq_sign
+ ref fb phase sense vhi vlo bandcode code codei codeq twiq_loop
.model twiq_loop twiq_loop {values} detector_offset_s={detector_offset(params):.9g}
+ ref_hz={REFERENCE:.9g} ref_delay_s={delay:.12g}

* filter
rzero vctrl zero {params['r_ohm']}
czero zero 0 {params['c1_f']}
cshunt vctrl 0 {params['c2_f']}
.ic v(vctrl)={params['preset_v']} v(zero)={params['preset_v']}"""


def controller(params, library):
    vdd = params["vdd"]
    outputs = ["preset", "band4", "band3", "band2", "band1", "band0",
               "cp3", "cp2", "cp1", "cp0", "cn3", "cn2", "cn1", "cn0", "mode1", "mode0",
               "ti3", "ti2", "ti1", "ti0", "ti_sign", "tq3", "tq2", "tq1", "tq0", "tq_sign",
               "locked", "failalpha", "faili", "failq"]
    return f"""* controller through d_cosim
vreset resetn 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {vdd})
vnoforce noforce 0 0
aclock62 one refd clock62 nc clk62 halve
.model halve d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
aone one high
.model high d_pullup
aadc [resetn ref fb sense vhi vlo noforce] [resetnd refd fbd sensed vhid vlod noforced] toggle
.model toggle adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
actrl [resetnd clk62 fbd sensed vhid vlod noforced noforced noforced noforced noforced noforced]
+ [{' '.join(name + 'd' for name in outputs)}] twiq_ctrl
.model twiq_ctrl d_cosim simulation="{library}"
adac [{' '.join(name + 'd' for name in outputs)}] [{' '.join(outputs)}] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"""


def temperature(params, ramp=None):
    if ramp is None:
        return f"vtemp temp 0 {params['temp']}"
    start, end, begin = ramp
    return f"vtemp temp 0 pwl(0 {start} {begin} {start} {begin + RAMP} {end})"


def deck(params, title, body, stop, name, options=LOOP_OPTIONS, points=POINTS_PER_CYCLE):
    tmax = PERIOD / points
    vectors = " ".join(f"v({node})" for node in SAVED)
    return f"""{title}
vdd vdd 0 {params['vdd']}
{body}
.options method=trap interp {options}
.control
set num_threads=1
pre_osdi {OSCILLATOR}
save {vectors}
tran {OUTPUT_STEP} {stop} 0 {tmax}
write {name}.raw {vectors}
.endc
.end
"""


def simulate(params, title, body, stop, name, folder, options=LOOP_OPTIONS, points=POINTS_PER_CYCLE):
    import spicerun

    # ngspice's OSDI loads run through OpenMP, which costs a third of the run even on one thread
    os.environ["OMP_NUM_THREADS"] = "1"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not OSCILLATOR.is_file():
        raise ModelError(f"{OSCILLATOR} is missing (make model)")
    spicerun.run(deck(params, title, body, stop, name, options, points), name, folder)
    raw = loopmeasure.read_raw(folder / f"{name}.raw")
    table = {"time": raw["time"]}
    for node in SAVED:
        key = f"v({node})"
        if key not in raw:
            raise ModelError(f"{name}: {key} is missing from the rawfile")
        table[node] = raw[key]
    return table


def reference_edges(stop, delay=REFERENCE_DELAY):
    return delay + PERIOD * np.arange(int((stop - delay) / PERIOD) + 1)


def loop_body(params, library, ramp=None):
    return "\n".join([temperature(params, ramp), loop_cells(params), controller(params, library)])


def lock_figures(params, table, name):
    time, level = table["time"], params["vdd"] / 2
    try:
        locked_at = loopmeasure.first_high(time, table["locked"], level, RESET_RELEASE)
    except ValueError as error:
        raise ModelError(f"{name}: no lock within {time[-1] * 1e6:.0f} us") from error
    nulls = {}
    saturated = []
    for (trim, node), flag in zip(TRIMS, ("faili", "failq", "failalpha")):
        code = np.round(table[node])
        try:
            nulls[trim] = loopmeasure.trim_null_time(time, code, RESET_RELEASE)
        except ValueError as error:
            # a trim whose null lies past its range stops at the end with its flag raised; it settles there
            raised = table[flag][-1] > level
            if raised and abs(code[-1]) == CODE_END:
                times, _, now = loopmeasure.code_steps(time, code)
                nulls[trim] = float(times[now == code[-1]][-1])
                saturated.append(f"{trim} at {code[-1]:+.0f}")
                continue
            state = "raised" if raised else "low"
            raise ModelError(f"{name}: the {trim} trim never reaches its null, code {code[-1]:+.0f} at the "
                             f"end and its failure flag {state}") from error
    if saturated:
        print(f"info: {name}: trims stopped at their range end with the failure flag raised: {', '.join(saturated)}")
    null_at = max(nulls.values())
    return {"lock_us": (max(locked_at, null_at) - RESET_RELEASE) * 1e6,
            "locked_us": (locked_at - RESET_RELEASE) * 1e6,
            "trim_null_us": (null_at - RESET_RELEASE) * 1e6,
            "trim_nulls_us": {trim: (at - RESET_RELEASE) * 1e6 for trim, at in nulls.items()},
            "codes": {trim: int(round(np.interp(locked_at, time, table[node]))) for trim, node in TRIMS},
            "band": int(round(np.interp(locked_at, time, table["bandcode"]))),
            "vctrl_v": float(np.interp(locked_at, time, table["vctrl"]))}


def lock_run(params, folder, library=CONTROLLER, name="lock"):
    check_params(params)
    title = f"twiq behavioural loop: lock from reset at {params['temp']:g} C"
    table = simulate(params, title, loop_body(params, library), LOCK_STOP, name, folder, points=LOOP_POINTS_PER_CYCLE)
    return lock_figures(params, table, name)


def ramp_run(params, start, end, folder, library=CONTROLLER, name=None):
    check_params(params)
    name = name or f"ramp_{start:+.0f}_{end:+.0f}".replace("+", "p").replace("-", "m")
    stop = RAMP_START + RAMP + RAMP_TAIL
    body = loop_body(params, library, ramp=(start, end, RAMP_START))
    title = f"twiq behavioural loop: lock at {start:g} C, then a ramp to {end:g} C in {RAMP * 1e6:g} us"
    table = simulate(params, title, body, stop, name, folder, points=LOOP_POINTS_PER_CYCLE)
    time = table["time"]

    # the ramp may only start once the loop is locked and trimmed
    lock = lock_figures(params, table, name)
    if lock["lock_us"] * 1e-6 + RESET_RELEASE > RAMP_START:
        raise ModelError(f"{name}: locked and trimmed {lock['lock_us']:.2f} us after reset, "
                         f"later than the ramp start")
    during = (time >= RAMP_START) & (time <= RAMP_START + RAMP)
    edges = reference_edges(stop)
    before = edges[edges < RAMP_START][-SETTLED_CYCLES:]
    settled = loopmeasure.edge_errors(time, table["phase"], before, params["feedback_delay_s"], DIVIDE)
    edges = edges[(edges >= RAMP_START) & (edges <= RAMP_START + RAMP)]
    errors = loopmeasure.edge_errors(time, table["phase"], edges, params["feedback_delay_s"], DIVIDE)
    spacing = spacing_error_deg(params, table["temp"][during], np.round(table["code"][during]),
                                np.round(table["codei"][during]), np.round(table["codeq"][during]))
    lowest, highest = loopmeasure.extremes(table["vctrl"][during])
    return {"start": start, "end": end, "lock": lock,
            "slips": loopmeasure.cycle_slips(errors, PERIOD),
            "band_changes": loopmeasure.band_changes(np.round(table["bandcode"][during])),
            "vctrl_min_v": lowest,
            "vctrl_max_v": highest,
            "spacing_deg": loopmeasure.worst_spacing_deg(spacing),
            "edge_max_ps": float(np.max(np.abs(errors))) * 1e12,
            "settled_ps": float(np.mean(settled)) * 1e12}


def at_voltage(params, vctrl):
    """The parameters with the pump currents and C2 of the grid at vctrl, for a run that stays near it."""
    up, down = equations.pump_currents(params, vctrl, params["temp"])
    scale = 1 + params["icp_tc"] * (params["temp"] - 27)
    return dict(params, icp_a=(up + down) / 2 / scale, icp_mismatch_a=(up - down) / scale,
                c2_f=equations.loop_values(params, vctrl, params["temp"])["c2"])


def step_run(params, env, band, vstart, phase_error_s, cycles, folder, name="step"):
    """Phase step in a fixed band from vctrl = vstart, with the controller left out.

    Preset holds vctrl at vstart and the detector in reset until a quarter of a reference
    period before the first compared edge, where the feedback edge is phase_error_s late
    (negative for early). The pump currents and C2 are the grid's at vstart. Returns the times
    of the compared reference edges, counted from the first, and the edge error (feedback minus
    reference) at each."""
    check_params(params)
    params = dict(params, preset_v=vstart)
    if env is not None:
        params.update(vdd=env["vdd"], temp=env["temp"])
    params = at_voltage(params, vstart)
    vdd = params["vdd"]

    # reference placed against the feedback edges of the oscillator held at vstart
    feedback_period = DIVIDE / frequency(params, band, vstart, params["temp"])
    first = feedback_period * (1 + math.ceil(2 * PERIOD / feedback_period)) + params["feedback_delay_s"]
    delay = first - phase_error_s - 2 * PERIOD
    release = delay + 1.75 * PERIOD
    stop = release + (cycles + 1) * PERIOD

    bits = "\n".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(5))
    idle = [f"{side}{bit}" for side in ("cp", "cn", "ti", "tq") for bit in range(4)]
    idle += ["ti_sign", "tq_sign", "mode1", "mode0", "locked", "failalpha", "faili", "failq"]
    codes = "\n".join(f"v{node} {node} 0 0" for node in idle)
    body = "\n".join([
        temperature(params), loop_cells(params, delay), bits, codes,
        f"vpreset preset 0 pwl(0 {vdd} {release} {vdd} {release + EDGE} 0)"])
    title = f"twiq behavioural loop: phase step of {phase_error_s * 1e12:.0f} ps in band {band}"
    table = simulate(params, title, body, stop, name, folder, STEP_OPTIONS)

    edges = reference_edges(stop, delay)
    edges = edges[edges > release][:cycles]
    if edges.size < cycles:
        raise ModelError(f"{name}: {edges.size} reference edges for {cycles} cycles")
    errors = loopmeasure.edge_errors(table["time"], table["phase"], edges, params["feedback_delay_s"], DIVIDE)
    return edges - edges[0], errors


def corner_runs(params, folder, library=CONTROLLER):
    check_params(params)
    fitted = params
    params = mismatch_case(params)
    print(f"info: lock and ramp runs with untrimmed errors of mismatch size: trimmable error "
          f"{params['trim_error_code0_deg']:+.3f} deg at 27 C ({fitted['trim_error_code0_deg']:+.3f} fitted "
          f"{MISMATCH_QUADRATURE_DEG:+g}), pair skews I {params['pair_skew_i_ps']:+.3f} ps and Q "
          f"{params['pair_skew_q_ps']:+.3f} ps (fitted {MISMATCH_SKEW_PS:+g} and {-MISMATCH_SKEW_PS:+g}), pair trim "
          f"step {params['pair_step_ps']:.3f} ps, sensor offsets {params['sensor_offset_deg']:+.3f} deg and "
          f"{params['sensor_offset_i_ps']:+.3f} and {params['sensor_offset_q_ps']:+.3f} ps")
    low, high = RAMP_ENDS
    ramps = [ramp_run(params, low, high, folder, library), ramp_run(params, high, low, folder, library)]

    # a corner at either end of the range locks from reset in that ramp's first part
    lock = next((ramp["lock"] for ramp in ramps if ramp["start"] == params["temp"]), None)
    if lock is None:
        lock = lock_run(params, folder, library)
    print(f"info: lock from reset at {params['temp']:g} C: locked {lock['locked_us']:.2f} us, trims at their nulls "
          + ", ".join(f"{trim} {at:.2f} us (code {lock['codes'][trim]:+d} at lock)"
                      for trim, at in lock["trim_nulls_us"].items())
          + f", band {lock['band']}, vctrl {lock['vctrl_v']:.3f} V (model)")
    for ramp in ramps:
        print(f"info: ramp {ramp['start']:g} to {ramp['end']:g} C: lock {ramp['lock']['lock_us']:.2f} us in "
              f"band {ramp['lock']['band']}, vctrl {ramp['vctrl_min_v']:.3f} to {ramp['vctrl_max_v']:.3f} V, "
              f"{ramp['slips']} slips, {ramp['band_changes']} band changes, worst edge error "
              f"{ramp['edge_max_ps']:.1f} ps, worst spacing {ramp['spacing_deg']:.2f} deg (model)")
        print(f"info: static phase offset before the ramp from {ramp['start']:g} C: {ramp['settled_ps']:.2f} ps "
              f"(model, fb late, mean of {SETTLED_CYCLES} cycles), fitted {params['static_offset_s'] * 1e12:.2f} ps "
              f"at {params['temp']:g} C")
    results = {"lock_us": lock["lock_us"]}
    results.update(loopmeasure.ramp_figures(ramps))
    return results, lock, ramps


def main(arguments):
    if len(arguments) < 2:
        print("usage: behavioural.py PARAMS.json FOLDER [CONTROLLER.so]", file=sys.stderr)
        return 2
    sys.path.insert(0, str(ROOT / "benches"))
    params = load_params(arguments[0])
    library = Path(arguments[2]).resolve() if len(arguments) > 2 else CONTROLLER
    results = corner_runs(params, Path(arguments[1]).resolve(), library)[0]
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
