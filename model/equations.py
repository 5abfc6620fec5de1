import math

import numpy as np
from scipy.optimize import brentq

REFERENCE = 125e6
DIVIDE = 32
TARGET = 4.0e9
VCTRL_LOW = 0.4
VCTRL_HIGH = 1.4
BANDS = range(32)
NOMINAL_TEMP = 27.0
SPAN = (1e3, 1e10)


# oscillator equation

def normalised_capacitance(params, band, vctrl):
    delta = vctrl - params["vco_vmid"]
    return 1 + params["vco_kband"] * (31 - band) - params["vco_kv1"] * delta + params["vco_kv2"] * delta ** 2


def oscillator_frequency(params, band, vctrl, temp):
    x = normalised_capacitance(params, band, vctrl)
    if x <= 0:
        raise ValueError(f"band {band} at {vctrl:.3f} V has a non-positive normalised capacitance")
    return params["vco_ftop_hz"] * (1 + params["vco_tc"] * (temp - NOMINAL_TEMP)) / math.sqrt(x)


def oscillator_gain_hz_per_v(params, band, vctrl, temp):
    delta = vctrl - params["vco_vmid"]
    slope = params["vco_kv1"] - 2 * params["vco_kv2"] * delta
    return oscillator_frequency(params, band, vctrl, temp) * slope / (2 * normalised_capacitance(params, band, vctrl))


def lock_voltage(params, band, temp, target=TARGET):
    """vctrl at which the band runs at the target, or None outside the tuning range."""
    top = params["vco_ftop_hz"] * (1 + params["vco_tc"] * (temp - NOMINAL_TEMP))
    needed = (top / target) ** 2
    constant = 1 + params["vco_kband"] * (31 - band) - needed
    quadratic, linear = params["vco_kv2"], -params["vco_kv1"]
    if abs(quadratic) < 1e-12:
        roots = [-constant / linear] if linear else []
    else:
        discriminant = linear ** 2 - 4 * quadratic * constant
        if discriminant < 0:
            return None
        root = math.sqrt(discriminant)
        roots = [(-linear - root) / (2 * quadratic), (-linear + root) / (2 * quadratic)]
    volts = [params["vco_vmid"] + delta for delta in roots]
    inside = [v for v in volts if VCTRL_LOW <= v <= VCTRL_HIGH and oscillator_gain_hz_per_v(params, band, v, temp) > 0]
    return min(inside, key=lambda v: abs(v - params["vco_vmid"])) if inside else None


# phase-domain loop

def pump_current(params, temp):
    return params["icp_a"] * (1 + params["icp_tc"] * (temp - NOMINAL_TEMP))


def pump_currents(params, vctrl, temp):
    """Up and down pump currents at vctrl, from the grid fitted at the corner temperature and scaled by icp_tc."""
    grid = np.asarray(params["grid_v"], dtype=float)
    scale = ((1 + params["icp_tc"] * (temp - NOMINAL_TEMP))
             / (1 + params["icp_tc"] * (params["temp"] - NOMINAL_TEMP)))
    up = float(np.interp(vctrl, grid, params["icp_up_grid_a"])) * scale
    down = float(np.interp(vctrl, grid, params["icp_down_grid_a"])) * scale
    return up, down


def loop_values(params, vctrl, temp):
    """Pump current (mean of up and down) and the shunt capacitance of the whole vctrl node, at vctrl."""
    up, down = pump_currents(params, vctrl, temp)
    return {"icp": (up + down) / 2, "c2": float(np.interp(vctrl, params["grid_v"], params["c2_grid_f"]))}


def pump_gain(icp):
    return icp / (2 * math.pi)


def filter_impedance(s, resistance, c1, c2):
    total = c1 + c2
    return (1 + s * resistance * c1) / (s * total * (1 + s * resistance * c1 * c2 / total))


def oscillator_gain(s, kvco):
    return 2 * math.pi * kvco / s


def detector_delay(s, params):
    # the sampled detector acts about half a reference period late, and the feedback path adds its own delay
    return np.exp(-s * (0.5 / REFERENCE + params["feedback_delay_s"]))


def open_loop(frequency, params, kvco, temp, values=None):
    """Open-loop gain, with the scalar pump current and C2 unless values gives them ({"icp", "c2"})."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    icp = pump_current(params, temp) if values is None else values["icp"]
    c2 = params["c2_f"] if values is None else values["c2"]
    return (pump_gain(icp) * filter_impedance(s, params["r_ohm"], params["c1_f"], c2)
            * oscillator_gain(s, kvco) / DIVIDE * detector_delay(s, params))


def closed_loop(frequency, params, kvco, temp, values=None):
    gain = open_loop(frequency, params, kvco, temp, values)
    return DIVIDE * gain / (1 + gain)


def _first_crossing(function, low, high, points=2000):
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.array([function(f) for f in grid])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if change.size == 0:
        return None
    index = int(change[0])
    return brentq(function, grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)


def loop_response(params, kvco, temp, values=None):
    """Unity-gain frequency, closed-loop -3 dB bandwidth (Hz) and phase margin (deg)."""
    if kvco <= 0:
        raise ValueError("oscillator gain is not positive")
    unity = _first_crossing(lambda f: abs(open_loop(f, params, kvco, temp, values)) - 1, *SPAN)
    if unity is None:
        raise ValueError("open-loop gain never crosses unity")
    margin = 180 + math.degrees(np.angle(open_loop(unity, params, kvco, temp, values)))
    corner = _first_crossing(lambda f: abs(closed_loop(f, params, kvco, temp, values)) / DIVIDE - 1 / math.sqrt(2),
                             *SPAN)
    if corner is None:
        raise ValueError("closed-loop response never falls 3 dB")
    return unity, corner, margin


def bands_at_lock(params, temp, target=TARGET):
    """Every band that locks at the target within the vctrl range, with its lock voltage, Kvco, the pump
    current and node capacitance there, and its loop."""
    rows = []
    for band in BANDS:
        vctrl = lock_voltage(params, band, temp, target)
        if vctrl is None:
            continue
        kvco = oscillator_gain_hz_per_v(params, band, vctrl, temp)
        values = loop_values(params, vctrl, temp)
        unity, bandwidth, margin = loop_response(params, kvco, temp, values)
        rows.append({"band": band, "vctrl": vctrl, "kvco": kvco, "icp": values["icp"], "c2": values["c2"],
                     "unity": unity, "bandwidth": bandwidth, "margin": margin})
    if not rows:
        raise ValueError(f"no band locks at {target / 1e9:.2f} GHz within {VCTRL_LOW} to {VCTRL_HIGH} V")
    return rows


def summary(rows):
    """Least and greatest bandwidth and least margin over the lockable bands, in MHz and degrees."""
    if not rows:
        raise ValueError("no lockable band")
    bandwidths = [row["bandwidth"] for row in rows]
    margins = [row["margin"] for row in rows]
    if not all(math.isfinite(value) for value in bandwidths + margins):
        raise ValueError("a band has no finite bandwidth or margin")
    return {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6, "pm_min_deg": min(margins)}
