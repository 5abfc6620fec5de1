import math
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"
HIGH = 1.8
LEVEL = 0.9
EDGE = 30e-12
FREF = 125e6
FVCO = 4e9
FCLOCK = 2e9


def grid(stop, step=1e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def pulses(time, rises, width):
    """Clock whose rising edges cross LEVEL exactly at `rises`, high for `width`."""
    corners, values = [], []
    for rise in rises:
        corners += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        values += [0.0, HIGH, HIGH, 0.0]
    return np.interp(time, corners, values, left=0.0, right=0.0)


def quadrature(phases_deg, duties=(0.5, 0.45, 0.55, 0.4), cycles=20, jitter_deg=None):
    period = 1 / FCLOCK
    time = grid((cycles + 1) * period)
    starts = 100e-12 + period * np.arange(cycles + 1)
    clocks = []
    for index, (phase, duty) in enumerate(zip(phases_deg, duties)):
        shift = np.full(starts.size, phase / 360 * period)
        if jitter_deg is not None and index == 1:
            shift += jitter_deg * (-1.0) ** np.arange(starts.size) / 360 * period
        clocks.append(pulses(time, starts + shift, duty * period))
    return time, clocks


# load_table

def test_load_table_reads_wrdata():
    table = measure.load_table(CASES / "wrdata_good.txt")
    assert list(table) == ["time", "v(a)", "v(b)", "i(vs)"]
    assert all(column.size == 8 for column in table.values())
    np.testing.assert_allclose(table["v(a)"], np.sin(2 * np.pi * 1e9 * table["time"]), atol=1e-8)
    np.testing.assert_allclose(table["i(vs)"], table["v(b)"] / 1e6, rtol=1e-6)
    assert table["time"][-1] == pytest.approx(6.4e-12)


def test_load_table_accepts_string_path():
    assert measure.load_table(str(CASES / "wrdata_good.txt"))["time"].size == 8


@pytest.mark.parametrize("name", ["wrdata_ragged.txt", "wrdata_text.txt", "wrdata_empty.txt",
                                  "wrdata_names_only.txt", "wrdata_no_names.txt", "wrdata_nan.txt", "wrdata_extra_field.txt",
                                  "wrdata_absent.txt"])
def test_load_table_rejects_bad_file(name):
    with pytest.raises(ValueError):
        measure.load_table(CASES / name)


def test_load_table_rejects_repeated_name(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a) v(a)\n 0 1 2\n 1 2 3\n")
    with pytest.raises(ValueError):
        measure.load_table(path)


def test_load_table_rejects_none():
    with pytest.raises(ValueError):
        measure.load_table(None)


# crossings

def test_crossings_rising_and_falling():
    period = 1 / FCLOCK
    time = grid(5 * period)
    rises = 100e-12 + period * np.arange(4)
    clock = pulses(time, rises, 0.3 * period)
    np.testing.assert_allclose(measure.crossings(time, clock, LEVEL), rises, rtol=0, atol=1e-18)
    np.testing.assert_allclose(measure.crossings(time, clock, LEVEL, "fall"), rises + 0.3 * period,
                               rtol=0, atol=1e-18)


def test_crossings_interpolate_between_samples():
    assert measure.crossings([0.0, 1.0], [0.0, 1.0], 0.25)[0] == pytest.approx(0.25)
    assert measure.crossings([0.0, 1.0], [1.0, 0.0], 0.25, "fall")[0] == pytest.approx(0.75)


def test_crossings_count_sample_on_level_once():
    time = [0.0, 1.0, 2.0, 3.0]
    np.testing.assert_allclose(measure.crossings(time, [0.0, 0.5, 1.0, 1.0], 0.5), [1.0])
    assert measure.crossings(time, [0.0, 0.5, 1.0, 1.0], 0.5, "fall").size == 0


def test_crossings_none_found_is_empty():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.9).size == 0


