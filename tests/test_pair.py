import numpy as np
import pytest

import pair

PERIOD = 500e-12
STEP = 1e-12


def clock(time, first_rise, high=0.5):
    """A 0/1.8 V clock with 2 ps linear edges, rising at first_rise + k PERIOD."""
    phase = np.mod(time - first_rise, PERIOD) / PERIOD
    edge = 2e-12 / PERIOD
    level = np.clip(np.minimum(phase / edge, (high - phase) / edge + 1), 0, 1)
    level[phase >= high + edge] = 0
    return 1.8 * level


def pair_waves(skew, cycles=12):
    time = np.arange(0, cycles * PERIOD, STEP)
    out = clock(time, 37e-12)
    outb = clock(time, 37e-12 + PERIOD / 2 + skew)
    return time, out, outb


@pytest.mark.parametrize("skew", [3e-12, -3e-12, 0.4e-12])
def test_skew_known_answer(skew):
    time, out, outb = pair_waves(skew)
    assert pair.pair_skew_ps(time, out, outb, 0.9, 1e-9, 5.5e-9) == pytest.approx(skew * 1e12, abs=0.02)


def test_skew_swapped_outputs_change_sign():
    time, out, outb = pair_waves(2e-12)
    forward = pair.pair_skew_ps(time, out, outb, 0.9, 1e-9, 5.5e-9)
    backward = pair.pair_skew_ps(time, outb, out, 0.9, 1e-9, 5.5e-9)
    assert forward == pytest.approx(2.0, abs=0.02)
    assert backward == pytest.approx(-2.0, abs=0.02)


def test_skew_needs_whole_cycles():
    time, out, outb = pair_waves(1e-12)
    with pytest.raises(ValueError):
        pair.pair_skew_ps(time, out, outb, 0.9, 1e-9, 1.3e-9)
    with pytest.raises(ValueError):
        pair.pair_skew_ps(time, out, outb, 0.9, 2e-9, 1e-9)


def test_skew_fails_on_a_stuck_output():
    time, out, _ = pair_waves(1e-12)
    with pytest.raises(ValueError):
        pair.pair_skew_ps(time, out, np.zeros_like(out), 0.9, 1e-9, 5.5e-9)


def test_skew_fails_on_garbled_time():
    time, out, outb = pair_waves(1e-12)
    with pytest.raises(ValueError):
        pair.pair_skew_ps(time[::-1], out, outb, 0.9, 1e-9, 5.5e-9)
    with pytest.raises(ValueError):
        pair.pair_skew_ps(time, out[:-5], outb, 0.9, 1e-9, 5.5e-9)


def linear_sweep(step, offset=0.1):
    codes = list(range(-15, 16))
    return codes, [offset - step * code for code in codes]


def test_trim_figures_known_answer():
    codes, skews = linear_sweep(0.3)
    step, reach, wrong = pair.trim_figures(codes, skews)
    assert step == pytest.approx(0.3)
    assert reach == pytest.approx(4.5)
    assert wrong == 0


def test_trim_figures_either_order():
    codes, skews = linear_sweep(0.25)
    skews[20] -= 0.2
    forward = pair.trim_figures(codes, skews)
    backward = pair.trim_figures(codes[::-1], skews[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(0.45)


def test_trim_figures_smaller_side_sets_the_range():
    codes, skews = linear_sweep(0.3)
    skews = [value * (0.5 if code > 0 else 1) for code, value in zip(codes, skews)]
    _, reach, _ = pair.trim_figures(codes, skews)
    assert reach == pytest.approx(0.3 * 15 * 0.5 + 0.05, abs=1e-9)
    _, reach, _ = pair.trim_figures(codes, [-value for value in skews[::-1]])
    assert reach == pytest.approx(0.3 * 15 * 0.5 + 0.05, abs=1e-9)


def test_trim_figures_count_wrong_steps_and_sign():
    codes, skews = linear_sweep(0.3)
    skews[10] = skews[11] - 0.05
    assert pair.trim_figures(codes, skews)[2] == 1
    _, reach, wrong = pair.trim_figures(codes, [-value for value in skews])
    assert wrong == 29
    assert reach < 0


def test_trim_figures_refuse_incomplete_sweeps():
    codes, skews = linear_sweep(0.3)
    with pytest.raises(ValueError):
        pair.trim_figures(codes[:-1], skews[:-1])
    with pytest.raises(ValueError):
        pair.trim_figures(codes + [3], skews + [0.0])
    with pytest.raises(ValueError):
        pair.trim_figures(codes, skews[:-1])
    with pytest.raises(ValueError):
        pair.trim_figures(codes, skews[:-1] + [float("nan")])


def test_code_bits():
    assert pair.code_bits(5) == ([0, 1, 0, 1], 0)
    assert pair.code_bits(-12) == ([1, 1, 0, 0], 1)
    assert pair.code_bits(0) == ([0, 0, 0, 0], 0)
    assert pair.code_bits("-0") == ([0, 0, 0, 0], 1)
    for bad in (16, -16, 1.5, "3", True):
        with pytest.raises(ValueError):
            pair.code_bits(bad)


def test_code_points_follow_the_schedule():
    points = pair.code_points([(0.0, 0), (1e-9, -9), (2e-9, 6)], 1.8)
    assert [level for _, level in points["3"]] == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert [level for _, level in points["_sign"]] == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert [level for _, level in points["0"]] == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert [level for _, level in points["1"]] == [0.0, 0.0, 0.0, 0.0, 1.8]
    assert points["3"][2][0] == pytest.approx(1e-9 + pair.RAMP)


def test_period_spread_known_answer():
    time = np.arange(0, 6e-9, STEP)
    steady = clock(time, 37e-12)
    assert pair.period_spread_ps(time, steady, 0.9, 1e-9, 5.5e-9) == pytest.approx(0.0, abs=0.05)
    # one edge 20 ps late makes one period 20 ps long and the next 20 ps short
    late = np.where((time > 2.4e-9) & (time < 2.6e-9), clock(time, 37e-12 + 20e-12), steady)
    assert pair.period_spread_ps(time, late, 0.9, 1e-9, 5.5e-9) == pytest.approx(40.0, abs=0.5)


def test_period_spread_needs_cycles():
    time = np.arange(0, 6e-9, STEP)
    with pytest.raises(ValueError):
        pair.period_spread_ps(time, np.zeros_like(time), 0.9, 1e-9, 5.5e-9)
