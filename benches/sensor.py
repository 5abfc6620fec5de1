import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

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
DRIVES = ("v(xsensor.rp)", "v(xsensor.rn)")
AVERAGES = ("v(xsensor.avp)", "v(xsensor.avn)")
CLOCKS = tuple(f"v({tap})" for tap in TAPS)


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


def deck(env, mode="quadrature", rise=(0, 0, 0, 0), fall=(0, 0, 0, 0), chop_phase=CHOP_PHASE, stop=37e-9,
         extra="", vectors=None, title="sensor bench"):
    """The block deck: four clocks with rising and falling edges moved by rise and fall (seconds, in the order
    i, q, ib, qb), clk62, the mode bits and the sensor, run for stop and written to sensor.txt."""
    vdd = env["vdd"]
    bits = MODES[mode]
    lines = [title, spicerun.includes(env, LEVELS), f".include {cell_library()}", ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0", "", "* clocks through the source impedance, each with the serializer load"]
    for index, tap in enumerate(TAPS):
        start = FIRST + index * PERIOD / 4
        lines.append(clock_source(tap, start + rise[index], start + PERIOD / 2 + fall[index], vdd))
        lines += [f"r{tap} {tap}_source {tap} {SOURCE:g}",
                  f"xload_{tap} {tap} vss vss vdd vdd load_{tap} sky130_fd_sc_hd__clkinv_8", f"cwire_{tap} {tap} vss 30f"]
    low = CHOP / 2 - 50e-12
    lines += ["", "* clk62 through 100 ohm, falling first at chop_phase",
              f"vclock clock_source vss pulse({vdd} 0 {chop_phase - 25e-12:.6e} 50p 50p {low:.6e} {CHOP:.6e})",
              "rclock clock_source clk62 100",
              f"vmode1 mode1 vss {vdd * bits[0]}", f"vmode0 mode0 vss {vdd * bits[1]}",
              "vsensor vdd sensor_vdd 0",
              "xsensor sensor_vdd vss i ib q qb clk62 mode1 mode0 sense sensor",
              "csense sense vss 5f", extra,
              f".ic {AVERAGES[0]}={0.48 * vdd:.4f} {AVERAGES[1]}={0.48 * vdd:.4f}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3e} {stop:.6e}",
              f"wrdata sensor.txt {' '.join(vectors or (*CLOCKS, *DRIVES, *AVERAGES, 'v(sense)', 'v(clk62)', 'v(xsensor.sa)', 'i(vsensor)'))}",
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
    """The measured interval error at which the drive difference is zero, from two (error, difference) points."""
    (x0, d0), (x1, d1) = points
    if x1 == x0 or d1 == d0:
        raise ValueError("the two runs give no slope")
    gain = (d1 - d0) / (x1 - x0)
    return x0 - d0 / gain, gain