@pytest.mark.parametrize("time, values, level, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, "rise"),
    ([0.0, np.inf, 2.0], [0.0, 0.5, 1.0], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], np.nan, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "up"),
    ([0.0, 1.0, 2.0], ["0", "0.5", "1"], 0.5, "rise"),
    ([0.0, 1.0, 2.0], None, 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0.0], [0.0], 0.5, "rise"),
    ([[0.0, 1.0]], [[0.0, 1.0]], 0.5, "rise"),
])
def test_crossings_rejects_bad_input(time, values, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, values, level, edge)


# frequency

def test_frequency_of_clock():
    period = 1 / FCLOCK
    time = grid(12 * period)
    clock = pulses(time, 100e-12 + period * np.arange(11), 0.4 * period)
    assert measure.frequency(time, clock, LEVEL) == pytest.approx(FCLOCK, rel=1e-9)


def test_frequency_over_last_cycles():
    time = grid(12e-9)
    rises = np.concatenate([0.1e-9 + 1e-9 * np.arange(6), 6.1e-9 + 0.5e-9 * np.arange(10)])
    clock = pulses(time, rises, 0.2e-9)
    assert measure.frequency(time, clock, LEVEL, cycles=8) == pytest.approx(FCLOCK, rel=1e-9)
    assert measure.frequency(time, clock, LEVEL) < 0.8 * FCLOCK


def test_frequency_needs_edges():
    time = grid(3e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, pulses(time, [1e-9], 0.2e-9), LEVEL)
    with pytest.raises(ValueError):
        measure.frequency(time, pulses(time, [0.5e-9, 1e-9, 1.5e-9], 0.2e-9), LEVEL, cycles=3)
    with pytest.raises(ValueError):
        measure.frequency(time, np.zeros(time.size), LEVEL)


# spacing_error_deg

@pytest.mark.parametrize("phases, intervals, worst", [
    ((0, 93, 180, 268), (93, 87, 88, 92), 3),
    ((0, 92, 180, 267), (92, 88, 87, 93), 3),
    ((0, 94, 180, 270), (94, 86, 90, 90), 4),
    ((0, 90, 180, 266), (90, 90, 86, 94), 4),
])
def test_spacing_known_skews(phases, intervals, worst):
    time, clocks = quadrature(phases)
    result, measured = measure.spacing_error_deg(time, *clocks, LEVEL)
    np.testing.assert_allclose(measured, intervals, atol=1e-6)
    assert result == pytest.approx(worst, abs=1e-6)


def test_spacing_ideal_is_zero_only_when_ideal():
    time, clocks = quadrature((0, 90, 180, 270))
    assert measure.spacing_error_deg(time, *clocks, LEVEL)[0] == pytest.approx(0, abs=1e-6)


def test_spacing_catches_swapped_clocks():
    time, (i, q, ib, qb) = quadrature((0, 93, 180, 268))
    assert measure.spacing_error_deg(time, q, i, ib, qb, LEVEL)[0] > 80
    assert measure.spacing_error_deg(time, i, ib, q, qb, LEVEL)[0] > 80


def test_spacing_uses_rising_edges():
    time, clocks = quadrature((0, 90, 180, 270), duties=(0.5, 0.4, 0.6, 0.5))
    assert measure.spacing_error_deg(time, *clocks, LEVEL)[0] == pytest.approx(0, abs=1e-6)
    inverted = [HIGH - clock for clock in clocks]
    assert measure.spacing_error_deg(time, *inverted, LEVEL)[0] == pytest.approx(72, abs=1e-6)


def test_spacing_averages_cycles():
    time, clocks = quadrature((0, 91, 180, 270), jitter_deg=2.0)
    worst, intervals = measure.spacing_error_deg(time, *clocks, LEVEL, cycles=16)
    np.testing.assert_allclose(intervals, (91, 89, 90, 90), atol=1e-6)
    assert worst == pytest.approx(1, abs=1e-6)


def test_spacing_ignores_early_cycles():
    time, clocks = quadrature((0, 92, 180, 270), cycles=24)
    period = 1 / FCLOCK
    late = 100e-12 + period * np.arange(8) + 120 / 360 * period
    early = pulses(time, late, 0.45 * period)
    settled = pulses(time, 100e-12 + period * np.arange(8, 25) + 92 / 360 * period, 0.45 * period)
    q = np.where(time < 8 * period, early, settled)
    worst, _ = measure.spacing_error_deg(time, clocks[0], q, clocks[2], clocks[3], LEVEL, cycles=16)
    assert worst == pytest.approx(2, abs=1e-6)
    assert measure.spacing_error_deg(time, clocks[0], q, clocks[2], clocks[3], LEVEL, cycles=23)[0] > 5


