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
