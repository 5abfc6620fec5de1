import numpy as np
import pytest

import measure

HIGH = 1.8
LEVEL = 0.9
PERIOD = 8e-9
EDGE = 40e-12


def clock(time, rises, width=PERIOD / 2):
    corners, values = [], []
    for rise in rises:
        corners += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        values += [0.0, HIGH, HIGH, 0.0]
    return np.interp(time, corners, values, left=0.0, right=0.0)


def pair(offsets, start=5e-9):
    time = np.arange(0, start + len(offsets) * PERIOD, 1e-12)
    reference = start + PERIOD * np.arange(len(offsets))
    feedback = reference + np.asarray(offsets)
    return time, clock(time, reference), clock(time, feedback), reference


def test_edge_errors_signs_and_values():
    offsets = [-200e-12, -120e-12, 35e-12, 10e-12]
    time, reference, feedback, edges = pair(offsets)
    times, errors = measure.edge_errors(time, reference, feedback, LEVEL)
    assert np.allclose(times, edges, atol=1e-13)
    assert np.allclose(errors, offsets, atol=1e-13)


def test_edge_errors_swapped_clocks_flip_sign():
    time, reference, feedback, _ = pair([150e-12, 150e-12, 150e-12])
    _, errors = measure.edge_errors(time, feedback, reference, LEVEL)
    assert np.allclose(errors, -150e-12, atol=1e-13)


def test_edge_errors_after_release():
    time, reference, feedback, edges = pair([300e-12, 200e-12, 100e-12, 50e-12])
    times, errors = measure.edge_errors(time, reference, feedback, LEVEL, after=edges[1] + 1e-9)
    assert times.size == 2
    assert np.allclose(errors, [100e-12, 50e-12], atol=1e-13)


def test_edge_errors_without_feedback_fails():
    time, reference, _, _ = pair([0.0, 0.0])
    with pytest.raises(ValueError):
        measure.edge_errors(time, reference, np.zeros_like(time), LEVEL)
    with pytest.raises(ValueError):
        measure.edge_errors(time[:-5], reference, reference, LEVEL)


def test_step_error_known_answer_both_orders():
    first = [-200e-12, -100e-12, 20e-12]
    second = [-200e-12, -60e-12, 10e-12]
    assert measure.step_error_pct(first, second, 200e-12) == pytest.approx(20.0)
    assert measure.step_error_pct(second, first, 200e-12) == pytest.approx(20.0)
    assert measure.step_error_pct(first, second, -200e-12) == pytest.approx(20.0)


def test_step_error_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.step_error_pct([1e-12, 2e-12], [1e-12], 200e-12)
    with pytest.raises(ValueError):
        measure.step_error_pct([1e-12, float("nan")], [1e-12, 2e-12], 200e-12)
    with pytest.raises(ValueError):
        measure.step_error_pct([1e-12], [1e-12], 0.0)
    with pytest.raises(ValueError):
        measure.step_error_pct(None, [1e-12], 200e-12)


def test_settle_cycles():
    errors = [-200e-12, 120e-12, -60e-12, 40e-12, 55e-12, 20e-12, -5e-12]
    assert measure.settle_cycles(errors, 50e-12) == 5
    assert measure.settle_cycles(errors, 100e-12) == 2
    assert measure.settle_cycles(errors[::-1][1:] + [0.0], 300e-12) == 0


def test_settle_cycles_unsettled_fails():
    with pytest.raises(ValueError):
        measure.settle_cycles([10e-12, 80e-12], 50e-12)
    with pytest.raises(ValueError):
        measure.settle_cycles([], 50e-12)
    with pytest.raises(ValueError):
        measure.settle_cycles([10e-12], 0.0)


def oscillator(time, frequency, start=0.1e-9):
    rises = np.arange(start, time[-1], 1 / frequency)
    return clock(time, rises, width=0.5 / frequency)


def test_cycle_phases_count_whole_and_fractional_cycles():
    time = np.arange(0, 50e-9, 0.5e-12)
    reference = clock(time, 1e-9 + PERIOD * np.arange(6))
    assert np.allclose(measure.cycle_phases(time, oscillator(time, 4.0e9), reference, LEVEL, 4), 32.0, atol=1e-3)
    assert np.allclose(measure.cycle_phases(time, oscillator(time, 3.9e9), reference, LEVEL, 4), 31.2, atol=1e-3)
    edges = measure.cycle_counts(time, oscillator(time, 3.9e9), reference, LEVEL, 4)
    assert set(edges) <= {31, 32}


def test_cycle_phases_short_record_fails():
    time = np.arange(0, 50e-9, 0.5e-12)
    reference = clock(time, 1e-9 + PERIOD * np.arange(6))
    late = clock(time, np.arange(30e-9, 50e-9, 250e-12), width=125e-12)
    with pytest.raises(ValueError):
        measure.cycle_phases(time, late, reference, LEVEL, 4)
    with pytest.raises(ValueError):
        measure.cycle_phases(time, oscillator(time, 4e9), reference, LEVEL, 8)


def divided(ratio, periods=12, delay=60e-12, step=1e-12):
    # a 4 GHz differential tank and an fb clock that rises a fixed delay after every ratio-th tank edge
    time = np.arange(0, (periods * ratio + 8) / 4e9, step)
    tank = 0.4 * np.sin(2 * np.pi * 4e9 * (time - 0.1e-9))
    rises = 0.1e-9 + np.arange(2, periods * ratio, ratio) / 4e9 + delay
    return time, tank, clock(time, rises, width=ratio / 8e9)


