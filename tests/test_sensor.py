import numpy as np
import pytest

import sensor

PERIOD = 500e-12


def clocks(rise=(0, 0, 0, 0), fall=(0, 0, 0, 0), cycles=12, step=1e-12, edge=30e-12):
    """I, Q, Ib and Qb a quarter period apart, each rising edge moved by rise and each falling edge by fall."""
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    waves = []
    for index in range(4):
        start = 100e-12 + index * PERIOD / 4
        points = [(0.0, 0.0)]
        for cycle in range(-1, cycles + 1):
            up = start + rise[index] + cycle * PERIOD
            down = start + PERIOD / 2 + fall[index] + cycle * PERIOD
            points += [(up - edge / 2, 0.0), (up + edge / 2, 1.8), (down - edge / 2, 1.8), (down + edge / 2, 0.0)]
        points = sorted(point for point in points if point[0] >= 0)
        waves.append(np.interp(time, [p[0] for p in points], [p[1] for p in points]))
    return time, waves


def error(mode, rise=(0, 0, 0, 0), fall=(0, 0, 0, 0)):
    time, waves = clocks(rise, fall)
    return sensor.interval_error(time, waves, 0.9, mode, 1e-9, 5.5e-9)


def test_late_q_and_qb_lengthen_the_quadrature_interval():
    assert error("quadrature", rise=(0, 3e-12, 0, 3e-12)) == pytest.approx(3e-12, abs=0.05e-12)


def test_early_q_and_qb_shorten_it():
    assert error("quadrature", rise=(0, -2e-12, 0, -2e-12)) == pytest.approx(-2e-12, abs=0.05e-12)


def test_one_late_clock_counts_half_in_quadrature():
    assert error("quadrature", rise=(0, 4e-12, 0, 0)) == pytest.approx(2e-12, abs=0.05e-12)


def test_late_ib_reads_in_the_i_pair_only():
    assert error("i_pair", rise=(0, 0, 2.5e-12, 0)) == pytest.approx(2.5e-12, abs=0.05e-12)
    assert error("q_pair", rise=(0, 0, 2.5e-12, 0)) == pytest.approx(0, abs=0.05e-12)


def test_late_qb_reads_in_the_q_pair_only():
    assert error("q_pair", rise=(0, 0, 0, 1.5e-12)) == pytest.approx(1.5e-12, abs=0.05e-12)
    assert error("i_pair", rise=(0, 0, 0, 1.5e-12)) == pytest.approx(0, abs=0.05e-12)


def test_falling_edges_do_not_count():
    assert error("quadrature", fall=(0, 8e-12, 3e-12, 8e-12)) == pytest.approx(0, abs=0.05e-12)
    assert error("i_pair", fall=(6e-12, 0, -6e-12, 0)) == pytest.approx(0, abs=0.05e-12)


def test_clocks_out_of_order_fail():
    time, (i, q, ib, qb) = clocks()
    with pytest.raises(ValueError):
        sensor.interval_error(time, [i, ib, q, qb], 0.9, "quadrature", 1e-9, 5.5e-9)


def test_a_flat_clock_fails():
    time, (i, q, ib, qb) = clocks()
    with pytest.raises(ValueError):
        sensor.interval_error(time, [i, np.zeros_like(q), ib, qb], 0.9, "quadrature", 1e-9, 5.5e-9)


def test_unknown_mode_fails():
    time, waves = clocks()
    with pytest.raises(ValueError):
        sensor.interval_error(time, waves, 0.9, "pair", 1e-9, 5.5e-9)


def test_drive_difference_is_the_time_mean():
    time = np.linspace(0, 10e-9, 10001)
    rp = np.where(time < 4e-9, 1.0, 0.5)
    rn = np.full_like(time, 0.6)
    assert sensor.drive_difference(time, rp, rn, 0, 10e-9) == pytest.approx(0.4 * 0.4 - 0.6 * 0.1, abs=1e-3)
    assert sensor.drive_difference(time, rn, rp, 0, 10e-9) == pytest.approx(-(0.4 * 0.4 - 0.6 * 0.1), abs=1e-3)


def test_drive_difference_needs_samples():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        sensor.drive_difference(time, time, time, 20e-9, 30e-9)


