import numpy as np
import pytest

from model import loopmeasure

PERIOD = 8e-9
DIVIDE = 32


def test_first_high_skips_a_pulse_before_the_start():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where((time >= 1e-6) & (time < 2e-6), 1.8, 0.0) + np.where(time >= 7e-6, 1.8, 0.0)
    assert loopmeasure.first_high(time, signal, 0.9) == pytest.approx(1e-6)
    assert loopmeasure.first_high(time, signal, 0.9, after=3e-6) == pytest.approx(7e-6)


def test_first_high_fails_without_an_edge_or_on_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        loopmeasure.first_high(time, np.zeros(11), 0.9)
    with pytest.raises(ValueError):
        loopmeasure.first_high(time, np.zeros(10), 0.9)
    with pytest.raises(ValueError):
        loopmeasure.first_high(time, None, 0.9)
    with pytest.raises(ValueError):
        loopmeasure.first_high(time[::-1], np.ones(11), 0.9)


def trim_record(codes, step=256e-9):
    time = np.arange(len(codes) * 4) * step / 4
    return time, np.repeat(codes, 4).astype(float)


def test_trim_null_is_the_first_step_back_downwards():
    time, code = trim_record([0, -1, -2, -3, -2, -3, -2])
    assert loopmeasure.trim_null_time(time, code) == pytest.approx(4 * 256e-9)


def test_trim_null_is_the_first_step_back_upwards():
    time, code = trim_record([0, 0, 1, 2, 3, 4, 5, 4, 5])
    assert loopmeasure.trim_null_time(time, code) == pytest.approx(7 * 256e-9)


def test_trim_null_ignores_steps_before_the_start():
    time, code = trim_record([0, 1, 0, 0, -1, -2, -1])
    assert loopmeasure.trim_null_time(time, code) == pytest.approx(2 * 256e-9)
    assert loopmeasure.trim_null_time(time, code, after=3 * 256e-9) == pytest.approx(6 * 256e-9)


def test_trim_null_fails_on_a_runaway_or_garbled_code():
    time, code = trim_record([0, 1, 2, 3, 4, 5])
    with pytest.raises(ValueError):
        loopmeasure.trim_null_time(time, code)
    time, code = trim_record([0, 1, 0])
    with pytest.raises(ValueError):
        loopmeasure.trim_null_time(time, code + 0.5)
    with pytest.raises(ValueError):
        loopmeasure.trim_null_time(time, ["a"] * time.size)


def test_band_changes_counts_each_step():
    assert loopmeasure.band_changes([15, 15, 15]) == 0
    assert loopmeasure.band_changes([15, 15, 16, 16, 15]) == 2
    assert loopmeasure.band_changes([16, 14]) == 1


def test_band_changes_fails_on_bad_input():
    with pytest.raises(ValueError):
        loopmeasure.band_changes([])
    with pytest.raises(ValueError):
        loopmeasure.band_changes([15, 15.5])
    with pytest.raises(ValueError):
        loopmeasure.band_changes([15, -1])
    with pytest.raises(ValueError):
        loopmeasure.band_changes(None)


def phase_record(frequency, stop=200e-9, step=0.25e-9):
    time = np.arange(0, stop, step)
    return time, 2 * np.pi * frequency * time


def test_edge_error_is_positive_when_the_feedback_is_late():
    time, phase = phase_record(4.0e9)
    edges = 400e-12 + PERIOD * np.arange(5, 20)
    errors = loopmeasure.edge_errors(time, phase, edges, 600e-12, DIVIDE)
    assert errors == pytest.approx(np.full(edges.size, 200e-12), abs=1e-15)


def test_edge_error_is_negative_when_the_feedback_is_early():
    time, phase = phase_record(4.0e9)
    edges = 900e-12 + PERIOD * np.arange(5, 20)
    errors = loopmeasure.edge_errors(time, phase, edges, 600e-12, DIVIDE)
    assert errors == pytest.approx(np.full(edges.size, -300e-12), abs=1e-15)


def test_edge_error_follows_a_fast_oscillator():
    # at 4.004 GHz the feedback period is 7.992 ns, so each edge comes 8 ps earlier
    time, phase = phase_record(4.004e9, stop=400e-9)
    edges = 600e-12 + PERIOD * np.arange(1, 41)
    errors = loopmeasure.edge_errors(time, phase, edges, 600e-12, DIVIDE)
    assert np.diff(errors) == pytest.approx(np.full(39, DIVIDE / 4.004e9 - PERIOD), rel=1e-6)


def test_edge_error_keeps_counting_through_a_slip():
    # 1 % fast gives 79 ps a cycle, so after 60 cycles the error is past half a period
    time, phase = phase_record(4.04e9, stop=500e-9)
    edges = 600e-12 + PERIOD * np.arange(0, 61)
    errors = loopmeasure.edge_errors(time, phase, edges, 600e-12, DIVIDE)
    assert errors[-1] == pytest.approx(60 * (DIVIDE / 4.04e9 - PERIOD), rel=1e-6)
    assert errors[-1] < -PERIOD / 2


def test_edge_error_fails_on_bad_input():
    time, phase = phase_record(4.0e9)
    edges = PERIOD * np.arange(1, 5)
    with pytest.raises(ValueError):
        loopmeasure.edge_errors(time, phase[:-1], edges, 600e-12, DIVIDE)
    with pytest.raises(ValueError):
        loopmeasure.edge_errors(time, phase, edges + 1e-6, 600e-12, DIVIDE)
    with pytest.raises(ValueError):
        loopmeasure.edge_errors(time, -phase, edges, 600e-12, DIVIDE)
    with pytest.raises(ValueError):
        loopmeasure.edge_errors(time, phase, edges[::-1], 600e-12, DIVIDE)
    with pytest.raises(ValueError):
        loopmeasure.edge_errors(time, phase, None, 600e-12, DIVIDE)
    with pytest.raises(ValueError):
        loopmeasure.edge_errors(time, phase, edges, float("nan"), DIVIDE)


