import json
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import measure
import spicerun
from model.params import HASH, netlist_hash

ROOT = Path(__file__).resolve().parent.parent


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is unset, so the kit's standard cells can't be found")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise ValueError(f"no standard cell netlist at {path} (PDK_ROOT {root})")
    return path


REFERENCE = 125e6
TARGET = 4.0e9
NOMINAL_TEMP = 27.0
TEMPERATURES = (-40.0, 27.0, 125.0)

START = {
    "corner": "tt", "vdd": 1.8, "temp": 27.0,
    "vco_ftop_hz": 4.50e9, "vco_kband": 0.0172, "vco_kv1": 0.09, "vco_kv2": 0.0, "vco_vmid": 0.9,
    "vco_tc": -1.1e-4,
    "icp_a": 200e-6, "icp_mismatch_a": 0.0, "icp_tc": 0.0,
    "r_ohm": 9.2e3, "c1_f": 28.8e-12, "c2_f": 1.2e-12,
    "pfd_reset_s": 150e-12, "static_offset_s": 0.0, "feedback_delay_s": 600e-12,
    "trim_deg_per_code": 0.35, "trim_error_code0_deg": 1.0, "trim_error_tc": 0.0, "sensor_offset_deg": 0.0,
    "preset_v": 0.9, "window_low_v": 0.432, "window_high_v": 1.332,
    "pair_step_ps": 0.3, "pair_skew_i_ps": 0.0, "pair_skew_q_ps": 0.0, "sensor_offset_i_ps": 0.0,
    "sensor_offset_q_ps": 0.0,
    "grid_v": [0.4, 0.65, 0.9, 1.15, 1.4], "icp_up_grid_a": [200e-6] * 5, "icp_down_grid_a": [200e-6] * 5,
    "c2_grid_f": [1.2e-12] * 5,
}

# oscillator runs
VCO_BANDS = (0, 10, 20, 31)
VCO_NEAR = (-3, 3)
VCO_VOLTS = (0.4, 0.9, 1.4)
VCO_STEP = 4e-12
VCO_SETTLE = 1.5e-9
VCO_STOP = 2.5e-9

# one long run at twice the step gives the time-step error (trapezoidal, as the step squared) and the
# drift while the varactor gate bias settles. The frequency still falls by about 0.002 % every 5 ns at
# 40 ns, so the late window reads within 0.005 % of one 10 ns later
DRIFT_STEP = 8e-12
DRIFT_LATE = (30e-9, 40e-9)
DRIFT_STOP = 40.3e-9

FILTER_FREQUENCIES = (1e3, 1e9)
NODE_FREQUENCY = 100e6
GRID = (0.4, 0.65, 0.9, 1.15, 1.4)

PFD_STEP = 5e-12
# the pulses of the second reference edge end by 11.3 ns at ss, 1.71 V and -40 C, and the charge is read over
# the reference period centred on that edge
PFD_WINDOW = (0.75 / REFERENCE, 1.75 / REFERENCE)

# pi model of the off-chip coil: 2 nH, Q = 10 at 4 GHz, 50 fF each end
COIL = """lcoil lp coil 2n
rcoil coil ln 5.03
clp lp vss 50f
cln ln vss 50f"""


def cells(env):
    """Leaf cells in the netlist that the runs include, in netlist order."""
    names = [line.split()[1] for line in env["netlist"].read_text().splitlines() if line.lower().startswith(".subckt ")]
    if not names:
        raise ValueError(f"{env['netlist']} holds no subcircuit")
    return names


# least-squares fits

def oscillator_model(params, band, vctrl, temp=NOMINAL_TEMP):
    ftop, kband, kv1, kv2, vmid, tc = (params[key] for key in ("vco_ftop_hz", "vco_kband", "vco_kv1", "vco_kv2",
                                                                "vco_vmid", "vco_tc"))
    delta = np.asarray(vctrl, dtype=float) - vmid
    x = 1 + kband * (31 - np.asarray(band, dtype=float)) - kv1 * delta + kv2 * delta ** 2
    if np.any(x <= 0):
        raise ValueError("oscillator equation has a non-positive normalised capacitance")
    return ftop * (1 + tc * (np.asarray(temp, dtype=float) - NOMINAL_TEMP)) / np.sqrt(x)


