import math
import numbers
from pathlib import Path

import numpy as np


def _array(name, values, size=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array") from error
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} is not a numeric array (dtype {raw.dtype})")
    array = raw.astype(float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} samples, expected {size}")
    return array


def _time(time):
    array = _array("time", time)
    if array.size < 2 or np.any(np.diff(array) <= 0):
        raise ValueError("time must rise strictly over at least two samples")
    return array


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return float(value)


def first_high(time, signal, threshold, after=None):
    """Time at which signal first reaches threshold, at or after `after`."""
    time = _time(time)
    signal = _array("signal", signal, time.size)
    threshold = _number("threshold", threshold)
    after = time[0] if after is None else _number("after", after)
    index = np.flatnonzero((time >= after) & (signal >= threshold))
    if index.size == 0:
        raise ValueError(f"signal never reaches {threshold:g} after {after:g} s")
    return float(time[index[0]])


def code_steps(time, code):
    """Times of the changes of an integer code, with the value before and after each."""
    time = _time(time)
    code = _array("code", code, time.size)
    if np.any(code != np.round(code)):
        raise ValueError("code holds non-integer values")
    index = np.flatnonzero(np.diff(code) != 0) + 1
    return time[index], code[index - 1], code[index]


def trim_null_time(time, code, after=None):
    """Time at which the trim code first steps back against its previous step,
    which marks the null."""
    times, before, now = code_steps(time, code)
    if after is not None:
        keep = times >= _number("after", after)
        times, before, now = times[keep], before[keep], now[keep]
    direction = np.sign(now - before)
    reversal = np.flatnonzero(direction[1:] == -direction[:-1])
    if reversal.size == 0:
        raise ValueError("the trim code never reverses")
    return float(times[reversal[0] + 1])


def band_changes(band):
    """Number of steps in a band code sequence."""
    band = _array("band", band)
    if np.any(band != np.round(band)) or np.any(band < 0):
        raise ValueError("band holds values that are not band numbers")
    return int(np.count_nonzero(np.diff(band)))


def edge_errors(time, phase, reference_edges, delay, divide):
    """Feedback minus reference edge time at each reference edge.

    The feedback clock rises where (phase - omega*delay)/divide passes a multiple
    of 2 pi, omega being the local slope of the oscillator phase. The first edge
    is paired with the nearest feedback edge and every later one with the next,
    so a slip shows as an error that grows by a whole reference period."""
    time = _time(time)
    phase = _array("phase", phase, time.size)
    edges = _array("reference_edges", reference_edges)
    delay = _number("delay", delay)
    divide = _number("divide", divide, positive=True)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("reference edges must rise strictly")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("reference edges fall outside the phase record")
    slope = np.interp(edges, time, np.gradient(phase, time))
    if np.any(slope <= 0):
        raise ValueError("phase does not advance at every reference edge")
    feedback = (np.interp(edges, time, phase) - slope * delay) / divide
    cycles = np.round(feedback[0] / (2 * np.pi)) + np.arange(edges.size)
    return (2 * np.pi * cycles - feedback) * divide / slope


def cycle_slips(errors, period):
    """Number of times the edge error crosses an odd multiple of half a period,
    in either direction."""
    errors = _array("errors", errors)
    period = _number("period", period, positive=True)
    whole = np.round(errors / period)
    return int(np.sum(np.abs(np.diff(np.concatenate([[0.0], whole])))))


def worst_spacing_deg(errors):
    """Largest magnitude of a spacing error record."""
    return float(np.max(np.abs(_array("errors", errors))))


def extremes(values):
    values = _array("values", values)
    return float(np.min(values)), float(np.max(values))


def ramp_figures(ramps):
    """Worst figures over a set of ramp records, each a dict of slips, band_changes,
    vctrl_min_v, vctrl_max_v and spacing_deg."""
    if not ramps:
        raise ValueError("no ramp records")
    names = ["slips", "band_changes", "vctrl_min_v", "vctrl_max_v", "spacing_deg"]
    columns = {}
    for name in names:
        try:
            columns[name] = _array(name, [ramp[name] for ramp in ramps])
        except (KeyError, TypeError) as error:
            raise ValueError(f"a ramp record lacks {name}") from error
    return {"ramp_slips": int(np.sum(columns["slips"])),
            "ramp_band_changes": int(np.sum(columns["band_changes"])),
            "ramp_vctrl_min_v": float(np.min(columns["vctrl_min_v"])),
            "ramp_vctrl_max_v": float(np.max(columns["vctrl_max_v"])),
            "ramp_spacing_deg": float(np.max(columns["spacing_deg"]))}


def read_raw(path):
    """Vectors of a binary ngspice rawfile of real data, by lower-case name."""
    if path is None:
        raise ValueError("no rawfile given")
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    listing = False
    try:
        for line in header:
            if line.startswith("Flags:") and "real" not in line:
                raise ValueError(f"{path} holds complex data")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                listing = True
            elif listing and line.strip():
                names.append(line.split()[1].lower())
    except (IndexError, ValueError) as error:
        raise ValueError(f"{path} has a garbled header: {error}") from error
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path} has a garbled header")
    body = data[marker + 8:]
    if len(body) != 8 * count * points or points < 1:
        raise ValueError(f"{path} holds {len(body)} bytes of data for {points} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds non-finite values")
    return {name: table[:, column].copy() for column, name in enumerate(names)}
