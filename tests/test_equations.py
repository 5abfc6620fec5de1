import math

import numpy as np
import pytest

from model import equations

PARAMS = {"vco_ftop_hz": 4.35e9, "vco_kband": 0.0128, "vco_kv1": 0.11, "vco_kv2": -0.003, "vco_vmid": 0.9,
          "vco_tc": -7e-5, "icp_a": 197e-6, "icp_tc": 2e-3, "r_ohm": 9.2e3, "c1_f": 28.8e-12, "c2_f": 1.7e-12,
          "feedback_delay_s": 0.0, "temp": 27.0, "grid_v": [0.4, 0.65, 0.9, 1.15, 1.4],
          "icp_up_grid_a": [199e-6] * 5, "icp_down_grid_a": [195e-6] * 5, "c2_grid_f": [1.7e-12] * 5}


def test_lock_voltage_puts_the_band_on_target():
    for band in (14, 17, 20):
        vctrl = equations.lock_voltage(PARAMS, band, 27.0)
        assert vctrl is not None
        assert equations.oscillator_frequency(PARAMS, band, vctrl, 27.0) == pytest.approx(4.0e9, rel=1e-9)


def test_lock_voltage_outside_the_range_is_none():
    assert equations.lock_voltage(PARAMS, 31, 27.0) is None
    assert equations.lock_voltage(PARAMS, 0, 27.0) is None


def test_oscillator_gain_matches_a_numerical_slope():
    step = 1e-4
    slope = (equations.oscillator_frequency(PARAMS, 17, 0.8 + step, 27.0)
             - equations.oscillator_frequency(PARAMS, 17, 0.8 - step, 27.0)) / (2 * step)
    assert equations.oscillator_gain_hz_per_v(PARAMS, 17, 0.8, 27.0) == pytest.approx(slope, rel=1e-4)


def test_filter_impedance_limits():
    low = 2j * math.pi * 1e2
    high = 2j * math.pi * 1e11
    total = PARAMS["c1_f"] + PARAMS["c2_f"]
    assert equations.filter_impedance(low, 9.2e3, 28.8e-12, 1.7e-12) * low * total == pytest.approx(1, rel=1e-3)
    assert equations.filter_impedance(high, 9.2e3, 28.8e-12, 1.7e-12) * high * 1.7e-12 == pytest.approx(1, rel=1e-3)


def test_margin_and_unity_gain_of_the_textbook_loop():
    kvco = 185e6
    unity, bandwidth, margin = equations.loop_response(PARAMS, kvco, 27.0)

    # open-loop magnitude and phase written out by hand
    omega = 2 * math.pi * unity
    icp = PARAMS["icp_a"]
    resistance, c1, c2 = PARAMS["r_ohm"], PARAMS["c1_f"], PARAMS["c2_f"]
    zero, pole = resistance * c1, resistance * c1 * c2 / (c1 + c2)
    magnitude = (icp * kvco / (omega ** 2 * (c1 + c2) * 32)
                 * math.hypot(1, omega * zero) / math.hypot(1, omega * pole))
    assert magnitude == pytest.approx(1, rel=1e-4)
    expected = math.degrees(math.atan(omega * zero) - math.atan(omega * pole) - omega * 0.5 / 125e6)
    assert margin == pytest.approx(expected, abs=0.01)

    closed = abs(equations.closed_loop(bandwidth, PARAMS, kvco, 27.0)) / 32
    assert closed == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert 1.5e6 < bandwidth < 6e6


def test_twice_the_pump_current_raises_the_crossover():
    kvco = 185e6
    unity, _, _ = equations.loop_response(PARAMS, kvco, 27.0)
    doubled, _, _ = equations.loop_response({**PARAMS, "icp_a": 2 * PARAMS["icp_a"]}, kvco, 27.0)
    assert doubled > 1.5 * unity


def test_pump_current_follows_temperature():
    assert equations.pump_current(PARAMS, 125.0) == pytest.approx(197e-6 * (1 + 2e-3 * 98))


def test_feedback_delay_costs_margin():
    _, _, margin = equations.loop_response(PARAMS, 185e6, 27.0)
    _, _, delayed = equations.loop_response({**PARAMS, "feedback_delay_s": 1e-9}, 185e6, 27.0)
    unity, _, _ = equations.loop_response(PARAMS, 185e6, 27.0)
    assert margin - delayed == pytest.approx(math.degrees(2 * math.pi * unity * 1e-9), rel=0.05)