def test_spacing_needs_enough_cycles():
    time, clocks = quadrature((0, 90, 180, 270), cycles=10)
    measure.spacing_error_deg(time, *clocks, LEVEL, cycles=10)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(time, *clocks, LEVEL, cycles=11)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(time, *clocks, LEVEL, cycles=0)


def test_spacing_rejects_missing_clock():
    time, (i, q, ib, qb) = quadrature((0, 90, 180, 270))
    with pytest.raises(ValueError):
        measure.spacing_error_deg(time, i, q, ib, np.zeros(time.size), LEVEL)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(time, i, q, ib, None, LEVEL)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(time, i, q, ib, qb[:-1], LEVEL)
    broken = qb.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.spacing_error_deg(time, i, q, ib, broken, LEVEL)


def test_spacing_rejects_missing_edge_in_a_period():
    period = 1 / FCLOCK
    time, (i, q, ib, qb) = quadrature((0, 90, 180, 270))
    starts = 100e-12 + period * np.arange(21)
    gapped = pulses(time, np.delete(starts, 15) + 0.5 * period, 0.55 * period)
    with pytest.raises(ValueError):
        measure.spacing_error_deg(time, i, q, gapped, qb, LEVEL)


# lock_error_ps

def reference_pair(offsets_ps, extra=3, tail=None):
    period = 1 / FREF
    count = len(offsets_ps) + extra
    tail = 0.6 * period if tail is None else tail
    rises = 1e-9 + period * np.arange(count)
    time = grid(rises[-1] + tail, step=5e-12)
    shifts = np.concatenate([np.zeros(extra), np.asarray(offsets_ps) * 1e-12])
    reference = pulses(time, rises, 0.5 * period)
    feedback = pulses(time, rises + shifts, 0.25 * period)
    return time, reference, feedback


@pytest.mark.parametrize("offset", [30.0, -30.0])
def test_lock_error_constant_offset(offset):
    time, reference, feedback = reference_pair([offset] * 10)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL) == pytest.approx(30, abs=1e-6)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL, signed=True) == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("offsets, magnitude, signed", [
    ([5, 5, 40, 5, -25, 0, 5, 5, 5, 5], 40, 40),
    ([5, 5, 5, 5, 0, -25, 5, 40, 5, 5], 40, 40),
    ([5, -40, 5, 25, 5, 0, 5, 5, 5, 5], 40, -40),
    ([5, 5, 5, 5, 0, 5, 25, 5, -40, 5], 40, -40),
])
def test_lock_error_picks_worst_edge(offsets, magnitude, signed):
    time, reference, feedback = reference_pair(offsets)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL) == pytest.approx(magnitude, abs=1e-6)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL, signed=True) == pytest.approx(signed, abs=1e-6)


def test_lock_error_over_last_cycles_only():
    time, reference, feedback = reference_pair([2000.0] * 4 + [10.0] * 10, extra=0)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL) == pytest.approx(10, abs=1e-6)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL, cycles=12) == pytest.approx(2000, abs=1e-6)


def test_lock_error_skips_edge_at_record_end():
    time, reference, feedback = reference_pair([2000.0] * 11, tail=1e-9)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL) == pytest.approx(2000, abs=1e-6)


def test_lock_error_uses_rising_edges():
    time, reference, feedback = reference_pair([20.0] * 10)
    assert measure.lock_error_ps(time, reference, feedback, LEVEL) == pytest.approx(20, abs=1e-6)
    assert measure.lock_error_ps(time, HIGH - reference, HIGH - feedback, LEVEL) > 1000