def fit_oscillator(bands, volts, frequencies, vmid=0.9):
    """Fit ftop, kband, kv1 and kv2 of the oscillator equation at one temperature.

    1/f^2 is linear in the four unknowns, which gives the start; the result is refined on the
    relative frequency error.
    """
    band = measure._vector("bands", bands)
    vctrl = measure._vector("volts", volts)
    frequency = measure._vector("frequencies", frequencies)
    if not band.size == vctrl.size == frequency.size:
        raise ValueError("bands, volts and frequencies differ in length")
    if np.any(frequency <= 0):
        raise ValueError("a frequency is not positive")
    if np.unique(band).size < 2 or np.unique(vctrl).size < 3:
        raise ValueError("the fit needs at least two bands and three vctrl points")
    delta = vctrl - vmid

    design = np.column_stack([np.ones_like(band), 31 - band, -delta, delta ** 2])
    coefficients, *_ = np.linalg.lstsq(design, 1 / frequency ** 2, rcond=None)
    if coefficients[0] <= 0:
        raise ValueError("oscillator data give no positive top frequency")
    start = np.array([1 / math.sqrt(coefficients[0]), *(coefficients[1:] / coefficients[0])])

    def residual(values):
        ftop, kband, kv1, kv2 = values
        x = 1 + kband * (31 - band) - kv1 * delta + kv2 * delta ** 2
        return ftop / np.sqrt(np.maximum(x, 1e-6)) / frequency - 1

    scale = np.array([start[0], 0.01, 0.1, 0.1])
    result = least_squares(residual, start, x_scale=scale, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ValueError(f"oscillator fit did not converge: {result.message}")
    ftop, kband, kv1, kv2 = (float(value) for value in result.x)
    return {"vco_ftop_hz": ftop, "vco_kband": kband, "vco_kv1": kv1, "vco_kv2": kv2, "vco_vmid": float(vmid),
            "worst_error": float(np.max(np.abs(result.fun)))}


def fit_temperature(temps, values, anchor, reference=NOMINAL_TEMP):
    """Fit value = base * (1 + tc * (T - reference)) through the point at the anchor temperature.

    The line passes exactly through the anchor (the corner's own temperature) and takes its slope
    from the other points by least squares; returns (base, tc).
    """
    temp = measure._vector("temps", temps)
    value = measure._vector("values", values)
    if temp.size != value.size:
        raise ValueError("temps and values differ in length")
    at_anchor = temp == anchor
    if np.count_nonzero(at_anchor) != 1:
        raise ValueError(f"exactly one point must be at the anchor temperature {anchor:g} C")
    if np.unique(temp).size < 2:
        raise ValueError("a temperature coefficient needs two temperatures")
    fixed = float(value[at_anchor][0])
    offset = temp - anchor
    slope = float(np.sum(offset * (value - fixed)) / np.sum(offset ** 2))
    base = fixed + slope * (reference - anchor)
    if base == 0:
        raise ValueError("the fitted value at the reference temperature is zero")
    return base, slope / base


def fit_filter(frequencies, admittances):
    """R, C1 and C2 of the loop filter (R in series with C1, C2 in shunt) from its admittance."""
    frequency = measure._vector("frequencies", frequencies)
    admittance = np.asarray(admittances, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise ValueError("admittances are missing, not finite, or differ in length from the frequencies")
    if frequency.size < 3:
        raise ValueError("the filter fit needs at least three frequencies")
    omega = 2 * np.pi * frequency

    # starting values
    total = admittance[0].imag / omega[0]
    shunt = admittance[-1].imag / omega[-1]
    branch = admittance[-1] - 1j * omega[-1] * shunt
    if not (total > shunt > 0) or branch.real <= 0:
        raise ValueError("filter admittance is not that of R and C1 with C2 in shunt")
    start = np.log([(1 / branch).real, total - shunt, shunt])

    def residual(values):
        resistance, series, parallel = np.exp(values)
        model = 1j * omega * parallel + 1 / (resistance + 1 / (1j * omega * series))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, xtol=1e-14, ftol=1e-14)
    if not result.success or np.max(np.abs(result.fun)) > 0.02:
        raise ValueError(f"filter fit misses by {100 * np.max(np.abs(result.fun)):.1f} %")
    resistance, series, parallel = (float(value) for value in np.exp(result.x))
    return resistance, series, parallel


def pulses(t, v, level):
    """High pulses of v as (rises, falls): each rising crossing with the next falling one."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    index = np.searchsorted(falls, rises, side="right")
    whole = index < falls.size
    if not np.any(whole):
        raise ValueError("no whole pulse in the record")
    return rises[whole], falls[index[whole]]


def edge_delays(t, cause, effect, level, cause_edges=("rise",), effect_edge="rise"):
    """Delay from each effect edge back to the latest cause edge before it, as a mean and a spread.

    cause_edges names the cause crossings that count (one or both directions).
    """
    time, (source, target) = measure._waveforms(t, cause=cause, effect=effect)
    starts = np.sort(np.concatenate([measure.crossings(time, source, level, edge) for edge in cause_edges]))
    ends = measure.crossings(time, target, level, effect_edge)
    if starts.size == 0 or ends.size == 0:
        raise ValueError("no cause or effect edge")
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise ValueError("no effect edge after the first cause edge")
    index = np.searchsorted(starts, ends, side="right") - 1
    delays = ends - starts[index]
    return float(np.mean(delays)), float(np.ptp(delays))


def fit_trim(codes, errors):
    """Phase per code step and the error at code 0, from a straight line through the code sweep."""
    code = measure._vector("codes", codes)
    error = measure._vector("errors", errors)
    if code.size != error.size:
        raise ValueError("codes and errors differ in length")
    if np.unique(code).size < 2:
        raise ValueError("the trim fit needs two codes")
    slope, intercept = np.polyfit(code, error, 1)
    if abs(slope) < 1e-3:
        raise ValueError(f"the corrector code hardly moves the spacing ({slope:.2g} deg per code)")
    return float(slope), float(intercept)


# deck pieces

def control(name, level, vdd):
    return f"v{name} {name}_drive vss {vdd if level else 0}\nr{name} {name}_drive {name} 1k"


def header(env, title, levels=(), cells=False):
    lines = [f"model fits: {title}", spicerun.includes(env, levels)]
    if cells:
        lines.append(f".include {standard_cells()}")
    lines.append(".options method=trap")
    return "\n".join(lines)


def supplies(env):
    return f"vsupply vdd vss {env['vdd']}\nvground vss 0 0"


def references(env):
    vdd = env["vdd"]
    return "\n".join(["xbias vdd vss nbias pbias ibias_cp ibias_div bias",
                      "xvref vdd vss vctrl preset presetb vpre vlo vhi vvar2 vvar1 vvar0 vref",
                      control("preset", 0, vdd), control("presetb", 1, vdd)])


def band_controls(band, vdd):
    return "\n".join(control(f"band{bit}", band >> bit & 1, vdd) for bit in range(5))


# oscillator frequency against band, vctrl and temperature

def oscillator_deck(env, points, title, step=VCO_STEP, start=VCO_SETTLE, stop=VCO_STOP):
    """points: (band, vctrl, temp) in run order; the tank is loaded by the coil and the div2 cell."""
    vdd = env["vdd"]
    lines = [header(env, title), supplies(env), references(env),
             "xpump_bias ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             "vcontrol vctrl vss 0.9",
             band_controls(points[0][0], vdd),
             "xvco vdd vss lp ln vctrl band4 band3 band2 band1 band0 vvar2 vvar1 vvar0 nbias vco",
             "xdivider vdd vss lp ln ip in qp qn ibias_div div2",
             "cip ip vss 20f", "cin in vss 20f", "cqp qp vss 20f", "cqn qn vss 20f",
             COIL,
             "ikick vss lp pulse(0 8m 10p 10p 10p 100p)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, vctrl, temp) in enumerate(points):
        lines.append(f"option temp={temp:g}")
        lines += [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"alter vcontrol dc={vctrl:.5f}", f"tran {step:g} {stop:g} {start:g} {step:g}",
                  f"wrdata {title}_{index}.txt v(lp) v(ln)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_points(env, points, title):
    spicerun.run(oscillator_deck(env, points, title), title, env["dir"])
    frequencies = []
    for index, (band, vctrl, temp) in enumerate(points):
        table = measure.load_table(env["dir"] / f"{title}_{index}.txt")
        try:
            frequencies.append(measure.frequency(table["time"], table["v(lp)"] - table["v(ln)"], 0.0))
        except ValueError as error:
            raise ValueError(f"band {band} at {vctrl:.3f} V and {temp:g} C does not oscillate: {error}") from error
    return np.array(frequencies)


def lock_band(params, vmid, temp):
    return int(np.argmin([abs(oscillator_model(params, band, vmid, temp) - TARGET) for band in range(32)]))


def settling_scale(env, band, vmid, short):
    """Factor from the frequency of a short run at VCO_STEP to the settled frequency at a vanishing step."""
    title = "oscillator_settling"
    deck = oscillator_deck(env, [(band, vmid, env["temp"])], title, DRIFT_STEP, 0.0, DRIFT_STOP)
    spicerun.run(deck, title, env["dir"])
    table = measure.load_table(env["dir"] / f"{title}_0.txt")
    time, difference = table["time"], table["v(lp)"] - table["v(ln)"]
    early, late = ((time >= start) & (time <= stop) for start, stop in ((VCO_SETTLE, VCO_STOP), DRIFT_LATE))
    coarse = measure.frequency(time[early], difference[early], 0.0)
    settled = measure.frequency(time[late], difference[late], 0.0)
    step, drift = step_and_drift(short, coarse, settled, DRIFT_STEP / VCO_STEP)
    print(f"info: band {band} at {vmid:g} V: the {VCO_STEP * 1e12:g} ps step reads {100 * (step - 1):.3f} % low, "
          f"and {1e9 * DRIFT_LATE[1]:g} ns of settling moves the frequency {100 * (drift - 1):+.3f} %; "
          f"the fit is scaled by {step * drift:.5f}")
    return step * drift


def step_and_drift(short, coarse, settled, ratio):
    """Time-step factor (error as the step squared, from runs at two steps in the given ratio) and the
    settling factor of the long run."""
    for name, value in (("short", short), ("coarse", coarse), ("settled", settled), ("ratio", ratio)):
        measure._scalar(name, value, positive=True)
    if ratio <= 1:
        raise ValueError("the long run needs the longer step")
    return float(1 + (short - coarse) / (ratio ** 2 - 1) / short), float(settled / coarse)


def measure_oscillator(env, vmid):
    """Two runs: the band extremes and middle, then the bands either side of 4.0 GHz with the lock band at
    vmid at every temperature."""
    corner = env["temp"]
    points = [(band, vctrl, corner) for band in VCO_BANDS for vctrl in VCO_VOLTS]
    frequencies = oscillator_points(env, points, "oscillator")
    coarse = fit_oscillator([p[0] for p in points], [p[1] for p in points], frequencies, vmid)

    middle = lock_band({**coarse, "vco_tc": 0.0}, vmid, corner)
    near = sorted({min(max(middle + step, 0), 31) for step in VCO_NEAR} - set(VCO_BANDS))
    others = [temp for temp in TEMPERATURES if temp != corner]
    extra = [(band, vctrl, corner) for band in near for vctrl in VCO_VOLTS]
    extra += [(middle, vmid, temp) for temp in [corner] + others]
    frequencies = np.concatenate([frequencies, oscillator_points(env, extra, "oscillator_near")])
    points += extra

    at_corner = [index for index, (_, _, temp) in enumerate(points) if temp == corner]
    result = fit_oscillator([points[index][0] for index in at_corner], [points[index][1] for index in at_corner],
                            frequencies[at_corner], vmid)

    # temperature coefficient from the lock band at vmid
    temps = [corner] + others
    values = list(frequencies[-len(temps):])
    _, tc = fit_temperature(temps, values, corner)
    result["vco_tc"] = tc
    result["vco_ftop_hz"] *= settling_scale(env, middle, vmid, values[0]) / (1 + tc * (corner - NOMINAL_TEMP))
    for temp, value in zip(temps, values):
        print(f"info: band {middle} at {vmid:g} V: {value / 1e9:.4f} GHz at {temp:g} C")
    bands = sorted(set(VCO_BANDS) | set(near))
    print(f"info: oscillator fit over bands {' '.join(map(str, bands))} at {' '.join(f'{v:g}' for v in VCO_VOLTS)} V: "
          f"worst error {100 * result.pop('worst_error'):.3f} %")
    return result


# loop filter and the vctrl node

def filter_deck(env, band, vmid):
    vdd = env["vdd"]
    grid_lines = "\n".join(f"alter vnode dc={volts:.5f}\nac lin 1 {NODE_FREQUENCY:g} {NODE_FREQUENCY:g}\n"
                           f"let node_imag = -imag(i(vnode))\necho \"node_{index} = $&node_imag\""
                           for index, volts in enumerate(GRID))
    return f"""{header(env, 'filter and vctrl node')}
{supplies(env)}
{references(env)}
{band_controls(band, vdd)}
xvco vdd vss lp ln vctrl band4 band3 band2 band1 band0 vvar2 vvar1 vvar0 nbias vco
vtank lp ln 0
{control('rst', 1, vdd)}
vref_idle ref vss 0
vfb_idle fb vss 0
xpfd vdd vss ref fb rst up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl ibias_cp cp
vclock clk62 vss 0
xwindowhigh vdd vss vctrl vhi clk62 vhi_flag comp
xwindowlow vdd vss vlo vctrl clk62 vlo_flag comp
vnode vctrl vss dc {vmid:.5f} ac 1
vfilter filter vss dc {vmid:.5f} ac 1
xfilter filter vss lf
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tap = v(vpre)
let low = v(vlo)
let high = v(vhi)
echo "taps = $&tap $&low $&high"
ac dec 4 {FILTER_FREQUENCIES[0]:g} {FILTER_FREQUENCIES[1]:g}
let filter_real = -real(i(vfilter))
let filter_imag = -imag(i(vfilter))
let node_imag = -imag(i(vnode))
wrdata filter.txt filter_real filter_imag node_imag
{grid_lines}
.endc
.end
"""


def measure_filter(env, band, vmid):
    text = spicerun.run(filter_deck(env, band, vmid), "filter", env["dir"])
    tap, low, high = spicerun.echoed(text, "taps", 3)
    table = measure.load_table(env["dir"] / "filter.txt")
    frequency = table["frequency"]
    resistance, series, shunt = fit_filter(frequency, table["filter_real"] + 1j * table["filter_imag"])
    index = int(np.argmin(np.abs(frequency - NODE_FREQUENCY)))
    node = table["node_imag"][index] / (2 * np.pi * frequency[index])
    if node <= 0:
        raise ValueError(f"vctrl node capacitance is not positive: {node}")
    print(f"info: filter R {resistance / 1e3:.3f} kOhm, C1 {series * 1e12:.3f} pF, C2 {shunt * 1e12:.3f} pF drawn, "
          f"vctrl node {node * 1e12:.3f} pF at {frequency[index] / 1e6:.0f} MHz (band {band}, {vmid:g} V)")
    grid = []
    for number, volts in enumerate(GRID):
        (current,) = spicerun.echoed(text, f"node_{number}", 1)
        if current <= 0:
            raise ValueError(f"vctrl node capacitance is not positive at {volts:g} V: {current}")
        grid.append(shunt + current / (2 * np.pi * NODE_FREQUENCY))
    print("info: C2 drawn plus the vctrl node on the grid: "
          + ", ".join(f"{value * 1e12:.3f} pF at {volts:g} V" for volts, value in zip(GRID, grid)))
    return {"r_ohm": resistance, "c1_f": series, "c2_f": shunt + node, "grid_v": list(GRID), "c2_grid_f": grid,
            "preset_v": tap, "window_low_v": low, "window_high_v": high}


# pump current, from its static up and down states

PUMP_STATES = {"up": (1, 0), "down": (0, 1)}


def pump_deck(env, vmid):
    vdd = env["vdd"]
    lines = [header(env, "pump current"), supplies(env), references(env),
             "xdivider_bias ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             control("up", 0, vdd), control("upb", 1, vdd), control("dn", 0, vdd), control("dnb", 1, vdd),
             "xcp vdd vss up upb dn dnb vctrl ibias_cp cp",
             f"vhold vctrl vss {vmid:.5f}",
             ".control", "set num_threads=1"]
    for temp in TEMPERATURES:
        lines.append(f"option temp={temp:g}")
        for state, (up, down) in PUMP_STATES.items():
            lines += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                      f"alter vdn dc={vdd * down}", f"alter vdnb dc={vdd * (1 - down)}", "op",
                      "let current = i(vhold)", f"echo \"pump_{state}_{int(temp + 100)} = $&current\"", "destroy all"]
    lines.append(f"option temp={env['temp']:g}")
    for index, volts in enumerate(GRID):
        lines.append(f"alter vhold dc={volts:.5f}")
        for state, (up, down) in PUMP_STATES.items():
            lines += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                      f"alter vdn dc={vdd * down}", f"alter vdnb dc={vdd * (1 - down)}", "op",
                      "let current = i(vhold)", f"echo \"grid_{state}_{index} = $&current\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(env, vmid):
    text = spicerun.run(pump_deck(env, vmid), "pump", env["dir"])
    up, down = {}, {}
    for temp in TEMPERATURES:
        # up current flows into the hold source and down current out of it
        (up[temp],) = spicerun.echoed(text, f"pump_up_{int(temp + 100)}", 1)
        (down[temp],) = spicerun.echoed(text, f"pump_down_{int(temp + 100)}", 1)
        down[temp] = -down[temp]
        if up[temp] <= 0 or down[temp] <= 0:
            raise ValueError(f"pump current has the wrong sign at {temp:g} C: up {up[temp]:.3g}, down {down[temp]:.3g} A")
        print(f"info: pump at {vmid:g} V, {temp:g} C: up {up[temp] * 1e6:.1f} uA, down {down[temp] * 1e6:.1f} uA")
    means = [(up[temp] + down[temp]) / 2 for temp in TEMPERATURES]
    corner = env["temp"]
    if corner not in TEMPERATURES:
        raise ValueError(f"corner temperature {corner:g} C is not one of the pump runs")
    base, tc = fit_temperature(TEMPERATURES, means, corner)

    grid_up, grid_down = [], []
    for index, volts in enumerate(GRID):
        (source,) = spicerun.echoed(text, f"grid_up_{index}", 1)
        (sink,) = spicerun.echoed(text, f"grid_down_{index}", 1)
        if source <= 0 or -sink <= 0:
            raise ValueError(f"pump current has the wrong sign at {volts:g} V: up {source:.3g}, down {-sink:.3g} A")
        grid_up.append(source)
        grid_down.append(-sink)
    print(f"info: pump at {corner:g} C on the grid: "
          + ", ".join(f"{volts:g} V up {source * 1e6:.1f} down {sink * 1e6:.1f} uA"
                      for volts, source, sink in zip(GRID, grid_up, grid_down)))
    return {"icp_a": base, "icp_tc": tc, "icp_mismatch_a": up[corner] - down[corner], "icp_up_grid_a": grid_up,
            "icp_down_grid_a": grid_down}


# detector reset pulse

def clock(name, node, vdd):
    # a sine squared by four kit inverters gives real edges with no breakpoints
    return f"""v{name} {name}_sine vss sin({vdd / 2} {vdd / 2} {REFERENCE} 0 0 -90)
r{name} {name}_sine {name}_in 100
x{name}1 {name}_in vss vss vdd vdd {name}_1 sky130_fd_sc_hd__inv_1
x{name}2 {name}_1 vss vss vdd vdd {name}_2 sky130_fd_sc_hd__inv_1
x{name}3 {name}_2 vss vss vdd vdd {name}_3 sky130_fd_sc_hd__inv_2
x{name}4 {name}_3 vss vss vdd vdd {node} sky130_fd_sc_hd__inv_2"""


def pfd_deck(env, vmid):
    # each detector output drives a pump of its own, the other branch of that pump held idle, so the charge
    # into each held vctrl is one branch's alone; each pump has its own bias cell, as in the IP
    vdd = env["vdd"]
    return f"""{header(env, 'detector reset', cells=True)}
{supplies(env)}
{references(env)}
xdivider_bias ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
xbias_down vdd vss nbias_down pbias_down ibias_cp_down ibias_div_down bias
xdivider_bias_down ibias_div_down ibias_div_down vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
{clock('ref', 'ref', vdd)}
{clock('fb', 'fb', vdd)}
{control('rst', 0, vdd)}
xpfd vdd vss ref fb rst up upb dn dnb pfd
xcp_up vdd vss up upb vss vdd vctrl_up ibias_cp cp
xcp_down vdd vss vss vdd dn dnb vctrl_down ibias_cp_down cp
vhold_up vctrl_up vss {vmid:.5f}
vhold_down vctrl_down vss {vmid:.5f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {PFD_STEP} {PFD_WINDOW[1] + 50e-12:.4e} 0 {PFD_STEP}
wrdata pfd.txt i(vhold_up) i(vhold_down) v(up) v(dn)
.endc
.end
"""


def window_charge(t, current, start, end):
    """Charge of a current over [start, end], trapezoidal, the ends interpolated."""
    time, (values,) = measure._waveforms(t, current=current)
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:g} to {end:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    window = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(window, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(window)) / 2)


def reset_time(up_charge, down_charge, up_current, down_current):
    """Conduction time of each branch with ref and fb together, as its charge over its static current, and
    their mean, which the model's detector takes as the time both branches conduct."""
    for name, value in (("up charge", up_charge), ("down charge", down_charge), ("up current", up_current),
                        ("down current", down_current)):
        measure._scalar(name, value, positive=True)
    up, down = up_charge / up_current, down_charge / down_current
    return up, down, (up + down) / 2


def measure_pfd(env, vmid, up_current, down_current):
    spicerun.run(pfd_deck(env, vmid), "pfd", env["dir"])
    table = measure.load_table(env["dir"] / "pfd.txt")

    # positive source current is charge into vctrl, so the down branch reads negative
    up_charge = window_charge(table["time"], table["i(vhold_up)"], *PFD_WINDOW)
    down_charge = -window_charge(table["time"], table["i(vhold_down)"], *PFD_WINDOW)
    if up_charge <= 0 or down_charge <= 0:
        raise ValueError(f"a pump branch delivers no charge with ref and fb together: up {up_charge * 1e15:.2f} fC, "
                         f"down {down_charge * 1e15:.2f} fC")
    up, down, reset = reset_time(up_charge, down_charge, up_current, down_current)
    print(f"info: detector with ref and fb together: up branch {up_charge * 1e15:.2f} fC over {up_current * 1e6:.1f} uA "
          f"is {up * 1e12:.1f} ps, down branch {down_charge * 1e15:.2f} fC over {down_current * 1e6:.1f} uA is "
          f"{down * 1e12:.1f} ps, reset time {reset * 1e12:.1f} ps as their mean")
    return {"pfd_reset_s": reset}


def measure_static_offset(env, vmid):
    # the pump bench's search for zero net charge into a held vctrl
    import pump

    delay, charge, up, down = pump.static_offset(env, vmid)
    print(f"info: static phase offset {delay * 1e12:.2f} ps (fb late) at {vmid:g} V, {charge * 1e15:.3f} fC a cycle "
          f"left, charge slopes up {up * 1e6:.1f} uA and down {down * 1e6:.1f} uA")
    return {"static_offset_s": delay}


# the whole set at one corner

def fit(env, loop_only=False):
    """The parameter set at the corner of env; loop_only leaves the corrector and sensor at their start values."""
    params = dict(START)
    params.update({"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"],
                   HASH: netlist_hash()})
    vmid = params["vco_vmid"]
    standard_cells()

    params.update(measure_oscillator(env, vmid))
    params.update(measure_filter(env, lock_band(params, vmid, env["temp"]), vmid))
    params.update(measure_pump(env, vmid))
    params.update(measure_pfd(env, vmid, float(np.interp(vmid, GRID, params["icp_up_grid_a"])),
                              float(np.interp(vmid, GRID, params["icp_down_grid_a"]))))
    params.update(measure_static_offset(env, vmid))
    params.update(measure_quadrature(env, loop_only))

    if loop_only:
        print("info: loop stage fits the oscillator, filter, pump, detector and feedback delay; the corrector, pair "
              "trim and sensor keys keep their start values because the settling run has no quadrature chain")
    else:
        params.update(measure_sensor_and_pairs(env))
    for key, value in params.items():
        if isinstance(value, list):
            print(f"info: fit {key} = {' '.join(f'{item:.6g}' for item in value)}")
        elif isinstance(value, str):
            print(f"info: fit {key} = {value}")
        else:
            print(f"info: fit {key} = {value:.6g}")
    return params


# sensor offsets and pair trim step, from the block decks of those cells

def sensor_and_pair_values(offsets, trim):
    """Parameter values from the sensor's nominal offsets by mode and the pair trim fit."""
    try:
        values = {"sensor_offset_deg": offsets["quadrature"], "sensor_offset_i_ps": offsets["i_pair"],
                  "sensor_offset_q_ps": offsets["q_pair"], "pair_step_ps": trim["step_ps"],
                  "pair_skew_i_ps": trim["skew_i_ps"], "pair_skew_q_ps": trim["skew_q_ps"]}
    except (KeyError, TypeError) as error:
        raise ValueError(f"sensor offsets {offsets!r} or pair trim fit {trim!r} lack a value: {error}") from error
    for key, value in values.items():
        values[key] = measure._scalar(key, value)
    if values["pair_step_ps"] <= 0:
        raise ValueError(f"the pair trim step is {values['pair_step_ps']:.4g} ps, so a positive code does not "
                         f"shorten the skew")
    return values


# nominal sensor offsets by corner, written from the sensor's block decks (make sensor-decks, its fit case)
SENSOR_OFFSETS = ROOT / "model" / "sensor_offsets.json"
SENSOR_MODES = ("quadrature", "i_pair", "q_pair")


def sensor_offsets(corner, path=SENSOR_OFFSETS):
    """The sensor's nominal offsets at a corner (deg in quadrature mode, ps in the pair modes) from path, and the
    run they came from. Without the file every offset is 0, which the fit prints; a file that lacks the corner or
    holds anything but numbers fails."""
    path = Path(path)
    if not path.exists():
        return {mode: 0.0 for mode in SENSOR_MODES}, None
    try:
        data = json.loads(path.read_text())
        source = data["source"]
        entry = data[corner]
        offsets = {mode: measure._scalar(f"{corner} {mode}", entry[mode]) for mode in SENSOR_MODES}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path} holds no sensor offsets for {corner} in every mode with their source: "
                         f"{error!r}") from error
    if not isinstance(source, str) or not source.strip():
        raise ValueError(f"{path} does not name the run its offsets came from")
    return offsets, source


