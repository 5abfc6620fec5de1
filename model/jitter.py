import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import measure
import spicerun
from model import equations

BOLTZMANN = 1.380649e-23
REFERENCE = equations.REFERENCE
TARGET = equations.TARGET
LOW = 10e3
HIGH = 62.5e6

# pi model of the off-chip coil: 2 nH, Q = 10 at 4 GHz, 50 fF each end
COIL_HENRY = 2e-9
COIL_OHM = 5.03
COIL = f"""lcoil lp coil {COIL_HENRY}
rcoil coil ln {COIL_OHM}
clp lp vss 50f
cln ln vss 50f"""

# charge kicks on the tank
KICKS = 20
KICK_CHARGE = 25e-15
KICK_WIDTH = 10e-12
KICK_START = 2.5e-9
# two cycles of settling and three on each side of a kick read the sensitivity within 0.6 % of three and four
SETTLE_CYCLES = 2
FIT_CYCLES = 3
GOLDEN = (math.sqrt(5) - 1) / 2
ISF_STEP = 2.5e-12
HARMONICS = 3

# cycle bias points of the tank noise runs
PHASES = 12
NOISE_SWEEP = "dec 10 1k 20g"

VARACTOR_GATES = ["gp0", "gn0", "gp1", "gn1", "gp2", "gn2"]
KVCO_ENDS = (150e6, 210e6)

# edge jitter of the dividers, buffers and reference path: where each stage sits, capacitance of each output node,
# slew rate at the crossing (differential for CML) and number of output nodes. The div2's slew rate is measured in
# the kick run. The reference buffers' slew rates come from a tt transient of the two kit inverters into the pfd and
# the clk62 flop. The nodes of the pair converter and of the feed converter come from a tt transient of the pair
# deck (benches/pair.py) with their inner nodes probed, and from a 2 GHz small-signal admittance at each node; the
# pair driver's and the feed driver's capacitances and the other rows are assumed from the cell design
STAGES = [
    ("divider", "div2", "loop", 40e-15, None, 2),
    ("buffers", "vsum", "loop", 60e-15, 9e9, 2),
    ("buffers", "cml2cmos_pair preamp", "output", 81e-15, 4.1e9, 2),
    ("buffers", "cml2cmos_pair threshold input", "output", 119e-15, 1.5e9, 1),
    ("buffers", "cml2cmos_pair threshold inverter", "output", 52e-15, 6.3e9, 1),
    ("buffers", "cml2cmos_pair gain inverter", "output", 46e-15, 25e9, 1),
    ("buffers", "cml2cmos_pair driver", "output", 50e-15, 25e9, 1),
    ("feedback", "cml2cmos feed preamp", "detector", 80e-15, 1.5e9, 1),
    ("feedback", "cml2cmos feed threshold input", "detector", 112e-15, 1.1e9, 1),
    ("feedback", "cml2cmos feed threshold inverter", "detector", 40e-15, 6.2e9, 1),
    ("feedback", "cml2cmos feed driver", "detector", 30e-15, 32e9, 1),
    ("feedback", "div16 stage 1", "detector", 10e-15, 36e9, 1),
    ("feedback", "div16 stage 2", "detector", 10e-15, 36e9, 1),
    ("feedback", "div16 stage 3", "detector", 10e-15, 36e9, 1),
    ("feedback", "div16 stage 4", "detector", 10e-15, 36e9, 1),
    ("feedback", "pfd feedback flop", "detector", 10e-15, 36e9, 1),
    ("reference_input", "reference buffer", "detector", 8e-15, 60e9, 1),
    ("reference_input", "reference driver", "detector", 15e-15, 40e9, 1),
    ("reference_flop", "pfd reference flop", "detector", 10e-15, 36e9, 1),
]
EXCESS_NOISE = 1.0
OUTPUT_RATE = 2e9

PARAMETERS = ["vdd", "temp", "vco_ftop_hz", "vco_kband", "vco_kv1", "vco_kv2", "vco_vmid", "vco_tc", "icp_a",
              "icp_tc", "r_ohm", "c1_f", "c2_f", "pfd_reset_s", "feedback_delay_s"]


GRID_KEYS = ["grid_v", "icp_up_grid_a", "icp_down_grid_a", "c2_grid_f"]


class NoiseError(ValueError):
    pass