def test_settled_difference_is_the_pull_on_the_averages():
    time = np.linspace(0, 10e-9, 1001)
    # sp side: a drive sum of 0.9 V on an average at 0.3 V, held by the blank over the second half
    table = {sensor.SERIES[0]: np.where(time < 5e-9, 0.3 + 0.6 / sensor.SCALE, 0.3),
             sensor.SERIES[1]: np.full_like(time, 0.3),
             sensor.AVERAGES[0]: np.full_like(time, 0.3), sensor.AVERAGES[1]: np.full_like(time, 0.3),
             sensor.BLANKS[0]: np.where(time < 5e-9, 0.0, 1.8), sensor.BLANKS[1]: np.zeros_like(time)}
    assert sensor.settled_difference(time, table, 0, 10e-9) == pytest.approx(0.3, abs=2e-3)
    table[sensor.SERIES[0]], table[sensor.SERIES[1]] = table[sensor.SERIES[1]], table[sensor.SERIES[0]]
    assert sensor.settled_difference(time, table, 0, 10e-9) == pytest.approx(-0.3, abs=2e-3)


def test_settled_difference_counts_the_averages_own_difference():
    time = np.linspace(0, 10e-9, 1001)
    # equal drive sums of 0.8 V, with avp 20 mV below avn, pull avp harder through the series resistor
    table = {sensor.SERIES[0]: np.full_like(time, 0.5 + 0.3 / sensor.SCALE),
             sensor.SERIES[1]: np.full_like(time, 0.52 + 0.28 / sensor.SCALE),
             sensor.AVERAGES[0]: np.full_like(time, 0.5), sensor.AVERAGES[1]: np.full_like(time, 0.52),
             sensor.BLANKS[0]: np.full_like(time, 1.8), sensor.BLANKS[1]: np.full_like(time, 1.8)}
    assert sensor.settled_difference(time, table, 0, 10e-9) == pytest.approx(0.0, abs=1e-6)


def test_settled_difference_without_the_blank_fails():
    time = np.linspace(0, 10e-9, 101)
    table = {name: np.full_like(time, 0.5) for name in (*sensor.SERIES, *sensor.AVERAGES)}
    with pytest.raises(KeyError):
        sensor.settled_difference(time, table, 0, 10e-9)


def test_chop_window_spans_two_rotations():
    assert sensor.chop_window([1e-9, 17e-9, 33e-9, 49e-9], 2e-9) == (17e-9, 49e-9)
    with pytest.raises(ValueError):
        sensor.chop_window([1e-9, 17e-9], 0)


def test_null_interpolates_to_zero_difference():
    zero, gain = sensor.null([(0.0, -1e-3), (2e-12, 9e-3)])
    assert gain == pytest.approx(5e9)
    assert zero == pytest.approx(0.2e-12)
    zero, gain = sensor.null([(2e-12, 9e-3), (0.0, -1e-3)])
    assert zero == pytest.approx(0.2e-12)


def test_null_without_slope_fails():
    with pytest.raises(ValueError):
        sensor.null([(0.0, 1e-3), (2e-12, 1e-3)])


def decisions(threshold, cycles=20):
    time = np.linspace(0, cycles * 16e-9, cycles * 1600 + 1)
    difference = -3e-3 + 6e-3 * time / time[-1]
    clock = np.where((time % 16e-9) >= 8e-9, 1.8, 0.0)
    edges = np.floor((time - 8e-9) / 16e-9) * 16e-9 + 8e-9
    held = np.interp(edges, time, difference)
    out = np.where((time >= 8e-9) & (held > threshold), 1.8, 0.0)
    return time, difference, clock, out


def test_decision_flip_finds_the_offset():
    time, difference, clock, out = decisions(1e-3)
    assert sensor.decision_flip(time, difference, clock, out, 0.9) == pytest.approx(1e-3, abs=0.2e-3)
    time, difference, clock, out = decisions(-1.5e-3)
    assert sensor.decision_flip(time, difference, clock, out, 0.9) == pytest.approx(-1.5e-3, abs=0.2e-3)


def test_decision_flip_outside_the_ramp_fails():
    time, difference, clock, out = decisions(5e-3)
    with pytest.raises(ValueError):
        sensor.decision_flip(time, difference, clock, out, 0.9)


def test_decisions_that_change_twice_fail():
    time, difference, clock, out = decisions(0.0)
    out = np.where((time > 100e-9) & (time < 120e-9), 0.0, out)
    out = np.where(time > 200e-9, 0.0, out)
    with pytest.raises(ValueError):
        sensor.decision_flip(time, difference, clock, out, 0.9)


