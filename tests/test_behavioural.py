import numpy as np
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


TRIMMED = {**PARAMS, "trim_error_code0_deg": 1.0, "trim_error_tc": 0.0, "trim_deg_per_code": -0.4,
           "pair_step_ps": 0.25, "pair_skew_i_ps": 1.0, "pair_skew_q_ps": -0.5}


def test_spacing_adds_half_of_both_pair_skews_to_the_trimmable_error():
    # 1 deg trimmable, Ib 1 ps late and Qb 0.5 ps early: the worst interval is 1 + 0.72 * 1.5 / 2 deg away
    assert behavioural.spacing_error_deg(TRIMMED, 27.0, 0, 0, 0) == pytest.approx(1.54)
    swapped = dict(TRIMMED, pair_skew_i_ps=-0.5, pair_skew_q_ps=1.0)
    assert behavioural.spacing_error_deg(swapped, 27.0, 0, 0, 0) == pytest.approx(1.54)
    # code 2.5 nulls the trimmable error and codes 4 and -2 the pair skews
    assert behavioural.spacing_error_deg(TRIMMED, 27.0, 2.5, 4, -2) == pytest.approx(0.0, abs=1e-12)
    assert behavioural.spacing_error_deg(TRIMMED, 27.0, 2.5, 2, -2) == pytest.approx(0.72 * 0.5 / 2)
    assert behavioural.spacing_error_deg(TRIMMED, 27.0, 0, 4, -2) == pytest.approx(1.0)


def test_spacing_against_four_placed_edges():
    # edges from the trimmable error and both skews, timed directly
    a, s_i, s_q = 0.3, 0.8 * 0.72, -1.1 * 0.72
    params = dict(TRIMMED, trim_error_code0_deg=a, pair_skew_i_ps=0.8, pair_skew_q_ps=-1.1)
    edges = [-s_i / 2, 90 + a - s_q / 2, 180 + s_i / 2, 270 + a + s_q / 2, 360 - s_i / 2]
    intervals = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert (intervals[0] + intervals[2]) / 2 - 90 == pytest.approx(a)
    expected = max(abs(value - 90) for value in intervals)
    assert behavioural.spacing_error_deg(params, 27.0, 0, 0, 0) == pytest.approx(expected)


def test_mismatch_case_moves_every_untrimmed_error():
    case = behavioural.mismatch_case(TRIMMED)
    assert case["trim_error_code0_deg"] == pytest.approx(1.0 + behavioural.MISMATCH_QUADRATURE_DEG)
    assert case["pair_skew_i_ps"] == pytest.approx(1.0 + behavioural.MISMATCH_SKEW_PS)
    assert case["pair_skew_q_ps"] == pytest.approx(-0.5 - behavioural.MISMATCH_SKEW_PS)
    assert TRIMMED["pair_skew_i_ps"] == 1.0


def trim_table(alpha_back, pair_i_back, pair_q_back, locked_at):
    time = np.arange(0, 40e-6, 0.25e-6)

    def walk(back, sign):
        steps = np.minimum(np.floor(time / 1e-6), back) - np.maximum(np.floor(time / 1e-6) - back, 0) % 2
        return sign * steps

    level = np.where(time >= locked_at, 1.8, 0.0)
    return {"time": time, "locked": level, "bandcode": np.full(time.size, 16.0), "vctrl": np.full(time.size, 0.9),
            "code": walk(alpha_back, 1), "codei": walk(pair_i_back, -1), "codeq": walk(pair_q_back, 1),
            "failalpha": np.zeros(time.size), "faili": np.zeros(time.size), "failq": np.zeros(time.size)}


def test_lock_waits_for_the_last_trim_at_its_null():
    params = dict(TRIMMED, vdd=1.8)
    table = trim_table(12, 5, 8, 30.1e-6)
    result = behavioural.lock_figures(params, table, "lock")
    assert result["trim_nulls_us"]["alpha"] == pytest.approx(13 - 0.1)
    assert result["trim_nulls_us"]["pair I"] == pytest.approx(6 - 0.1)
    assert result["lock_us"] == pytest.approx(30.25 - 0.1)
    late = behavioural.lock_figures(params, trim_table(12, 35, 8, 30.1e-6), "lock")
    assert late["lock_us"] == pytest.approx(36 - 0.1)
    assert late["trim_nulls_us"]["pair I"] == pytest.approx(36 - 0.1)


def test_lock_fails_on_a_trim_that_never_reverses():
    table = trim_table(12, 5, 8, 30e-6)
    table["codeq"] = np.minimum(np.floor(table["time"] / 1e-6), 15)
    with pytest.raises(behavioural.ModelError, match="pair Q"):
        behavioural.lock_figures(dict(TRIMMED, vdd=1.8), table, "lock")



def test_trim_stopped_at_its_end_with_its_flag_settles_there():
    table = trim_table(12, 5, 8, 30e-6)
    table["codeq"] = np.minimum(np.floor(table["time"] / 1e-6), 15)
    table["failq"] = np.where(table["time"] >= 31e-6, 1.8, 0.0)
    result = behavioural.lock_figures(dict(TRIMMED, vdd=1.8), table, "lock")
    assert result["trim_nulls_us"]["pair Q"] == pytest.approx(15 - 0.1)
    assert result["lock_us"] == pytest.approx(30.25 - 0.1)

def test_controller_reads_the_whole_output_vector():
    import re

    wrapper = (behavioural.ROOT / "rtl" / "twiq_ctrl_cosim.sv").read_text()
    width = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+dout", wrapper).group(1)) + 1
    lines = behavioural.controller(dict(TRIMMED, vdd=1.8), "controller.so").replace("\n+", " ")
    outputs = re.search(r"actrl \[[^\]]*\]\s*\[([^\]]*)\]", lines).group(1).split()
    assert len(outputs) == width
    assert outputs[14:16] == ["mode1d", "mode0d"] and outputs[-4:] == ["lockedd", "failalphad", "failid", "failqd"]
    loop_line = behavioural.loop_cells(dict(TRIMMED, vdd=1.8)).replace("\n+", " ").splitlines()[1]
    assert "mode1 mode0 ti3 ti2 ti1 ti0 ti_sign tq3 tq2 tq1 tq0 tq_sign" in loop_line
