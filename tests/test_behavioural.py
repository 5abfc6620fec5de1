import pytest

from model import behavioural, fit

PARAMS = {**fit.START, "temp": 125.0, "icp_tc": 2e-3, "icp_a": 200e-6, "icp_mismatch_a": 10e-6,
          "pfd_reset_s": 300e-12, "static_offset_s": 25e-12,
          "icp_up_grid_a": [230e-6, 240e-6, 250e-6, 255e-6, 258e-6],
          "icp_down_grid_a": [262e-6, 252e-6, 246e-6, 236e-6, 216e-6],
          "c2_grid_f": [1.9e-12, 1.8e-12, 1.7e-12, 1.62e-12, 1.58e-12]}


def test_detector_offset_leaves_the_pump_mismatch_its_share():
    scale = 1 + 2e-3 * 98
    up, down = 205e-6 * scale, 195e-6 * scale
    assert behavioural.detector_offset(PARAMS) == pytest.approx(25e-12 - 300e-12 * (down - up) / up)
    matched = dict(PARAMS, icp_mismatch_a=0.0)
    assert behavioural.detector_offset(matched) == pytest.approx(25e-12)
    assert behavioural.detector_offset(dict(PARAMS, icp_mismatch_a=-10e-6)) < 25e-12 < behavioural.detector_offset(PARAMS)
    with pytest.raises(behavioural.ModelError):
        behavioural.detector_offset(dict(PARAMS, icp_mismatch_a=500e-6))


def test_values_at_a_voltage_come_from_the_grid():
    scale = 1 + 2e-3 * 98
    high = behavioural.at_voltage(PARAMS, 1.4)
    assert high["icp_a"] * scale == pytest.approx((258e-6 + 216e-6) / 2)
    assert high["icp_mismatch_a"] * scale == pytest.approx(42e-6)
    assert high["c2_f"] == pytest.approx(1.58e-12)
    middle = behavioural.at_voltage(PARAMS, 0.775)
    assert middle["c2_f"] == pytest.approx(1.75e-12)
    assert middle["icp_mismatch_a"] * scale == pytest.approx((245e-6 - 249e-6))
    assert PARAMS["c2_f"] == fit.START["c2_f"]