NETLIST = """.subckt comp vdd vss inp inn clk out e2
XM55 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
.subckt chopclk vdd vss clk62 ckr e1 e2 q1
XM40 e2 net9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
.ends
"""


def test_slowed_netlist_loads_the_blank_end_in_chopclk():
    lines = sensor.slowed_netlist(NETLIST).splitlines()
    index = lines.index(f"cslow {sensor.SLOW_NET} vss {sensor.SLOW_LOAD}")
    assert lines[index - 1].startswith(".subckt chopclk")
    assert sum(line.startswith("cslow") for line in lines) == 1


def test_slowed_netlist_without_the_net_fails():
    with pytest.raises(ValueError):
        sensor.slowed_netlist(NETLIST.replace("ckr e1 e2 q1", "ckr e1 q1"))
    with pytest.raises(ValueError):
        sensor.slowed_netlist(NETLIST.replace(".subckt chopclk", ".subckt other"))


def square(time, period, delay, width=None):
    width = period / 2 if width is None else width
    return np.where(((time - delay) % period) < width, 1.8, 0.0)


def test_edge_shift_reads_a_known_delay():
    time = np.arange(0, 10e-9, 0.5e-12)
    plain = {"time": time, "v(e2)": square(time, 2e-9, 0.3e-9)}
    slowed = {"time": time, "v(e2)": square(time, 2e-9, 0.3035e-9)}
    assert sensor.edge_shift(plain, slowed, "v(e2)", 0.9) == pytest.approx(3.5e-12, abs=0.3e-12)
    assert sensor.edge_shift(slowed, plain, "v(e2)", 0.9) == pytest.approx(-3.5e-12, abs=0.3e-12)


def test_edge_shift_with_a_missing_edge_fails():
    time = np.arange(0, 10e-9, 0.5e-12)
    plain = {"time": time, "v(e2)": square(time, 2e-9, 0.3e-9)}
    slowed = {"time": time, "v(e2)": np.where(time < 5e-9, plain["v(e2)"], 0.0)}
    with pytest.raises(ValueError):
        sensor.edge_shift(plain, slowed, "v(e2)", 0.9)


def test_flop_margins_read_known_setup_and_hold():
    time = np.arange(0, 20e-9, 0.5e-12)
    clock = square(time, 500e-12, 100e-12)
    # one input changes 130 ps after a clock edge, the other 180 ps after one
    first = square(time, 4e-9, 100e-12 + 130e-12, 2e-9)
    second = square(time, 4e-9, 600e-12 + 180e-12, 2e-9)
    setup, hold = sensor.flop_margins(time, clock, {"a": first, "b": second}, 0.9)
    assert hold == pytest.approx(130e-12, abs=1e-12)
    assert setup == pytest.approx(500e-12 - 180e-12, abs=1e-12)
    setup, hold = sensor.flop_margins(time, clock, {"b": second, "a": first}, 0.9)
    assert hold == pytest.approx(130e-12, abs=1e-12)
    assert setup == pytest.approx(320e-12, abs=1e-12)


def test_flop_margins_without_input_changes_fail():
    time = np.arange(0, 20e-9, 0.5e-12)
    clock = square(time, 500e-12, 100e-12)
    with pytest.raises(ValueError):
        sensor.flop_margins(time, clock, {"a": np.zeros_like(time)}, 0.9)
    with pytest.raises(ValueError):
        sensor.flop_margins(time, np.zeros_like(time), {"a": clock}, 0.9)


def test_settle_time_reads_a_known_decay():
    time = np.linspace(0, 60e-9, 601)
    assert sensor.settle_time(time, 0.1 * np.exp(-time / 40e-9), 2e-9, 60e-9) == pytest.approx(40e-9, rel=1e-3)
    assert sensor.settle_time(time, 0.1 * np.exp(-time / 20e-9), 2e-9, 60e-9) == pytest.approx(20e-9, rel=1e-3)


def test_settle_time_without_a_decay_fails():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(ValueError):
        sensor.settle_time(time, np.full_like(time, 0.1), 2e-9, 60e-9)
    with pytest.raises(ValueError):
        sensor.settle_time(time, -0.1 * np.exp(-time / 40e-9), 2e-9, 60e-9)