def measure_sensor_and_pairs(env, source=SENSOR_OFFSETS):
    # the pair bench owns its deck; a missing function fails here rather than leaving the step at its start value
    import pair

    folder = Path(env["dir"]) / "blocks"
    folder.mkdir(exist_ok=True)
    offsets, origin = sensor_offsets(env["corner"], source)
    trim = pair.trim_fit(env, folder)
    values = sensor_and_pair_values(offsets, trim)
    if origin is None:
        print(f"info: sensor offsets taken as 0 in every mode: {Path(source).name} does not exist, so no sensor "
              f"block deck has given them")
    else:
        print(f"info: sensor offsets from {Path(source).name} ({origin}): {values['sensor_offset_deg']:+.4f} deg in "
              f"quadrature mode, {values['sensor_offset_i_ps']:+.4f} ps (I pair) and "
              f"{values['sensor_offset_q_ps']:+.4f} ps (Q pair)")
    print(f"info: pair trim step {values['pair_step_ps']:.4f} ps a code and skews at code 0 without mismatch Ib "
          f"{values['pair_skew_i_ps']:+.3f} ps and Qb {values['pair_skew_q_ps']:+.3f} ps, from the pair deck at codes "
          f"0 and +-15 (benches/pair.py trim_fit)")
    return values