def test_summary_picks_the_worst_in_either_order():
    rows = [{"bandwidth": 2.1e6, "margin": 61.0}, {"bandwidth": 3.4e6, "margin": 55.0}]
    for ordered in (rows, rows[::-1]):
        result = equations.summary(ordered)
        assert result == {"bw_min_mhz": pytest.approx(2.1), "bw_max_mhz": pytest.approx(3.4),
                          "pm_min_deg": pytest.approx(55.0)}


def test_summary_fails_on_missing_or_garbled_rows():
    with pytest.raises(ValueError):
        equations.summary([])
    with pytest.raises(ValueError):
        equations.summary([{"bandwidth": float("nan"), "margin": 60.0}])
    with pytest.raises(KeyError):
        equations.summary([{"margin": 60.0}])


def test_no_band_in_range_fails():
    with pytest.raises(ValueError):
        equations.bands_at_lock({**PARAMS, "vco_ftop_hz": 8e9}, 27.0)


def test_non_positive_gain_fails():
    with pytest.raises(ValueError):
        equations.loop_response(PARAMS, 0.0, 27.0)
    with pytest.raises(ValueError):
        equations.oscillator_frequency({**PARAMS, "vco_kband": -1.0}, 0, 0.9, 27.0)


def test_every_lockable_band_reported():
    rows = equations.bands_at_lock(PARAMS, 27.0)
    bands = [row["band"] for row in rows]
    assert bands == sorted(bands) and len(bands) >= 4
    assert all(0.4 <= row["vctrl"] <= 1.4 for row in rows)
    assert np.all(np.diff([row["vctrl"] for row in rows]) < 0)


def test_loop_values_interpolate_the_grid():
    params = {**PARAMS, "temp": 125.0, "icp_up_grid_a": [150e-6, 180e-6, 200e-6, 210e-6, 214e-6],
              "icp_down_grid_a": [230e-6, 215e-6, 200e-6, 180e-6, 140e-6],
              "c2_grid_f": [1.9e-12, 1.8e-12, 1.7e-12, 1.65e-12, 1.6e-12]}
    values = equations.loop_values(params, 0.9, 125.0)
    assert values["icp"] == pytest.approx(200e-6)
    assert values["c2"] == pytest.approx(1.7e-12)
    between = equations.loop_values(params, 0.525, 125.0)
    assert between["icp"] == pytest.approx((165e-6 + 222.5e-6) / 2)
    assert between["c2"] == pytest.approx(1.85e-12)
    assert equations.pump_currents(params, 1.4, 125.0) == pytest.approx((214e-6, 140e-6))

    # the grid is at the corner's 125 C, and icp_tc carries it to 27 C
    cold = equations.loop_values(params, 0.9, 27.0)
    assert cold["icp"] == pytest.approx(200e-6 / (1 + 2e-3 * 98))
    assert equations.loop_values(params, 0.2, 125.0)["c2"] == pytest.approx(1.9e-12)


def test_each_band_takes_its_own_pump_current_and_node():
    params = {**PARAMS, "icp_up_grid_a": [100e-6, 150e-6, 200e-6, 250e-6, 300e-6],
              "icp_down_grid_a": [100e-6, 150e-6, 200e-6, 250e-6, 300e-6]}
    rows = equations.bands_at_lock(params, 27.0)
    flat = equations.bands_at_lock({**params, "icp_up_grid_a": [200e-6] * 5, "icp_down_grid_a": [200e-6] * 5}, 27.0)
    for row, same in zip(rows, flat):
        assert row["icp"] == pytest.approx(np.interp(row["vctrl"], params["grid_v"], params["icp_up_grid_a"]))
        if row["vctrl"] > 0.95:
            assert row["unity"] > same["unity"]
        elif row["vctrl"] < 0.85:
            assert row["unity"] < same["unity"]


def test_loop_values_fail_without_the_grid():
    short = {key: value for key, value in PARAMS.items() if key != "c2_grid_f"}
    with pytest.raises(KeyError):
        equations.loop_values(short, 0.9, 27.0)
    with pytest.raises(ValueError):
        equations.loop_values({**PARAMS, "grid_v": [0.4, 0.9]}, 0.9, 27.0)