def test_cycle_slips_count_half_period_crossings():
    assert loopmeasure.cycle_slips(np.linspace(-0.49, 0.49, 50) * PERIOD, PERIOD) == 0
    assert loopmeasure.cycle_slips(np.linspace(0, 1.2, 50) * PERIOD, PERIOD) == 1
    assert loopmeasure.cycle_slips(np.linspace(0, -1.2, 50) * PERIOD, PERIOD) == 1
    assert loopmeasure.cycle_slips(np.linspace(0, 2.2, 50) * PERIOD, PERIOD) == 2
    out_and_back = np.concatenate([np.linspace(0, 0.6, 20), np.linspace(0.6, 0, 20)]) * PERIOD
    assert loopmeasure.cycle_slips(out_and_back, PERIOD) == 2


def test_cycle_slips_fail_on_bad_input():
    with pytest.raises(ValueError):
        loopmeasure.cycle_slips([], PERIOD)
    with pytest.raises(ValueError):
        loopmeasure.cycle_slips([0.0, float("inf")], PERIOD)
    with pytest.raises(ValueError):
        loopmeasure.cycle_slips([0.0, 1e-9], 0)


def test_worst_spacing_picks_the_largest_magnitude_in_either_order():
    assert loopmeasure.worst_spacing_deg([0.3, -1.2, 0.5]) == pytest.approx(1.2)
    assert loopmeasure.worst_spacing_deg([0.5, -1.2, 0.3][::-1]) == pytest.approx(1.2)
    assert loopmeasure.worst_spacing_deg([-0.2, 1.0]) == pytest.approx(1.0)
    assert loopmeasure.worst_spacing_deg([1.0, -0.2]) == pytest.approx(1.0)


def test_extremes_in_either_order():
    assert loopmeasure.extremes([1.0, 0.4, 1.3]) == (pytest.approx(0.4), pytest.approx(1.3))
    assert loopmeasure.extremes([1.3, 0.4, 1.0]) == (pytest.approx(0.4), pytest.approx(1.3))


def test_worst_and_extremes_fail_on_missing_input():
    with pytest.raises(ValueError):
        loopmeasure.worst_spacing_deg(None)
    with pytest.raises(ValueError):
        loopmeasure.worst_spacing_deg([])
    with pytest.raises(ValueError):
        loopmeasure.extremes([0.4, float("nan")])
    with pytest.raises(ValueError):
        loopmeasure.extremes("0.4 1.3")


RISING = {"slips": 0, "band_changes": 1, "vctrl_min_v": 0.62, "vctrl_max_v": 1.31, "spacing_deg": 0.3}
FALLING = {"slips": 2, "band_changes": 0, "vctrl_min_v": 0.45, "vctrl_max_v": 1.12, "spacing_deg": 0.65}


def test_ramp_figures_take_the_worst_of_both_ramps_in_either_order():
    for ramps in ([RISING, FALLING], [FALLING, RISING]):
        figures = loopmeasure.ramp_figures(ramps)
        assert figures["ramp_slips"] == 2
        assert figures["ramp_band_changes"] == 1
        assert figures["ramp_vctrl_min_v"] == pytest.approx(0.45)
        assert figures["ramp_vctrl_max_v"] == pytest.approx(1.31)
        assert figures["ramp_spacing_deg"] == pytest.approx(0.65)


def test_ramp_figures_fail_on_a_missing_or_garbled_record():
    with pytest.raises(ValueError):
        loopmeasure.ramp_figures([])
    with pytest.raises(ValueError):
        loopmeasure.ramp_figures([RISING, {"slips": 0}])
    with pytest.raises(ValueError):
        loopmeasure.ramp_figures([RISING, dict(FALLING, vctrl_max_v=float("nan"))])
    with pytest.raises(ValueError):
        loopmeasure.ramp_figures([RISING, None])


def write_raw(path, names, rows, points=None, flags="real"):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_read_raw_returns_each_vector_by_name(tmp_path):
    rows = [[0.0, 0.9, 1.0], [1e-9, 0.95, 2.0], [2e-9, 1.0, 3.0]]
    table = loopmeasure.read_raw(write_raw(tmp_path / "good.raw", ["time", "v(vctrl)", "v(Phase)"], rows))
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert table["v(vctrl)"] == pytest.approx([0.9, 0.95, 1.0])
    assert table["v(phase)"] == pytest.approx([1.0, 2.0, 3.0])


def test_read_raw_fails_on_a_missing_short_or_garbled_file(tmp_path):
    rows = [[0.0, 0.9], [1e-9, 0.95]]
    with pytest.raises(ValueError):
        loopmeasure.read_raw(tmp_path / "absent.raw")
    with pytest.raises(ValueError):
        loopmeasure.read_raw(write_raw(tmp_path / "short.raw", ["time", "v(vctrl)"], rows, points=3))
    with pytest.raises(ValueError):
        loopmeasure.read_raw(write_raw(tmp_path / "names.raw", ["time"], rows, points=2))
    with pytest.raises(ValueError):
        loopmeasure.read_raw(write_raw(tmp_path / "complex.raw", ["time", "v(vctrl)"], rows, flags="complex"))
    with pytest.raises(ValueError):
        loopmeasure.read_raw(write_raw(tmp_path / "nan.raw", ["time", "v(vctrl)"], [[0.0, 0.9], [1e-9, np.nan]]))
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nVariables:\nValues:\n 0 0.0\n 0.9\n")
    with pytest.raises(ValueError):
        loopmeasure.read_raw(text)
