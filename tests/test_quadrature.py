import numpy as np
import pytest

import measure
import quadrature
import spicerun

PERIOD = 500e-12


def clocks(delays, cycles=20, step=1e-12, edge=30e-12):
    """Four 2 GHz square clocks, I at 0, Q at 90, Ib at 180 and Qb at 270 degrees, each moved by its delay."""
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    waves = []
    for phase, delay in zip((0, 90, 180, 270), delays):
        shifted = (time - 100e-12 - phase / 360 * PERIOD - delay + PERIOD / 4) % PERIOD - PERIOD / 4
        rising = np.clip(shifted / edge + 0.5, 0, 1)
        falling = np.clip((shifted - PERIOD / 2) / edge + 0.5, 0, 1)
        waves.append(1.8 * (rising - falling))
    return time, waves


def intervals_of(delays):
    time, (i, q, ib, qb) = clocks(delays)
    return measure.spacing_error_deg(time, i, q, ib, qb, 0.9, 16)[1]


def test_late_ib_reads_positive():
    # 5 ps is 3.6 degrees at 2 GHz
    i_skew, q_skew = quadrature.skews(intervals_of((0, 0, 5e-12, 0)))
    assert i_skew == pytest.approx(3.6, abs=0.05)
    assert q_skew == pytest.approx(0, abs=0.05)


def test_late_qb_moves_only_the_q_pair():
    i_skew, q_skew = quadrature.skews(intervals_of((0, 0, 0, 2.5e-12)))
    assert i_skew == pytest.approx(0, abs=0.05)
    assert q_skew == pytest.approx(1.8, abs=0.05)


def test_late_i_reads_negative():
    i_skew, q_skew = quadrature.skews(intervals_of((5e-12, 0, 0, 0)))
    assert i_skew == pytest.approx(-3.6, abs=0.05)
    assert q_skew == pytest.approx(0, abs=0.05)


def test_known_intervals_in_both_orders():
    assert quadrature.skews([90, 95, 85, 90]) == pytest.approx((5, 0))
    assert quadrature.skews([95, 90, 90, 85]) == pytest.approx((5, 0))
    assert quadrature.skews([90, 85, 95, 90]) == pytest.approx((-5, 0))


@pytest.mark.parametrize("intervals", [[90, 90, 90], [90, 90, 90, np.nan], [90, 90, 90, 100], [180, 180, 0, 0], None])
def test_garbled_intervals_fail(intervals):
    with pytest.raises((ValueError, TypeError)):
        quadrature.skews(intervals)


def test_cell_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spicerun.SimulationError):
        quadrature.cell_library()


def test_cell_library_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spicerun.SimulationError):
        quadrature.cell_library()


# steps: +1 up, -1 down, 0 split; the slope is negative, as every corner has it

def test_direction_follows_sense_and_slope():
    assert quadrature.direction(2, 2, -0.37) == 1
    assert quadrature.direction(0, 2, -0.37) == -1
    assert quadrature.direction(1, 2, -0.37) == 0
    assert quadrature.direction(2, 2, 0.37) == -1


@pytest.mark.parametrize("steps, pair", [
    ({-2: 1, -1: -1}, [-2, -1]),
    ({-1: -1, -2: 1}, [-2, -1]),
    ({3: 1, 4: 0, 5: -1}, [3, 4, 5]),
    ({-15: -1}, [-15]),
    ({15: 1, 14: 1}, [15]),
])
def test_bracket_finds_the_pair(steps, pair):
    assert quadrature.bracket(steps) == (pair, None)


@pytest.mark.parametrize("steps, wanted", [
    ({-2: 1, -1: 1}, 0),
    ({-1: 1, -2: 1}, 0),
    ({4: -1, 5: -1}, 3),
    ({-15: 1, 0: -1, 15: -1}, -14),
    ({2: 1, 4: -1}, 3),
    ({2: 0, 3: -1}, 1),
])
def test_bracket_steps_outward(steps, wanted):
    assert quadrature.bracket(steps) == (None, wanted)


