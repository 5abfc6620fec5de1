import math
import numbers
from pathlib import Path

import numpy as np


def _vector(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array") from error
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not a numeric array (dtype {raw.dtype})")
    array = raw.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _cycles(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"cycles must be a positive integer, got {value!r}")
    return int(value)


def _waveforms(t, **signals):
    time = _vector("t", t)
    if time.size < 2:
        raise ValueError("t needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("t is not monotonic")
    arrays = []
    for name, values in signals.items():
        array = _vector(name, values)
        if array.size != time.size:
            raise ValueError(f"{name} has {array.size} samples but t has {time.size}")
        arrays.append(array)
    return time, arrays


def _integral(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def _mean(time, values, begin, end):
    inside = (time > begin) & (time < end)
    window_time = np.concatenate([[begin], time[inside], [end]])
    return _integral(np.interp(window_time, time, values), window_time) / (end - begin)


def _edges(time, values, level, edge):
    if edge == "rise":
        index = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    elif edge == "fall":
        index = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names (e.g. time, v(i), i(vdd)) and every
    following line one sample of each. Returns a dict of name to float array.
    """
    if path is None:
        raise ValueError("no table path given")
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read table {path}: {error}") from error

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path} has a blank first line, not vector names")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path} has no name line (set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a vector name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from error
    if not rows:
        raise ValueError(f"{path} has names but no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds non-finite values")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation between samples.

    A rising crossing is a step from below level to at or above it, a falling
    one the mirror of that, so a sample exactly at level counts once. Returns
    an empty array when there is none.
    """
    time, (values,) = _waveforms(t, v=v)
    return _edges(time, values, _scalar("level", level), edge)


def frequency(t, v, level, cycles=None):
    """Mean frequency (Hz) from rising crossings, over all whole periods in
    the record or over the last `cycles` of them."""
    edges = crossings(t, v, level, "rise")
    needed = 2 if cycles is None else _cycles(cycles) + 1
    if edges.size < needed:
        raise ValueError(f"{edges.size} rising edges, need {needed}")
    edges = edges[-needed:] if cycles is not None else edges
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("rising edges do not advance in time")
    return (edges.size - 1) / span


def spacing_error_deg(t, i, q, ib, qb, level, cycles=16):
    """Spacing error of four quadrature clocks, in degrees.

    For each of the last `cycles` whole I periods, the first Q, Ib and Qb
    rising edges at or after the I rising edge are placed as phases of that
    period, which gives the intervals I->Q, Q->Ib, Ib->Qb and Qb->next I.
    Each interval is averaged over the cycles. Returns (worst, intervals):
    worst is the largest |interval - 90| and intervals the four means in
    that order (they add up to 360). A clock with no rising edge inside an
    I period raises.
    """
    count = _cycles(cycles)
    time, arrays = _waveforms(t, i=i, q=q, ib=ib, qb=qb)
    threshold = _scalar("level", level)
    edge_i, edge_q, edge_ib, edge_qb = (_edges(time, array, threshold, "rise") for array in arrays)
    if edge_i.size < count + 1:
        raise ValueError(f"{max(edge_i.size - 1, 0)} whole I cycles, need {count}")
    start = edge_i[-count - 1:-1]
    period = edge_i[-count:] - start
    if np.any(period <= 0):
        raise ValueError("I rising edges do not advance in time")

    phases = []
    for name, edges in (("q", edge_q), ("ib", edge_ib), ("qb", edge_qb)):
        index = np.searchsorted(edges, start, side="left")
        if np.any(index >= edges.size):
            raise ValueError(f"{name} has no rising edge after the last I cycles")
        phase = (edges[index] - start) / period
        if np.any(phase >= 1):
            raise ValueError(f"{name} misses a rising edge in an I period")
        phases.append(phase)

    bounds = np.vstack([np.zeros(count)] + phases + [np.ones(count)])
    intervals = 360.0 * np.diff(bounds, axis=0).mean(axis=1)
    return float(np.max(np.abs(intervals - 90.0))), intervals


def lock_error_ps(t, ref, fb, level, cycles=10, signed=False):
    """Lock error in ps: fb rising edge minus the nearest ref rising edge.

    Taken at each of the last `cycles` reference rising edges, and the worst
    absolute value is returned (its signed value with signed=True). Reference
    edges within half a reference period of the end of the record are left
    out, because their fb edge may fall after it.
    """
    count = _cycles(cycles)
    time, (reference, feedback) = _waveforms(t, ref=ref, fb=fb)
    threshold = _scalar("level", level)
    edge_ref = _edges(time, reference, threshold, "rise")
    edge_fb = _edges(time, feedback, threshold, "rise")
    if edge_ref.size < 2:
        raise ValueError(f"{edge_ref.size} ref rising edges, need at least 2")
    if edge_fb.size == 0:
        raise ValueError("fb has no rising edge")
    period = float(np.median(np.diff(edge_ref)))
    if period <= 0:
        raise ValueError("ref rising edges do not advance in time")

    usable = edge_ref[edge_ref <= time[-1] - period / 2]
    if usable.size < count:
        raise ValueError(f"{usable.size} usable ref edges, need {count}")
    usable = usable[-count:]
    index = np.searchsorted(edge_fb, usable)
    before = edge_fb[np.clip(index - 1, 0, edge_fb.size - 1)] - usable
    after = edge_fb[np.clip(index, 0, edge_fb.size - 1)] - usable
    errors = np.where(np.abs(after) < np.abs(before), after, before) * 1e12
    worst_index = int(np.argmax(np.abs(errors)))
    value = float(errors[worst_index])
    return value if signed else abs(value)


def cycle_counts(t, vco, ref, level, cycles=10):
    """VCO rising edges in each of the last `cycles` reference periods.

    A reference period runs from one ref rising edge up to, not including,
    the next. Returns a list of ints, oldest period first.
    """
    count = _cycles(cycles)
    time, (oscillator, reference) = _waveforms(t, vco=vco, ref=ref)
    threshold = _scalar("level", level)
    edge_ref = _edges(time, reference, threshold, "rise")
    edge_vco = _edges(time, oscillator, threshold, "rise")
    if edge_ref.size < count + 1:
        raise ValueError(f"{max(edge_ref.size - 1, 0)} whole ref periods, need {count}")
    if edge_vco.size == 0:
        raise ValueError("vco has no rising edge")
    bounds = np.searchsorted(edge_vco, edge_ref[-count - 1:], side="left")
    return [int(n) for n in np.diff(bounds)]


def spur_dbc(t, vctrl, fref, kvco_hz_per_v, periods=None):
    """Reference spur in dBc from the fref ripple on vctrl.

    Vm is the peak amplitude of the fref Fourier component of vctrl over the
    last whole reference periods of the record (all of them, or `periods`,
    at least two). A linear drift over the window is removed first: the
    line joins the means of its first and last period, placed at their
    centres, which is exact for any periodic ripple plus a linear drift.
    Narrow-band FM gives each sideband beta/2 with beta = Kvco*Vm/fref, so
    the result is 20*log10(Kvco*Vm/(2*fref)).
    """
    time, (control,) = _waveforms(t, vctrl=vctrl)
    frequency_ref = _scalar("fref", fref, positive=True)
    gain = _scalar("kvco_hz_per_v", kvco_hz_per_v, positive=True)
    period = 1.0 / frequency_ref
    whole = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods is None:
        if whole < 1:
            raise ValueError("record is shorter than one reference period")
        periods = whole
    periods = _cycles(periods)
    if periods < 2:
        raise ValueError("the drift over the window needs at least two reference periods")
    if periods > whole:
        raise ValueError(f"record holds {whole} whole reference periods, need {periods}")

    # window start is interpolated so the window holds whole periods exactly
    stop = time[-1]
    start = max(stop - periods * period, time[0])
    inside = time > start
    window_time = np.concatenate([[start], time[inside]])
    window_value = np.concatenate([[np.interp(start, time, control)], control[inside]])
    if np.ptp(window_value) == 0:
        raise ValueError("vctrl is flat over the window")
    if np.max(np.diff(window_time)) > period / 8:
        raise ValueError("vctrl is sampled too coarsely (a step above an eighth of the reference period)")

    # a least-squares line would take part of the ripple's sine term with the drift, and single end samples
    # carry the tank's 2f0 ripple, so the line runs through whole-period means
    first = _mean(window_time, window_value, start, start + period)
    last = _mean(window_time, window_value, stop - period, stop)
    slope = (last - first) / (stop - start - period)
    window_value = window_value - slope * (window_time - start)

    phase = 2 * np.pi * frequency_ref * (window_time - start)
    span = stop - start
    real = _integral(window_value * np.cos(phase), window_time) * 2 / span
    imaginary = _integral(window_value * np.sin(phase), window_time) * 2 / span
    amplitude = math.hypot(real, imaginary)
    if amplitude <= 0:
        raise ValueError("vctrl has no component at fref")
    return 20 * math.log10(gain * amplitude / (2 * frequency_ref))


def average_power_mw(t, i_supply, vdd, t0, t1, sign=-1):
    """Mean power (mW) drawn from a supply of voltage vdd over [t0, t1].

    ngspice reports the current of a voltage source flowing into its positive
    node, so a supply that delivers power shows a negative current. The
    default sign=-1 takes i_supply as that source current, and sign=+1 takes
    it as a current measured into the circuit. A result that is not positive
    raises, because it means the sign is wrong.
    """
    time, (current,) = _waveforms(t, i_supply=i_supply)
    supply = _scalar("vdd", vdd, positive=True)
    begin = _scalar("t0", t0)
    end = _scalar("t1", t1)
    if sign not in (-1, 1) or isinstance(sign, bool):
        raise ValueError(f"sign must be -1 or +1, got {sign!r}")
    if not begin < end:
        raise ValueError(f"t0 ({begin}) must come before t1 ({end})")
    if begin < time[0] or end > time[-1]:
        raise ValueError(f"[{begin}, {end}] lies outside the record [{time[0]}, {time[-1]}]")

    inside = (time > begin) & (time < end)
    window_time = np.concatenate([[begin], time[inside], [end]])
    window_current = np.interp(window_time, time, current)
    mean = _integral(window_current, window_time) / (end - begin)
    power = sign * mean * supply * 1e3
    if power <= 0:
        raise ValueError(f"supply power is {power:.4g} mW, which means the current sign is wrong")
    return float(power)


def worst(values, sense="max"):
    """Worst of a set of values: the largest ("max"), the smallest ("min"),
    or the largest magnitude ("absmax", returned as a magnitude so the
    result does not depend on order)."""
    if values is None:
        raise ValueError("no values given")
    try:
        values = np.ravel(np.asarray(values))
    except (TypeError, ValueError) as error:
        raise ValueError("values are not numeric") from error
    array = _vector("values", values)
    if sense == "max":
        return float(np.max(array))
    if sense == "min":
        return float(np.min(array))
    if sense == "absmax":
        return float(np.max(np.abs(array)))
    raise ValueError(f"sense must be 'max', 'min' or 'absmax', got {sense!r}")


def edge_errors(t, ref, fb, level, after=None):
    """Feedback edge error at each reference rising edge, in seconds.

    Each ref rising edge after `after` (every one when it is None) is paired
    with the nearest fb rising edge, and fb minus ref is returned, so a late
    fb gives a positive error. Reference edges within half a reference period
    of the end of the record are left out, because their fb edge may fall
    after it. Returns (ref edge times, errors).
    """
    time, (reference, feedback) = _waveforms(t, ref=ref, fb=fb)
    threshold = _scalar("level", level)
    edge_ref = _edges(time, reference, threshold, "rise")
    edge_fb = _edges(time, feedback, threshold, "rise")
    if edge_ref.size < 2:
        raise ValueError(f"{edge_ref.size} ref rising edges, need at least 2")
    if edge_fb.size == 0:
        raise ValueError("fb has no rising edge")
    period = float(np.median(np.diff(edge_ref)))
    if period <= 0:
        raise ValueError("ref rising edges do not advance in time")

    usable = edge_ref[edge_ref <= time[-1] - period / 2]
    if after is not None:
        usable = usable[usable > _scalar("after", after)]
    if usable.size == 0:
        raise ValueError("no usable ref edge")
    index = np.searchsorted(edge_fb, usable)
    before = edge_fb[np.clip(index - 1, 0, edge_fb.size - 1)] - usable
    later = edge_fb[np.clip(index, 0, edge_fb.size - 1)] - usable
    return usable, np.where(np.abs(later) < np.abs(before), later, before)


def step_error_pct(measured, model, step):
    """Largest difference of two per-cycle edge error sequences, as a
    percentage of the phase step. Both hold the same cycles in the same
    order, starting at the step."""
    first = _vector("measured", measured)
    second = _vector("model", model)
    size = _scalar("step", step)
    if size == 0:
        raise ValueError("step must not be zero")
    if first.size != second.size:
        raise ValueError(f"measured has {first.size} cycles but model has {second.size}")
    return float(np.max(np.abs(first - second)) / abs(size) * 100)


def settle_cycles(errors, bound):
    """Reference cycles until the edge error stays within bound: the index
    of the first error from which every later one has magnitude at most
    `bound`. A sequence that ends outside the bound raises."""
    array = _vector("errors", errors)
    limit = _scalar("bound", bound, positive=True)
    outside = np.flatnonzero(np.abs(array) > limit)
    if outside.size and outside[-1] == array.size - 1:
        raise ValueError(f"the last error {array[-1]:.4g} lies outside {limit:.4g}")
    return int(outside[-1] + 1) if outside.size else 0


def cycle_phases(t, vco, ref, level, cycles=10):
    """VCO cycles elapsed in each of the last `cycles` reference periods, as
    fractions. The VCO phase at a ref rising edge is the count of VCO rising
    edges before it plus the fraction of the VCO period since the last one,
    so the result does not depend on where the VCO edges fall against the
    ref edges. Returns a float array, oldest period first."""
    count = _cycles(cycles)
    time, (oscillator, reference) = _waveforms(t, vco=vco, ref=ref)
    threshold = _scalar("level", level)
    edge_ref = _edges(time, reference, threshold, "rise")
    edge_vco = _edges(time, oscillator, threshold, "rise")
    if edge_ref.size < count + 1:
        raise ValueError(f"{max(edge_ref.size - 1, 0)} whole ref periods, need {count}")
    bounds = edge_ref[-count - 1:]
    index = np.searchsorted(edge_vco, bounds, side="right") - 1
    if np.any(index < 0) or np.any(index >= edge_vco.size - 1):
        raise ValueError("the vco record does not cover the ref periods")
    phase = index + (bounds - edge_vco[index]) / (edge_vco[index + 1] - edge_vco[index])
    return np.diff(phase)


def divide_counts(t, vco, fb, vco_level, fb_level, cycles=10):
    """Oscillator rising crossings between successive fb rising edges, for
    the first `cycles` fb periods in the record. Each period runs from one
    fb rising edge up to, not including, the next, so an oscillator edge
    that falls exactly on an fb edge counts once, in the period it starts.
    Returns a list of ints, oldest period first."""
    count = _cycles(cycles)
    time, (oscillator, feedback) = _waveforms(t, vco=vco, fb=fb)
    edge_vco = _edges(time, oscillator, _scalar("vco_level", vco_level), "rise")
    edge_fb = _edges(time, feedback, _scalar("fb_level", fb_level), "rise")
    if edge_fb.size < count + 1:
        raise ValueError(f"{max(edge_fb.size - 1, 0)} whole fb periods, need {count}")
    if edge_vco.size == 0:
        raise ValueError("vco has no rising edge")
    bounds = edge_fb[:count + 1]
    if edge_vco[0] > bounds[0] or edge_vco[-1] < bounds[-1]:
        raise ValueError("the vco record does not cover the fb periods")
    return [int(n) for n in np.diff(np.searchsorted(edge_vco, bounds, side="left"))]


def worst_count(counts, divide):
    """The count furthest from the divide ratio, the first of equals."""
    values = _vector("counts", counts)
    target = _scalar("divide", divide, positive=True)
    if np.any(values != np.round(values)):
        raise ValueError("counts are not whole numbers")
    return int(values[int(np.argmax(np.abs(values - target)))])


def probe_capacitance(t, current, start, frequency, amplitude, periods):
    """Capacitance seen by a source v = V + amplitude * sin(2 pi frequency (t - start)), from the part of its
    current in quadrature with the sine over whole periods from start. The current is the source's own, as
    ngspice reports it (into its positive terminal from the circuit), so a capacitor reads positive. A
    resistive or steady current adds nothing."""
    time, (values,) = _waveforms(t, current=current)
    begin = _scalar("start", start)
    rate = _scalar("frequency", frequency, positive=True)
    size = _scalar("amplitude", amplitude, positive=True)
    end = begin + _cycles(periods) / rate
    if begin < time[0] or end > time[-1] * (1 + 1e-9):
        raise ValueError(f"{periods} periods from {begin:g} s run past the record ({time[0]:g} to {time[-1]:g} s)")
    end = min(end, time[-1])
    inside = (time > begin) & (time < end)
    window = np.concatenate([[begin], time[inside], [end]])
    samples = np.interp(window, time, values) * np.cos(2 * np.pi * rate * (window - begin))
    quadrature = -2 * _integral(samples, window) / (end - begin)
    return float(quadrature / (2 * np.pi * rate * size))