# quadrature chain, feedback delay and corrector trim

QGEN_CLOCK = 4.0e9
QGEN_SWING = 0.6
# 100 steps a 2 GHz cycle move the spacing by under 0.02 deg from 200, at 40 % of the CPU
QGEN_STEP = 5e-12
QGEN_FIRST = 8e-9
QGEN_SEGMENT = 6e-9
QGEN_LONE = 14e-9
QGEN_CYCLES = 6
QGEN_SETTLED = 5e-9
TRIM_CODES = (0, 8, -8)
TRIM_TEMPERATURE = 27.0
PAIR_TRIMS = [f"{side}{bit}" for side in ("ti", "tq") for bit in range(4)] + ["ti_sign", "tq_sign"]
QGEN_NETS = ({"vdd", "vss", "ckp", "ckn", "i", "ib", "q", "qb", "fbck", "nbias", "pbias", "ibias_div", "ibias_cp",
              "clk62", "clk"} | {f"{side}{bit}" for side in ("cp", "cn") for bit in range(4)} | set(PAIR_TRIMS))


def subcircuit(path, name):
    """Ports and instances (name, nodes, cell) of one subcircuit in a SPICE file."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    ports, instances, inside = None, [], False
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            ports, inside = tokens[2:], True
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0].lower().startswith("x"):
            instances.append((tokens[0], tokens[1:-1], tokens[-1]))
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, instances


def code_bits(code):
    positive, negative = max(code, 0), max(-code, 0)
    if max(positive, negative) > 15:
        raise ValueError(f"code {code} is outside -15 to 15")
    return {**{f"cp{bit}": positive >> bit & 1 for bit in range(4)}, **{f"cn{bit}": negative >> bit & 1 for bit in range(4)}}


def code_drives(schedule, vdd):
    lines = []
    for net in [f"{side}{bit}" for side in ("cp", "cn") for bit in range(4)]:
        points = []
        for index, (start, code) in enumerate(schedule):
            level = vdd * code_bits(code)[net]
            if index:
                points += [f"{start:.4e} {points[-1].split()[1]}", f"{start + 100e-12:.4e} {level:g}"]
            else:
                points.append(f"0 {level:g}")
        lines += [f"v{net} {net}_drive vss pwl({' '.join(points)})", f"r{net} {net}_drive {net} 1k"]
    return "\n".join(lines)


def qgen_chain():
    """Probe nodes along the fb path: the div2 output pair and the inputs of the stage that drives fbck."""
    ports, instances = subcircuit(ROOT / "spice" / "qgen.spice", "qgen")
    divider = [nodes for _, nodes, cell in instances if cell == "div2"]
    feed = [nodes for _, nodes, cell in instances if "fbck" in nodes]
    if len(divider) != 1 or len(feed) != 1:
        raise ValueError("spice/qgen.spice has no single div2 and fbck driver to probe")
    divided = divider[0][4:6]
    inputs = [node for node in feed[0][:feed[0].index("fbck")] if node not in ("vdd", "vss")][:2]
    if len(inputs) != 2:
        raise ValueError("the fbck driver in spice/qgen.spice has no differential input")
    _, stages = subcircuit(ROOT / "spice" / "div16.spice", "div16")
    return ports, divided, inputs, stages


def qgen_deck(env, schedule, stop, title, temp=None):
    vdd = env["vdd"]
    ports, divided, inputs, stages = qgen_chain()
    unknown = [port for port in ports if port not in QGEN_NETS]
    if unknown:
        raise ValueError(f"qgen has ports the model bench does not drive: {' '.join(unknown)}")
    probes = [f"v(xqgen.{node})" for node in divided + inputs]
    probes += [f"v(xdivider.{nodes[4]})" for _, nodes, _ in stages[:-1]]
    lines = [header(env, title, ("qgen", "div16"), cells=True), supplies(env),
             "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
             "xpump_bias ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             "* tank-like differential clock through 100 ohm",
             f"vckp ckp_source vss sin({vdd / 2} {QGEN_SWING} {QGEN_CLOCK} 0 0 0)",
             f"vckn ckn_source vss sin({vdd / 2} {QGEN_SWING} {QGEN_CLOCK} 0 0 180)",
             "rckp ckp_source ckp 100", "rckn ckn_source ckn 100",
             code_drives(schedule, vdd),
             "* pair trims at code 0",
             *(control(net, 0, vdd) for net in PAIR_TRIMS),
             f"vclock clock_source vss pulse(0 {vdd} 4n 30p 30p {0.5 / 62.5e6 - 30e-12:.4e} {1 / 62.5e6:.4e})",
             "rclock clock_source clk62 100", "vclk clk clk62 0",
             f"xqgen {' '.join(ports)} qgen",
             "* serializer load, and the detector on fb"]
    for net in ("i", "ib", "q", "qb"):
        lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__clkinv_8", f"cwire_{net} {net} vss 30f"]
    lines += ["xdivider vdd vss fbck vdd fb div16",
              control("rst", 1, vdd), "vref_idle ref vss 0",
              "xpfd vdd vss ref fb rst up upb dn dnb pfd",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    lines += [f"tran {QGEN_STEP} {stop:.4e} 0 {QGEN_STEP}",
              f"wrdata {title}.txt v(ckp) v(ckn) v(i) v(ib) v(q) v(qb) v(fbck) v(fb) {' '.join(probes)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", divided, inputs, stages


def toggle_error(t, clock, output, level):
    """Worst relative departure of the spacing of a divide-by-2 output's edges, either direction, from the
    period of its clock's rising edges. It is 0 for a flop that toggles once per rising clock edge with equal
    rise and fall delays, their difference over the period otherwise, and at least 0.5 for a missed or
    extra toggle."""
    time, (clock, output) = measure._waveforms(t, clock=clock, output=output)
    rises = measure.crossings(time, clock, level, "rise")
    edges = np.sort(np.concatenate([measure.crossings(time, output, level, edge) for edge in ("rise", "fall")]))
    if rises.size < 2 or edges.size < 2:
        raise ValueError("too few clock or output edges to see the division")
    return float(np.max(np.abs(np.diff(edges) / np.mean(np.diff(rises)) - 1)))


def feedback_delay(table, divided, inputs, stages, level):
    """Oscillator edge to fb edge: div2, the fbck driver and each flop of the divide-by-16 in turn.

    Each stage is timed from the latest counted input crossing before its output edge. The div2 counts
    both tank edges, because its ports do not tell which clock phase drives its output latch. The vsum
    and the fbck driver follow their inputs, and the flops toggle on rising clock edges, so these count
    rising edges alone. The pairing is exact while a delay is below the spacing of the counted crossings, and a
    stage slower than 0.8 of that spacing fails. A TSPC flop's output inverter lies outside its toggle
    loop, so its delay may pass half the input period while it still divides, and each flop is checked
    for one output edge per rising input edge instead.
    """
    time = table["time"]
    tank = table["v(ckp)"] - table["v(ckn)"]
    pair = table[f"v(xqgen.{divided[0]})"] - table[f"v(xqgen.{divided[1]})"]
    feed = table[f"v(xqgen.{inputs[0]})"] - table[f"v(xqgen.{inputs[1]})"]
    delays = [("div2", *edge_delays(time, tank, pair, 0.0, ("rise", "fall"), "rise"), 0.5 / QGEN_CLOCK),
              ("fbck driver input", *edge_delays(time, pair, feed, 0.0, ("rise",), "rise"), 2 / QGEN_CLOCK),
              ("fbck driver", *edge_delays(time, feed + level, table["v(fbck)"], level, ("rise",), "rise"),
               2 / QGEN_CLOCK)]
    clock, period = table["v(fbck)"], 2 / QGEN_CLOCK
    nodes = [f"v(xdivider.{nodes[4]})" for _, nodes, _ in stages[:-1]] + ["v(fb)"]
    for index, node in enumerate(nodes):
        name = f"divide-by-16 flop {index + 1}"
        error = toggle_error(time, clock, table[node], level)
        if error > 0.25:
            raise ValueError(f"{name} does not divide by 2: its edges stray {100 * error:.0f} % from one input period")
        delays.append((name, *edge_delays(time, clock, table[node], level, ("rise",), "rise"), period))
        clock, period = table[node], 2 * period
    for name, delay, spread, spacing in delays:
        if not 0 < delay < 0.8 * spacing or spread > 0.2 * spacing:
            raise ValueError(f"{name} delay {delay * 1e12:.1f} ps (spread {spread * 1e12:.1f} ps) is not below "
                             f"0.8 of the {spacing * 1e12:.0f} ps between the input edges it is timed from, "
                             f"so its edge can't be matched")
    print("info: feedback path delays: " + ", ".join(f"{name} {delay * 1e12:.1f} ps" for name, delay, _, _ in delays))
    return float(sum(delay for _, delay, _, _ in delays))


def quadrature_run(env, codes, stop, title, temp=None):
    """Trimmable error at each code in turn (the chain settles in about 7 ns from the operating point
    and 3 ns after a code change, so the first code gets 8 ns and each later one 6 ns)."""
    ends = [QGEN_FIRST + index * QGEN_SEGMENT for index in range(len(codes))]
    schedule = list(zip([0.0] + ends[:-1], codes))
    text, divided, inputs, stages = qgen_deck(env, schedule, max(stop, ends[-1]), title, temp)
    spicerun.run(text, title, env["dir"])
    table = measure.load_table(env["dir"] / f"{title}.txt")
    level = env["vdd"] / 2
    time = table["time"]
    at = f" at {temp:g} C" if temp is not None else ""

    errors, spacings = [], []
    for code, end in zip(codes, ends):
        inside = (time >= end - (QGEN_CYCLES + 1.5) / (QGEN_CLOCK / 2)) & (time <= end)
        try:
            _, intervals = measure.spacing_error_deg(time[inside], table["v(i)"][inside], table["v(q)"][inside],
                                                     table["v(ib)"][inside], table["v(qb)"][inside], level, QGEN_CYCLES)
        except ValueError as error:
            swing = " ".join(f"{net} {table[f'v({net})'][inside].min():.2f} to {table[f'v({net})'][inside].max():.2f} V"
                             for net in ("i", "ib", "q", "qb"))
            raise ValueError(f"quadrature chain at code {code:+d}{at} gives no usable clocks ({error}): {swing}") from error
        # the corrector moves i->q and ib->qb together, so their mean is the trimmable error
        errors.append((intervals[0] + intervals[2]) / 2 - 90)
        spacings.append(intervals)
        print(f"info: code {code:+d}{at}: intervals " + " ".join(f"{value:.3f}" for value in intervals)
              + f" deg, trimmable error {errors[-1]:+.3f} deg")
    return table, errors, (divided, inputs, stages), spacings


def pair_skews_ps(intervals, frequency=QGEN_CLOCK / 2):
    """Rising-edge skew of the I and Q pairs in ps from the four intervals I->Q, Q->Ib, Ib->Qb, Qb->I in deg:
    how far Ib (Qb) lies from half a period after I (Q), positive when late."""
    values = measure._vector("intervals", intervals)
    if values.size != 4 or abs(np.sum(values) - 360) > 1e-6 * 360 or np.any(values <= 0):
        raise ValueError(f"four positive intervals summing to 360 deg are needed, got {values}")
    scale = 1e12 / 360 / measure._scalar("frequency", frequency, positive=True)
    return float((values[0] + values[1] - 180) * scale), float((values[1] + values[2] - 180) * scale)


def measure_quadrature(env, loop_only=False):
    """Feedback delay, and unless loop_only the corrector's phase per code and the error at code 0
    against temperature (code 0 again at a second temperature)."""
    codes = (0,) if loop_only else TRIM_CODES
    table, errors, chain, spacings = quadrature_run(env, codes, QGEN_LONE, "quadrature")
    print("info: quadrature chain without the sensor taps (their load moves the spacing by under 0.1 deg)")

    # the i path carries no code, so every settled fb edge counts
    settled = table["time"] >= QGEN_SETTLED
    delay = feedback_delay({name: values[settled] for name, values in table.items()}, *chain, env["vdd"] / 2)
    result = {"feedback_delay_s": delay}
    if loop_only:
        return result

    slope, intercept = fit_trim(codes, errors)
    print(f"info: corrector {slope:+.4f} deg per code, {intercept:+.3f} deg at code 0 from the line")
    # the first window ends before the pair converters' coupled inputs settle (about 10 ns), so the model takes the
    # pair skews from the pair deck and this reading is printed only
    skew_i, skew_q = pair_skews_ps(spacings[codes.index(0)])
    print(f"info: pair skews in the quadrature chain's first window at code 0: Ib {skew_i:+.3f} ps and Qb "
          f"{skew_q:+.3f} ps from the half period")
    # second temperature, 27 C or else 125 C
    corner = env["temp"]
    other = TRIM_TEMPERATURE if corner != TRIM_TEMPERATURE else TEMPERATURES[-1]
    _, (far,), _, _ = quadrature_run(env, (0,), QGEN_FIRST, "quadrature_temperature", other)
    near = errors[codes.index(0)]
    slope_per_degree = (far - near) / (other - corner)
    result.update({"trim_deg_per_code": slope, "trim_error_tc": slope_per_degree,
                   "trim_error_code0_deg": near + slope_per_degree * (NOMINAL_TEMP - corner)})
    return result