@pytest.mark.parametrize("steps", [{}, {1: 1, 2: -1, 3: 1, 4: -1}])
def test_bracket_rejects_no_or_crossed_steps(steps):
    with pytest.raises(ValueError):
        quadrature.bracket(steps)


def test_next_code_aims_at_the_detector_zero():
    steps = {-15: 1, 0: -1, 15: -1}
    # 190 mV at -15 and -21 mV at 0 read zero at -1.49
    assert quadrature.next_code(steps, {-15: 0.190, 0: -0.021, 15: -0.2}) == -1
    assert quadrature.next_code({-15: 1, 0: -1, 15: -1}, {-15: 0.021, 0: -0.190, 15: -0.4}) == -14
    assert quadrature.next_code({-2: 1, 0: -1}, {-2: 0.007, 0: -0.021}) == -1


def test_crossing_interpolates_in_both_orders():
    assert quadrature.crossing({0: 1.0, 4: -3.0}) == pytest.approx(1.0)
    assert quadrature.crossing({4: -3.0, 0: 1.0}) == pytest.approx(1.0)
    assert quadrature.crossing({-15: 5.4, 0: -0.2, 15: -5.6}) == pytest.approx(-15 + 5.4 / 5.6 * 15)
    assert quadrature.crossing({0: 1.0, 4: 2.0}) is None


def test_predicted_states_lie_on_the_line():
    records = {code: {"states": {0: {"drive": (1.0 + 0.01 * code, 1.0)}, 1: {"drive": (1.1, 1.0 - 0.02 * code)}}}
               for code in (-2, 0, 5)}
    first, second = quadrature.predicted_states(records, 2)
    assert first == pytest.approx((1.02, 1.0))
    assert second == pytest.approx((1.1, 0.96))
    with pytest.raises(ValueError):
        quadrature.predicted_states({0: records[0]}, 1)


def test_code_points_ramp_each_bit():
    sources = quadrature.code_points([(0.0, 0), (10e-9, -5), (20e-9, 6)], 1.8)
    assert sources["vcn2"] == [(0.0, 0.0), (10e-9, 0.0), (10.1e-9, 1.8), (20e-9, 1.8), (20.1e-9, 0.0)]
    assert sources["vcp1"][-1] == (20.1e-9, 1.8)
    assert sources["vcp3"][-1] == (20.1e-9, 0.0)


def test_clock_starts_low_and_alternates():
    points = quadrature.clock_points([2e-9, 2.8e-9], 1.8)
    assert [level for _, level in points] == [0.0, 0.0, 1.8, 1.8, 0.0]


def test_pwl_times_must_increase():
    with pytest.raises(ValueError):
        quadrature.alter_pwl("vclock", [(0.0, 0.0), (1e-9, 1.8), (1e-9, 0.0)])


def test_session_runs_analyses_and_reads_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(quadrature, "VECTORS", ("v(b)",))
    deck = "rc\nv1 a 0 pwl(0 0 1 0)\nr1 a b 1k\nc1 b 0 1p\n.param start=0.2\n.ic v(b)={start}\n.end\n"
    session = quadrature.Session(deck, "rc", tmp_path)
    try:
        session.command("alterparam start=0.5\nreset\nalter v1 pwl = [ 0 1 1e-6 1 ]\nsave v(b)\ntran 10p 1n 0 10p")
        table = session.table("rc")
    finally:
        session.close()
    # 0.5 V rising toward 1 V with a 1 ns time constant
    assert table["v(b)"][0] == pytest.approx(0.5, abs=1e-6)
    assert table["v(b)"][-1] == pytest.approx(1 - 0.5 * np.exp(-1), abs=2e-3)


def test_session_fails_on_a_simulator_error(tmp_path):
    session = quadrature.Session("rc\nr1 a 0 1k\n.end\n", "broken", tmp_path)
    try:
        with pytest.raises(spicerun.SimulationError):
            session.command("tran 10p 1n 0 10p\nprint v(nowhere)")
    finally:
        session.close()