@pytest.mark.parametrize("ratio", [32, 30, 34])
def test_divide_counts_read_the_divide_ratio(ratio):
    time, tank, feedback = divided(ratio)
    counts = measure.divide_counts(time, tank, feedback, 0.0, LEVEL, 10)
    assert counts == [ratio] * 10
    assert measure.worst_count(counts, 32) == ratio


def test_divide_counts_see_one_missing_cycle():
    time, tank, _ = divided(32)
    rises = 0.1e-9 + np.cumsum([2] + [32] * 4 + [31] + [32] * 6) / 4e9 + 60e-12
    counts = measure.divide_counts(time, tank, clock(time, rises, width=4e-9), 0.0, LEVEL, 10)
    assert counts == [32] * 4 + [31] + [32] * 5


def test_divide_counts_with_fb_edges_on_tank_edges():
    # both waveforms cross their levels exactly on samples, at the same instants
    step = 250e-12 / 8
    time = np.arange(0, 11 * 8e-9 + 2e-9, step)
    phase = np.arange(time.size) % 8
    tank = np.select([phase == 0, phase < 4, phase == 4], [0.0, 0.4, 0.0], -0.4)
    tank[0] = -0.4
    feedback = np.where((np.arange(time.size) // 128) % 2 == 1, 0.0, HIGH)
    feedback[np.arange(time.size) % 128 == 0] = LEVEL
    feedback[:129] = 0.0
    counts = measure.divide_counts(time, tank, feedback, 0.0, LEVEL, 10)
    assert counts == [32] * 10


def test_worst_count_picks_the_furthest_in_either_order():
    assert measure.worst_count([32, 31, 34, 32], 32) == 34
    assert measure.worst_count([32, 34, 31, 32], 32) == 34
    assert measure.worst_count([32, 33, 29], 32) == 29
    assert measure.worst_count([29, 33, 32], 32) == 29


def test_divide_counts_fail_on_missing_or_garbled_input():
    time, tank, feedback = divided(32)
    with pytest.raises(ValueError):
        measure.divide_counts(time, tank, feedback, 0.0, LEVEL, 12)
    with pytest.raises(ValueError):
        measure.divide_counts(time, tank[:-1], feedback, 0.0, LEVEL, 10)
    with pytest.raises(ValueError):
        measure.divide_counts(time, np.where(time > 5e-9, np.nan, tank), feedback, 0.0, LEVEL, 10)
    with pytest.raises(ValueError):
        measure.divide_counts(time, tank, np.zeros_like(time), 0.0, LEVEL, 10)
    with pytest.raises(ValueError):
        measure.divide_counts(time, np.where(time < 10e-9, 0.0, tank), feedback, 0.0, LEVEL, 10)
    with pytest.raises(ValueError):
        measure.divide_counts(None, tank, feedback, 0.0, LEVEL, 10)
    with pytest.raises(ValueError):
        measure.worst_count([], 32)
    with pytest.raises(ValueError):
        measure.worst_count([32, 31.5], 32)
    with pytest.raises(ValueError):
        measure.worst_count([32, float("nan")], 32)


def probed(capacitance, conductance=50e-6, steady=3e-6, start=10e-9, stop=30e-9, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * 100e6 * (time - start)
    voltage = np.where(time >= start, 1e-3 * np.sin(phase), 0.0)
    slope = np.where(time >= start, 1e-3 * 2 * np.pi * 100e6 * np.cos(phase), 0.0)
    return time, -(capacitance * slope + conductance * voltage + steady)


def test_probe_capacitance_reads_a_known_capacitor():
    time, current = probed(1.7e-12)
    assert measure.probe_capacitance(time, current, 10e-9, 100e6, 1e-3, 2) == pytest.approx(1.7e-12, rel=1e-3)
    time, current = probed(0.4e-12, conductance=0.0, steady=0.0)
    assert measure.probe_capacitance(time, current, 10e-9, 100e6, 1e-3, 2) == pytest.approx(0.4e-12, rel=1e-3)
    # an amplitude twice the true one halves the reading, and the current's sign flips it
    assert measure.probe_capacitance(time, current, 10e-9, 100e6, 2e-3, 2) == pytest.approx(0.2e-12, rel=1e-3)
    assert measure.probe_capacitance(time, -current, 10e-9, 100e6, 1e-3, 2) == pytest.approx(-0.4e-12, rel=1e-3)


def test_probe_capacitance_fails_on_a_short_or_garbled_record():
    time, current = probed(1.7e-12)
    with pytest.raises(ValueError):
        measure.probe_capacitance(time, current, 10e-9, 100e6, 1e-3, 3)
    with pytest.raises(ValueError):
        measure.probe_capacitance(time, current[:-1], 10e-9, 100e6, 1e-3, 2)
    with pytest.raises(ValueError):
        measure.probe_capacitance(time, np.where(time > 15e-9, np.nan, current), 10e-9, 100e6, 1e-3, 2)
    with pytest.raises(ValueError):
        measure.probe_capacitance(time, current, 10e-9, 100e6, 0.0, 2)
    with pytest.raises(ValueError):
        measure.probe_capacitance(time, current, 10e-9, 100e6, 1e-3, 0)