def _number(params, key):
    if key not in params:
        raise NoiseError(f"parameter {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"parameter {key} is not a finite number: {value!r}")
    return float(value)


def check_params(params):
    if not isinstance(params, dict):
        raise NoiseError("parameters must be a dict")
    values = {key: _number(params, key) for key in PARAMETERS}
    for key in ["vdd", "vco_ftop_hz", "icp_a", "r_ohm", "c1_f", "c2_f"]:
        if values[key] <= 0:
            raise NoiseError(f"parameter {key} must be positive, got {values[key]}")
    return values


# lock point and loop

def lock_point(values):
    """Band whose lock voltage is nearest vco_vmid, that voltage and the gain there."""
    temp = values["temp"]
    best = None
    for band in equations.BANDS:
        vctrl = equations.lock_voltage(values, band, temp)
        if vctrl is not None and (best is None or abs(vctrl - values["vco_vmid"]) < abs(best[1] - values["vco_vmid"])):
            best = (band, vctrl)
    if best is None:
        raise NoiseError(f"no band reaches {TARGET / 1e9:.2f} GHz in the oscillator equation")
    band, vctrl = best
    return band, vctrl, equations.oscillator_gain_hz_per_v(values, band, vctrl, temp)


def lock_values(params, vctrl):
    """Pump current (A) and vctrl node capacitance (F) at the lock voltage."""
    temp = _number(params, "temp")
    _number(params, "icp_tc")
    grid = [_series(params, key) for key in GRID_KEYS]
    if len({len(series) for series in grid}) != 1 or len(grid[0]) < 2 or np.any(np.diff(grid[0]) <= 0):
        raise NoiseError("the vctrl grid and its values must be series of one length, at rising voltages")
    values = equations.loop_values(params, vctrl, temp)
    for key, value in values.items():
        if not value > 0:
            raise NoiseError(f"loop value {key} at {vctrl:.3f} V is not positive: {value!r}")
    return values


def _series(params, key):
    if key not in params:
        raise NoiseError(f"parameter {key} is missing")
    try:
        series = np.asarray(params[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"parameter {key} is not a series of numbers: {params[key]!r}") from error
    if series.ndim != 1 or not np.all(np.isfinite(series)):
        raise NoiseError(f"parameter {key} is not a series of finite numbers: {params[key]!r}")
    return series


def transfers(values, loop, kvco, frequency):
    """Squared magnitudes from each kind of source to the oscillator phase, with the pump and node of the lock."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    impedance = equations.filter_impedance(s, values["r_ohm"], values["c1_f"], loop["c2"])
    gain = (equations.pump_gain(loop["icp"]) * impedance * equations.oscillator_gain(s, kvco) / equations.DIVIDE
            * equations.detector_delay(s, values))
    high_pass = 1 / (1 + gain)
    return {
        "tank": np.abs(high_pass) ** 2,
        "output": np.ones_like(frequency),
        "feedback": np.abs(gain * high_pass) ** 2,
        "control": np.abs(impedance * equations.oscillator_gain(s, kvco) * high_pass) ** 2,
    }


# integration

def integrate_jitter(frequency, ssb_dbc, carrier_hz, low=LOW, high=HIGH):
    """rms time jitter in seconds of single-sideband phase noise in dBc/Hz on a carrier."""
    frequency = np.asarray(frequency, dtype=float)
    ssb_dbc = np.asarray(ssb_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != ssb_dbc.shape:
        raise NoiseError("frequency and phase noise must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ssb_dbc))):
        raise NoiseError("phase noise holds non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency is not rising")
    if not carrier_hz > 0:
        raise NoiseError("carrier must be positive")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"phase noise does not cover {low:g} to {high:g} Hz")
    return math.sqrt(integrate_power(frequency, 2 * 10 ** (ssb_dbc / 10), low, high)) / (2 * math.pi * carrier_hz)


def integrate_power(frequency, density, low=LOW, high=HIGH):
    # log-log interpolation, so a 1/f^2 slope is integrated exactly between points
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    positive = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(positive)))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def dbc(ssb):
    return 10 * np.log10(np.maximum(ssb, 1e-300))


# impulse sensitivity

def zero_crossings(time, signal):
    time, (signal,) = measure._waveforms(time, signal=signal)
    index = np.flatnonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), v1 > v0


def impulse_sensitivity(time, signal, kick_times, charge, settle_cycles=SETTLE_CYCLES, fit_cycles=FIT_CYCLES):
    """Phase and phase shift per charge (rad/C) of each kick, from the zero crossings around it.

    A straight line through the crossings of each quiet stretch before and after a kick, compared at the kick,
    gives its phase shift; separate slopes absorb a slow frequency drift.
    """
    kicks = measure._vector("kick_times", kick_times)
    charge = measure._scalar("charge", charge)
    if charge == 0:
        raise NoiseError("kick charge is zero")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times are not rising")
    crossings, rising = zero_crossings(time, signal)
    if crossings.size < 8:
        raise NoiseError(f"signal has {crossings.size} zero crossings, too few for a phase")
    if np.any(rising[1:] == rising[:-1]):
        raise NoiseError("zero crossings do not alternate")
    half = float(np.median(np.diff(crossings)))

    phases, shifts, periods = [], [], []
    for number, kick in enumerate(kicks):
        start = kicks[number - 1] + settle_cycles * 2 * half if number else kick - (fit_cycles + 1) * 2 * half
        stop = kicks[number + 1] - KICK_WIDTH if number + 1 < kicks.size else crossings[-1] + half
        before = np.flatnonzero((crossings >= start) & (crossings < kick - KICK_WIDTH))
        after = np.flatnonzero((crossings > kick + settle_cycles * 2 * half) & (crossings <= stop))
        if before.size < 4 or after.size < 4:
            raise NoiseError(f"kick {number} at {kick * 1e9:.3f} ns has too few quiet crossings around it")
        slope_before, offset_before = np.polyfit(before, crossings[before], 1)
        slope_after, offset_after = np.polyfit(after, crossings[after], 1)
        position = (kick - offset_before) / slope_before
        shift = (slope_after * position + offset_after) - kick
        period = 2 * slope_before

        # phase zero at a rising crossing of the signal
        first_rise = before[rising[before]][0]
        phase = (math.pi * (position - first_rise)) % (2 * math.pi)
        phases.append(phase)
        shifts.append(-2 * math.pi * shift / period)
        periods.append(period)
    shifts = np.array(shifts)
    return {"phase": np.array(phases), "sensitivity": shifts / charge, "period": float(np.mean(periods))}


def fourier_fit(phase, values, harmonics=HARMONICS):
    phase = measure._vector("phase", phase)
    values = measure._vector("values", values)
    if phase.size != values.size:
        raise NoiseError("phase and values differ in length")
    if phase.size < 2 * harmonics + 3:
        raise NoiseError(f"{phase.size} kicks are too few for {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.stack(columns, axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    rms = math.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2)
    return {"coefficients": coefficients, "dc": float(coefficients[0]), "rms": rms,
            "residual": float(np.sqrt(np.mean(residual ** 2)))}


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    total = np.full_like(phase, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total = total + coefficients[2 * order - 1] * np.cos(order * phase) \
            + coefficients[2 * order] * np.sin(order * phase)
    return total


# decks

def _control(name, level, vdd):
    return f"v{name} {name}_drive vss {vdd if level else 0}\nr{name} {name}_drive {name} 1k"


def _header(env, title):
    return f"""{title}
{spicerun.includes(env)}
.options method=trap
vsupply vdd vss {env['vdd']}
vground vss 0 0
* input of the noise runs, apart from the circuit
vnoise_input noise_input vss dc 0 ac 1
rnoise_input noise_input vss 1k"""


def _oscillator(env, band, vctrl):
    vdd = env["vdd"]
    lines = ["vcore vdd vdd_vco 0", "vdivider vdd vdd_divider 0",
             "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
             "xpump_bias ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             "xvref vdd vss vctrl preset presetb vpre vlo vhi vvar2 vvar1 vvar0 vref",
             _control("preset", 0, vdd), _control("presetb", 1, vdd), f"vcontrol vctrl vss {vctrl:.5f}",
             "xvco vdd_vco vss lp ln vctrl band4 band3 band2 band1 band0 vvar2 vvar1 vvar0 nbias vco",
             "xdivider vdd_divider vss lp ln ip in qp qn ibias_div div2",
             "cip ip vss 20f", "cin in vss 20f", "cqp qp vss 20f", "cqn qn vss 20f"]
    lines += [_control(f"band{bit}", band >> bit & 1, vdd) for bit in range(5)]
    return "\n".join(lines)


def kick_times(frequency, kicks=KICKS):
    # a golden-ratio step in phase spreads the kicks over the cycle whatever the frequency error
    period = 1 / frequency
    spacing = (SETTLE_CYCLES + FIT_CYCLES + GOLDEN) * period
    return KICK_START + spacing * np.arange(kicks)


def isf_deck(env, band, vctrl, kicks, charge=KICK_CHARGE):
    points = ["0 0"]
    peak = 2 * charge / KICK_WIDTH
    for time in kicks:
        points.append(f"{time - KICK_WIDTH / 2:.6e} 0 {time:.6e} {peak:.6e} {time + KICK_WIDTH / 2:.6e} 0")
    stop = kicks[-1] + (SETTLE_CYCLES + FIT_CYCLES + 1) * (kicks[1] - kicks[0]) / (
        SETTLE_CYCLES + FIT_CYCLES + GOLDEN)
    return f"""{_header(env, 'jitter: charge kicks on the tank')}
{_oscillator(env, band, vctrl)}
{COIL}
ikick vss lp pulse(0 8m 10p 10p 10p 100p)
* each kick puts its charge into lp and takes it from ln
isf ln lp pwl({' '.join(points)})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {ISF_STEP} {stop:.6e} {KICK_START / 2:.6e} {ISF_STEP}
wrdata jitter_kicks.txt v(lp) v(ln) v(ip) v(in)
.endc
.end
"""


def tank_noise_deck(env, band, vctrl, tank_points):
    lines = [_header(env, "jitter: tank noise at bias points of the cycle"), _oscillator(env, band, vctrl),
             f"vhold_p lp vss {tank_points[0][0]:.5f}", f"vhold_n ln vss {tank_points[0][1]:.5f}",
             "* differential short-circuit current, half of lp's less ln's",
             "hp sense middle vhold_p 0.5", "hn middle vss vhold_n -0.5",
             "* varactor voltages summed for the frequency modulation by their gate bias"]
    node = "vss"
    for number, gate in enumerate(VARACTOR_GATES):
        top = "fm" if number == len(VARACTOR_GATES) - 1 else f"fm{number}"
        lines.append(f"efm{number} {top} {node} xvco.{gate} vctrl 1")
        node = top
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, (positive, negative) in enumerate(tank_points):
        lines += [f"alter vhold_p dc={positive:.5f}", f"alter vhold_n dc={negative:.5f}",
                  f"noise v(sense) vnoise_input {NOISE_SWEEP}", "setplot noise1",
                  f"wrdata jitter_tank{number}.txt onoise_spectrum", "destroy all"]
    mean_p = float(np.mean([point[0] for point in tank_points]))
    mean_n = float(np.mean([point[1] for point in tank_points]))
    lines += [f"alter vhold_p dc={mean_p:.5f}", f"alter vhold_n dc={mean_n:.5f}",
              f"noise v(fm) vnoise_input {NOISE_SWEEP}", "setplot noise1",
              "wrdata jitter_varactor.txt onoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(env, vctrl):
    vdd = env["vdd"]
    return f"""{_header(env, 'jitter: pump and filter noise at the lock voltage')}
vpump vdd vdd_pump 0
xbias vdd vss nbias pbias ibias_cp ibias_div bias
xdivider_bias ibias_div ibias_div vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
{_control('up', 1, vdd)}
{_control('upb', 0, vdd)}
{_control('dn', 1, vdd)}
{_control('dnb', 0, vdd)}
xcp vdd_pump vss up upb dn dnb pump_out ibias_cp cp
vhold_cp pump_out vss {vctrl:.5f}
hcp sense_cp vss vhold_cp 1
xfilter filter_out vss lf
vhold_lf filter_out vss {vctrl:.5f}
hlf sense_lf vss vhold_lf 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense_cp) vnoise_input {NOISE_SWEEP}
setplot noise1
wrdata jitter_pump_on.txt onoise_spectrum
destroy all
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc=0
alter vdnb dc={vdd}
noise v(sense_cp) vnoise_input {NOISE_SWEEP}
setplot noise1
wrdata jitter_pump_off.txt onoise_spectrum
destroy all
noise v(sense_lf) vnoise_input {NOISE_SWEEP}
setplot noise1
wrdata jitter_filter.txt onoise_spectrum
.endc
.end
"""


def _run(deck, name, folder, outputs):
    # outputs of an earlier run must not stand in for a failed write
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    spicerun.run(deck, name, folder)
    for output in outputs:
        if not (folder / output).is_file():
            raise NoiseError(f"{name} wrote no {output}")


def local_environment(run_folder, folder, corner):
    """Environment for a hand run from a folder that a signoff vco run left, with cp and lf added."""
    run_folder = Path(run_folder)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = run_folder / "header.spice"
    cells = run_folder / "cells.spice"
    for path in [header, cells] + [ROOT / "build" / f"{cell}.spice" for cell in ("cp", "lf")]:
        if not path.is_file():
            raise NoiseError(f"missing {path}")
    text = header.read_text()
    temp = next((line.split()[1] for line in text.splitlines() if line.lower().startswith(".temp")), None)
    vdd = next((line.split("=")[1] for line in text.splitlines() if line.lower().startswith(".param vdd=")), None)
    if temp is None or vdd is None:
        raise NoiseError(f"{header} gives no .temp or vdd")
    netlist = folder / "cells.spice"
    netlist.write_text(cells.read_text() + "\n" + (ROOT / "build" / "cp.spice").read_text() + "\n"
                       + (ROOT / "build" / "lf.spice").read_text())
    return {"corner": corner, "vdd": float(vdd), "temp": float(temp), "seed": "", "dir": folder,
            "header": header, "netlist": netlist}


# reading the runs

def read_spectrum(path, frequency=None):
    """Single-sided noise density squared (unit^2/Hz) from an ngspice onoise_spectrum file."""
    try:
        table = measure.load_table(path)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise NoiseError(f"{path} holds no noise spectrum")
    grid, amplitude = table["frequency"], table["onoise_spectrum"]
    if np.any(~np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise NoiseError(f"{path} holds negative or non-finite noise, as from a device with negative thermal noise")
    density = amplitude ** 2
    if frequency is None:
        return grid, density
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(density, 1e-300))))


def pulsed_density(frequency, grid, density, duty, rate):
    """Density of a noise current that flows only in pulses of a duty cycle at a rate, folded to baseband."""
    if not 0 < duty < 1:
        raise NoiseError(f"pump duty cycle {duty} is outside 0 to 1")
    harmonics = min(int(math.ceil(4 / duty)), int(grid[-1] / rate) - 1)
    if harmonics < 1 / duty:
        raise NoiseError(f"noise sweep stops at {grid[-1]:g} Hz, below the pulse's first null")
    order = np.arange(-harmonics, harmonics + 1)
    weights = (duty * np.sinc(order * duty)) ** 2
    shifted = np.abs(np.asarray(frequency, dtype=float)[:, None] + order[None, :] * rate)
    folded = np.exp(np.interp(np.log(np.maximum(shifted, grid[0])), np.log(grid), np.log(np.maximum(density, 1e-300))))

    # the sweep's top value stands for the folded bands above it, whose weights add up to duty less the sum
    return folded @ weights + (duty - weights.sum()) * density[-1]


def tank_points(time, positive, negative, period, before, phases=PHASES):
    """lp and ln at evenly spread phases of the last whole cycle before a time, phase zero at a rising crossing."""
    crossings, rising = zero_crossings(time, positive - negative)
    candidates = crossings[rising & (crossings < before - period)]
    if candidates.size == 0:
        raise NoiseError("no settled cycle before the first kick")
    start = candidates[-1]
    moments = start + period * np.arange(phases) / phases
    return [(float(np.interp(moment, time, positive)), float(np.interp(moment, time, negative)))
            for moment in moments]


def stage_jitter(temp, divider_slew):
    """Per-edge rms jitter of each divider, buffer and reference stage: kT/C noise with excess factor over the slew."""
    kelvin = temp + 273.15
    rows = []
    for group, stage, where, capacitance, slew, sides in STAGES:
        slew = divider_slew if slew is None else slew
        if not slew > 0:
            raise NoiseError(f"{stage} has no slew rate")
        sigma = math.sqrt(sides * (1 + EXCESS_NOISE) * BOLTZMANN * kelvin / capacitance) / slew
        rows.append((group, stage, where, sigma))
    return rows


def crossing_slew(time, signal):
    """Median slope magnitude (V/s) of a signal at its zero crossings."""
    time, (signal,) = measure._waveforms(time, signal=signal)
    index = np.flatnonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)
    if index.size < 4:
        raise NoiseError(f"signal has {index.size} zero crossings, too few for a slew rate")
    return float(np.median(np.abs(signal[index + 1] - signal[index]) / (time[index + 1] - time[index])))


def oscillator_noise(isf, tank_densities, phases, varactor_density, kvco, kelvin, frequency, carrier):
    """Free-running single-sideband phase noise (1/Hz) of the tank devices and coil, and of the varactor bias."""
    weights = fourier_value(isf["coefficients"], phases)

    # white noise at the carrier, weighted by the squared sensitivity at each bias point; the coil's is stationary
    white = np.array([density[1] for density in tank_densities])
    coil = 4 * BOLTZMANN * kelvin * COIL_OHM / (COIL_OHM ** 2 + (2 * math.pi * carrier * COIL_HENRY) ** 2)
    white_term = float(np.mean(weights ** 2 * white)) + isf["rms"] ** 2 * coil

    # low-frequency excess converts through the mean of sensitivity times noise amplitude over the cycle.
    # common-mode current and amplitude-to-phase conversion are left out; the loop suppresses them in band
    excess = np.array([np.maximum(density[0] - density[1], 0) for density in tank_densities])
    flicker_term = np.mean(weights[:, None] * np.sqrt(excess), axis=0) ** 2
    tank = (white_term + flicker_term) / (2 * (2 * math.pi * frequency) ** 2)

    # the oscillator gain is taken as shared equally by the six varactors
    varactor = (kvco / len(VARACTOR_GATES)) ** 2 * varactor_density / frequency ** 2 / 2
    return tank, varactor


CONTRIBUTORS = ["oscillator", "varactor_bias", "pump", "filter", "divider", "feedback", "buffers", "reference_input",
                "reference_flop"]
STAGE_GROUPS = ["divider", "feedback", "buffers", "reference_input", "reference_flop"]


def stage_phase(where, sigma, shaping):
    """Phase density on the 4 GHz carrier (rad^2/Hz, one-sided) of a stage's white edge jitter, at the I output."""
    # the serializer takes every I edge, 2 GHz, and the detector one edge of each reference and feedback stage a
    # reference period, 125 MHz. The div2 and the I path's vsum sit in the loop ahead of both: their edges reach the
    # output at 2 GHz through the high-pass, and the detector's sampling of one edge in 16 adds the difference of
    # the two densities through the low-pass
    per_hertz = 2 * sigma ** 2 * (2 * math.pi * TARGET) ** 2
    if where == "output":
        return per_hertz / OUTPUT_RATE * shaping["output"]
    if where == "detector":
        return per_hertz / REFERENCE * shaping["feedback"]
    if where == "loop":
        return per_hertz * (shaping["tank"] / OUTPUT_RATE + shaping["feedback"] * (1 / REFERENCE - 1 / OUTPUT_RATE))
    raise NoiseError(f"stage place {where!r} is not loop, output or detector")


def _density(sources, name, frequency):
    if name not in sources:
        raise NoiseError(f"source {name} is missing")
    try:
        density = np.asarray(sources[name], dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"source {name} is not numeric") from error
    if density.shape != frequency.shape:
        raise NoiseError(f"source {name} has {density.size} points against {frequency.size} frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError(f"source {name} holds negative or non-finite density")
    return density


def loop_jitter(values, loop, kvco, sources, frequency):
    """Closed-loop phase noise at the oscillator (dBc/Hz on 4 GHz) and rms jitter (s) of each contributor."""
    return assemble(sources, transfers(values, loop, kvco, frequency), kvco, frequency)


def assemble(sources, shaping, kvco, frequency):
    """Each source through its shaping, as phase noise (dBc/Hz on 4 GHz) and rms jitter (s) of each contributor."""
    frequency = np.asarray(frequency, dtype=float)
    if not isinstance(sources, dict):
        raise NoiseError("sources must be a dict")
    if not isinstance(kvco, (int, float)) or not kvco > 0 or not math.isfinite(kvco):
        raise NoiseError(f"oscillator gain is not a positive number: {kvco!r}")
    reference_gain = sources.get("kvco")
    if isinstance(reference_gain, bool) or not isinstance(reference_gain, (int, float)) or not reference_gain > 0:
        raise NoiseError(f"source kvco is missing or not positive: {reference_gain!r}")
    shaping = {name: _density(shaping, name, frequency) for name in ("tank", "output", "feedback", "control")}

    phase = {
        "oscillator": 2 * _density(sources, "oscillator", frequency) * shaping["tank"],
        "varactor_bias": 2 * _density(sources, "varactor_bias", frequency) * (kvco / reference_gain) ** 2
        * shaping["tank"],
        "pump": _density(sources, "pump", frequency) * shaping["control"],
        "filter": _density(sources, "filter", frequency) * shaping["control"],
    }
    for group in STAGE_GROUPS:
        phase[group] = np.zeros_like(frequency)
    stages = sources.get("stages")
    if not isinstance(stages, (list, tuple)) or not stages:
        raise NoiseError("stage rows are missing")
    for row in stages:
        if not isinstance(row, (list, tuple)) or len(row) != 4:
            raise NoiseError(f"stage row {row!r} is not group, stage, place and sigma")
        group, stage, where, sigma = row
        if group not in STAGE_GROUPS:
            raise NoiseError(f"stage {stage} is in no contributor group: {group!r}")
        if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma < 0:
            raise NoiseError(f"stage {stage} has no usable edge jitter: {sigma!r}")
        phase[group] = phase[group] + stage_phase(where, sigma, shaping)

    noise = {name: dbc(phase[name] / 2) for name in CONTRIBUTORS}
    jitter = {name: integrate_jitter(frequency, noise[name], TARGET) for name in CONTRIBUTORS}
    noise["total"] = dbc(sum(phase.values()) / 2)
    return noise, jitter


def jitter_estimate(env, params, folder):
    """Random jitter at the I output from 10 kHz to 62.5 MHz, an estimate from simulated sensitivity and noise.

    Returns the jitter of each contributor and their sum in ps, and the closed-loop phase noise of each on the
    4 GHz carrier (dBc/Hz) for the plot.
    """
    values = check_params(params)
    folder = Path(folder)
    if not folder.is_dir():
        raise NoiseError(f"run folder {folder} does not exist")
    band, vctrl, kvco = lock_point(values)
    if kvco <= 0:
        raise NoiseError(f"oscillator gain at lock is not positive: {kvco}")
    kelvin = env["temp"] + 273.15
    loop = lock_values(params, vctrl)
    print(f"info: jitter estimate at band {band}, vctrl {vctrl:.3f} V, kvco {kvco / 1e6:.0f} MHz/V, "
          f"Icp {loop['icp'] * 1e6:.1f} uA, C2 {loop['c2'] * 1e12:.3f} pF from the parameters")

    # impulse sensitivity from charge kicks
    kicks = kick_times(equations.oscillator_frequency(values, band, vctrl, values["temp"]))
    _run(isf_deck(env, band, vctrl, kicks), "jitter_kicks", folder, ["jitter_kicks.txt"])
    table = measure.load_table(folder / "jitter_kicks.txt")
    time, positive, negative = table["time"], table["v(lp)"], table["v(ln)"]
    kicked = impulse_sensitivity(time, positive - negative, kicks, KICK_CHARGE)
    isf = fourier_fit(kicked["phase"], kicked["sensitivity"])
    carrier = 1 / kicked["period"]
    divider_slew = crossing_slew(time, table["v(ip)"] - table["v(in)"])
    print(f"info: oscillator at {carrier / 1e9:.4f} GHz, {kicks.size} kicks of {KICK_CHARGE * 1e15:g} fC: "
          f"sensitivity rms {isf['rms']:.4g} rad/C, dc {isf['dc']:.3g} rad/C, fit residual {isf['residual']:.3g} rad/C")
    print(f"info: div2 output slew {divider_slew / 1e9:.1f} V/ns differential at the crossing")

    # device noise at bias points of the cycle
    points = tank_points(time, positive, negative, kicked["period"], kicks[0])
    _run(tank_noise_deck(env, band, vctrl, points), "jitter_tank_noise", folder,
         [f"jitter_tank{number}.txt" for number in range(len(points))] + ["jitter_varactor.txt"])
    frequency = np.logspace(math.log10(LOW), math.log10(HIGH), 241)
    densities = [(read_spectrum(folder / f"jitter_tank{number}.txt", frequency),
                  float(read_spectrum(folder / f"jitter_tank{number}.txt", np.array([carrier]))[0]))
                 for number in range(len(points))]
    phases = 2 * np.pi * np.arange(len(points)) / len(points)
    varactor_density = read_spectrum(folder / "jitter_varactor.txt", frequency)
    tank, varactor = oscillator_noise(isf, densities, phases, varactor_density, kvco, kelvin, frequency, carrier)

    # pump and filter
    _run(pump_noise_deck(env, vctrl), "jitter_pump_noise", folder,
         ["jitter_pump_on.txt", "jitter_pump_off.txt", "jitter_filter.txt"])
    duty = values["pfd_reset_s"] * REFERENCE
    pump = pulsed_density(frequency, *read_spectrum(folder / "jitter_pump_on.txt"), duty, REFERENCE) \
        + (1 - duty) * read_spectrum(folder / "jitter_pump_off.txt", frequency)
    sources = {"oscillator": tank, "varactor_bias": varactor, "kvco": kvco, "pump": pump,
               "filter": read_spectrum(folder / "jitter_filter.txt", frequency),
               "stages": stage_jitter(env["temp"], divider_slew)}

    noise, jitter = loop_jitter(values, loop, kvco, sources, frequency)
    noise["frequency_hz"] = frequency
    noise["free_running"] = dbc(tank + varactor)
    contributors = {name: jitter[name] * 1e12 for name in CONTRIBUTORS}
    total = math.sqrt(sum(value ** 2 for value in contributors.values()))
    at_1mhz = float(np.interp(6.0, np.log10(frequency), noise["free_running"]))
    print(f"info: free-running oscillator {at_1mhz:.1f} dBc/Hz at 1 MHz on the 4 GHz carrier (estimate)")
    write_table(folder / "phase_noise.txt", noise, env, band, vctrl, kvco, total)

    # the same sources in a loop at each end of the planned oscillator gain
    ends = {}
    for gain in KVCO_ENDS:
        _, parts = loop_jitter(values, loop, gain, sources, frequency)
        ends[gain] = {"contributors": {name: value * 1e12 for name, value in parts.items()},
                      "total_ps": math.sqrt(sum(value ** 2 for value in parts.values())) * 1e12}
    return {"contributors": contributors, "total_ps": total, "noise": noise, "kvco_ends": ends,
            "lock": {"band": band, "vctrl": vctrl, "kvco_hz_per_v": kvco, "carrier_hz": carrier},
            "sources": sources}


def write_table(path, noise, env, band, vctrl, kvco, total):
    names = CONTRIBUTORS + ["total", "free_running"]
    lines = [f"# phase noise on the 4 GHz carrier, dBc/Hz, estimate written by model/jitter.py "
             f"at corner {env['corner']} ({env['vdd']} V, {env['temp']:g} C), band {band}, vctrl {vctrl:.3f} V, "
             f"kvco {kvco / 1e6:.0f} MHz/V, {total:.3f} ps rms from 10 kHz to 62.5 MHz",
             " ".join(["frequency_hz"] + names)]
    for index, frequency in enumerate(noise["frequency_hz"]):
        lines.append(" ".join([f"{frequency:.6e}"] + [f"{noise[name][index]:.3f}" for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    import os

    from model import params as parameter_sets

    if len(arguments) not in (3, 4):
        raise NoiseError("usage: python3 -m model.jitter SIGNOFF_RUN_FOLDER CORNER OUTPUT_FOLDER [PARAMS_JSON]")
    run_folder, corner, output = Path(arguments[0]), arguments[1], Path(arguments[2])
    params_path = Path(arguments[3]) if len(arguments) == 4 else ROOT / "model" / "params" / f"{corner}.json"
    params = parameter_sets.load(params_path)

    # signoff's start-up lines sit in the spice folder beside spec/
    if "SPICE_USERINIT_DIR" not in os.environ:
        init = next((parent / "spice" for parent in run_folder.resolve().parents
                     if (parent / "spice" / ".spiceinit").is_file()), None)
        if init is None:
            raise NoiseError(f"no signoff .spiceinit above {run_folder}")
        os.environ["SPICE_USERINIT_DIR"] = str(init)

    env = local_environment(run_folder, output, corner)
    spicerun.announce(env, ["vco", "div2", "bias", "vref", "cp", "lf"])
    print(f"info: parameters from {params_path}")
    result = jitter_estimate(env, params, output)
    for name, value in result["contributors"].items():
        print(f"info: jitter {name} {value:.4f} ps rms")
    print(f"info: jitter total {result['total_ps']:.4f} ps rms, 10 kHz to 62.5 MHz at the I output (estimate)")
    for kvco, end in result["kvco_ends"].items():
        parts = " ".join(f"{name} {value:.3f}" for name, value in end["contributors"].items())
        print(f"info: at kvco {kvco / 1e6:.0f} MHz/V: total {end['total_ps']:.4f} ps rms ({parts})")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NoiseError, spicerun.SimulationError, ValueError, KeyError, OSError) as error:
        spicerun.fail(str(error))