def test_lock_error_rejects_bad_input():
    time, reference, feedback = reference_pair([10.0] * 10)
    with pytest.raises(ValueError):
        measure.lock_error_ps(time, reference, np.zeros(time.size), LEVEL)
    with pytest.raises(ValueError):
        measure.lock_error_ps(time, reference, feedback[:-2], LEVEL)
    with pytest.raises(ValueError):
        measure.lock_error_ps(time, None, feedback, LEVEL)
    with pytest.raises(ValueError):
        measure.lock_error_ps(time, reference, feedback, LEVEL, cycles=14)
    with pytest.raises(ValueError):
        measure.lock_error_ps(time, reference, feedback, "0.9")


# cycle_counts

def counted(counts, lead=(20, 20, 20)):
    period = 1 / FREF
    counts = list(lead) + list(counts)
    starts = 1e-9 + period * np.arange(len(counts) + 1)
    time = grid(starts[-1] + 0.3e-9)
    rises = np.concatenate([start + 7e-12 + period * np.arange(n) / n for start, n in zip(starts, counts)])
    return time, pulses(time, rises, 80e-12), pulses(time, starts, 0.5 * period)


def test_cycle_counts_steady():
    time, vco, reference = counted([32] * 10)
    assert measure.cycle_counts(time, vco, reference, LEVEL) == [32] * 10


@pytest.mark.parametrize("counts", [
    [32, 31, 33, 32, 32, 16, 32, 64, 32, 30],
    [30, 32, 64, 32, 16, 32, 32, 33, 31, 32],
])
def test_cycle_counts_each_period(counts):
    time, vco, reference = counted(counts)
    assert measure.cycle_counts(time, vco, reference, LEVEL) == counts
    assert measure.cycle_counts(time, vco, reference, LEVEL, cycles=4) == counts[-4:]
    assert measure.cycle_counts(time, vco, HIGH - reference, LEVEL) != counts


def test_cycle_counts_needs_periods():
    time, vco, reference = counted([32] * 10, lead=())
    with pytest.raises(ValueError):
        measure.cycle_counts(time, vco, reference, LEVEL, cycles=11)
    with pytest.raises(ValueError):
        measure.cycle_counts(time, np.zeros(time.size), reference, LEVEL)
    with pytest.raises(ValueError):
        measure.cycle_counts(time, vco, reference[1:], LEVEL)


# spur_dbc

def expected_dbc(amplitude, kvco):
    return 20 * math.log10(kvco * amplitude / (2 * FREF))


def ripple(parts, periods=20, offset=0.9):
    time = grid(periods / FREF + 0.37e-9, step=20e-12)
    values = np.full(time.size, offset)
    for amplitude, harmonic, phase in parts:
        values += amplitude * np.sin(2 * np.pi * harmonic * FREF * time + phase)
    return time, values


@pytest.mark.parametrize("phase", [0.0, 1.1, -2.5])
def test_spur_of_known_ripple(phase):
    time, vctrl = ripple([(4e-3, 1, phase)])
    result = measure.spur_dbc(time, vctrl, FREF, 210e6)
    assert result == pytest.approx(expected_dbc(4e-3, 210e6), abs=0.01)
    assert result == pytest.approx(-49.47, abs=0.01)


def test_spur_scales_with_gain_and_amplitude():
    time, vctrl = ripple([(2e-3, 1, 0.3)])
    assert measure.spur_dbc(time, vctrl, FREF, 150e6) == pytest.approx(expected_dbc(2e-3, 150e6), abs=0.01)
    assert measure.spur_dbc(time, vctrl, FREF, 300e6) == pytest.approx(expected_dbc(2e-3, 150e6) + 6.02, abs=0.01)


def test_spur_ignores_other_harmonics_and_offset():
    time, vctrl = ripple([(4e-3, 1, 0.2), (6e-3, 2, 1.0), (3e-3, 3, 0.5)], offset=0.4)
    assert measure.spur_dbc(time, vctrl, FREF, 210e6) == pytest.approx(expected_dbc(4e-3, 210e6), abs=0.01)


def test_spur_of_second_harmonic_is_far_lower():
    time, vctrl = ripple([(4e-3, 2, 0.7)])
    assert measure.spur_dbc(time, vctrl, FREF, 210e6) < expected_dbc(4e-3, 210e6) - 60


def pump_pulses(cycles, step, first, width, height):
    period = 1 / FREF
    time = grid(cycles * period, step=step)
    corners, values = [], []
    for start in first + period * np.arange(-1, cycles + 1):
        corners += [start - EDGE / 2, start + EDGE / 2, start + width - EDGE / 2, start + width + EDGE / 2]
        values += [0.0, height, height, 0.0]
    fundamental = 2 * height / np.pi * np.sin(np.pi * width / period) * np.sinc(EDGE / period)
    return time, np.interp(time, corners, values), fundamental


def test_spur_of_pump_pulses():
    time, pulses, fundamental = pump_pulses(16, 10e-12, 2e-9, 0.4e-9, 10e-3)
    vctrl = 0.7 + pulses
    result = measure.spur_dbc(time, vctrl, FREF, 180e6, periods=15)
    assert result == pytest.approx(expected_dbc(fundamental, 180e6), abs=0.01)


def test_spur_over_last_periods():
    time, vctrl = ripple([(4e-3, 1, 0.0)])
    vctrl = np.where(time < 8 / FREF, vctrl + 0.02 * np.sin(2 * np.pi * FREF * time), vctrl)
    assert measure.spur_dbc(time, vctrl, FREF, 210e6, periods=10) == pytest.approx(expected_dbc(4e-3, 210e6), abs=0.01)
    assert measure.spur_dbc(time, vctrl, FREF, 210e6) > expected_dbc(4e-3, 210e6) + 3


@pytest.mark.parametrize("amplitude, phase", [(4e-3, 0.0), (4e-3, 1.6), (2e-3, -1.2), (8e-3, 2.9)])
@pytest.mark.parametrize("drift", [0.04, -0.04])
def test_spur_ignores_linear_drift(amplitude, phase, drift):
    # 40 mV over the record would move an undetrended reading by about 1.4 dB at 4 mV
    time, vctrl = ripple([(amplitude, 1, phase), (3e-3, 2, 0.4)])
    vctrl = vctrl + drift * time / time[-1]
    assert measure.spur_dbc(time, vctrl, FREF, 210e6) == pytest.approx(expected_dbc(amplitude, 210e6), abs=0.01)
    assert measure.spur_dbc(time, vctrl, FREF, 210e6, periods=2) == pytest.approx(expected_dbc(amplitude, 210e6),
                                                                                   abs=0.01)


def test_spur_with_drift_catches_doubled_ripple():
    time, single = ripple([(2e-3, 1, 0.9)])
    _, double = ripple([(4e-3, 1, 0.9)])
    drift = 0.03 * time / time[-1]
    low = measure.spur_dbc(time, single + drift, FREF, 210e6, periods=4)
    high = measure.spur_dbc(time, double + drift, FREF, 210e6, periods=4)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_spur_with_drift_of_pump_pulses():
    # narrow pulses are rich in harmonics, which a least-squares line would partly read as drift
    time, pulses, fundamental = pump_pulses(6, 5e-12, 1e-9, 0.3e-9, 8e-3)
    vctrl = 0.9 + pulses - 0.02 * time / time[-1]
    assert measure.spur_dbc(time, vctrl, FREF, 180e6, periods=2) == pytest.approx(expected_dbc(fundamental, 180e6),
                                                                                   abs=0.01)


def test_spur_drift_line_ignores_tank_ripple():
    # a 15 mV peak to peak tank ripple at 2f0 would tilt a line drawn through the end samples
    time = grid(4 / FREF + 0.1e-9, step=2e-12)
    vctrl = 0.9 + 2e-3 * np.sin(2 * np.pi * FREF * time + 0.5) + 7.5e-3 * np.sin(2 * np.pi * 7.97e9 * time)
    vctrl = vctrl + 0.01 * time / time[-1]
    assert measure.spur_dbc(time, vctrl, FREF, 210e6, periods=4) == pytest.approx(expected_dbc(2e-3, 210e6), abs=0.1)


def test_spur_rejects_bad_input():
    time, vctrl = ripple([(4e-3, 1, 0.0)])
    for fref, kvco in [(0, 210e6), (FREF, -210e6), (FREF, np.nan), (None, 210e6)]:
        with pytest.raises(ValueError):
            measure.spur_dbc(time, vctrl, fref, kvco)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, FREF, 210e6, periods=21)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, np.full(time.size, 0.9), FREF, 210e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[time < 5e-9], vctrl[time < 5e-9], FREF, 210e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[::60], vctrl[::60], FREF, 210e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl[:-1], FREF, 210e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, FREF, 210e6, periods=1)
    garbled = vctrl.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(time, garbled, FREF, 210e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, [str(value) for value in vctrl], FREF, 210e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[::-1], vctrl, FREF, 210e6)


# average_power_mw

def test_power_from_source_current():
    time = np.linspace(0, 1e-6, 101)
    current = np.full(time.size, -10e-3)
    assert measure.average_power_mw(time, current, 1.8, 0, 1e-6) == pytest.approx(18.0)
    assert measure.average_power_mw(time, -current, 1.8, 0, 1e-6, sign=1) == pytest.approx(18.0)


def test_power_wrong_sign_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, np.full(time.size, 10e-3), 1.8, 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, np.full(time.size, -10e-3), 1.8, 0, 1e-6, sign=1)


def test_power_over_window_between_samples():
    time = np.linspace(0, 1e-6, 11)
    current = -20e-3 * time / 1e-6
    assert measure.average_power_mw(time, current, 1.8, 0.5e-6, 1e-6) == pytest.approx(27.0)
    assert measure.average_power_mw(time, current, 1.8, 0.25e-6, 0.35e-6) == pytest.approx(10.8)


def test_power_weights_by_time():
    time = np.concatenate([np.linspace(0, 0.9e-6, 10), np.linspace(0.901e-6, 1e-6, 100)])
    current = -20e-3 * time / 1e-6
    assert measure.average_power_mw(time, current, 1.8, 0, 1e-6) == pytest.approx(18.0)


def test_power_of_ripple_current():
    time = grid(1e-6, step=0.1e-9)
    current = -(10e-3 + 5e-3 * np.sin(2 * np.pi * FREF * time))
    assert measure.average_power_mw(time, current, 1.71, 0, 100 / FREF) == pytest.approx(17.1, rel=1e-4)


def test_power_rejects_bad_input():
    time = np.linspace(0, 1e-6, 101)
    current = np.full(time.size, -10e-3)
    for vdd, start, stop, sign in [(1.8, 0.5e-6, 0.5e-6, -1), (1.8, 0.6e-6, 0.5e-6, -1),
                                   (1.8, -1e-9, 0.5e-6, -1), (1.8, 0, 2e-6, -1), (0, 0, 1e-6, -1),
                                   (1.8, 0, 1e-6, 2), (1.8, 0, 1e-6, True), (np.nan, 0, 1e-6, -1)]:
        with pytest.raises(ValueError):
            measure.average_power_mw(time, current, vdd, start, stop, sign=sign)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, current[:-1], 1.8, 0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, None, 1.8, 0, 1e-6)


# worst

@pytest.mark.parametrize("values, sense, expected", [
    ([1.0, 3.0, 2.0], "max", 3.0),
    ([2.0, 3.0, 1.0], "max", 3.0),
    ([-5.0, 3.0], "max", 3.0),
    ([3.0, -5.0], "max", 3.0),
    ([1.0, 3.0, 2.0], "min", 1.0),
    ([2.0, 3.0, 1.0], "min", 1.0),
    ([-5.0, 3.0], "min", -5.0),
    ([3.0, -5.0], "min", -5.0),
    ([-5.0, 3.0], "absmax", 5.0),
    ([3.0, -5.0], "absmax", 5.0),
    ([5.0, -3.0], "absmax", 5.0),
    ([-3.0, 5.0], "absmax", 5.0),
    (np.array([0.4, 1.2, 0.9]), "max", 1.2),
])
def test_worst_both_orders(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ([], "max"), (None, "max"), ([1.0, np.nan], "max"), ([1.0, np.inf], "min"),
    (["1", "2"], "max"), ([1.0, None], "max"), ([1.0, 2.0], "mean"),
])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(ValueError):
        measure.worst(values, sense)
