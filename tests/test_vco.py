import pytest

import vco


def test_overlap_of_two_bands():
    assert vco.overlap_pct([(3.6e9, 3.8e9), (3.7e9, 3.9e9)]) == pytest.approx(50.0)
    assert vco.overlap_pct([(3.6e9, 3.8e9), (3.75e9, 3.95e9)]) == pytest.approx(25.0)


def test_overlap_over_the_narrower_band():
    # 0.1 GHz shared, against a 0.2 GHz and a 0.4 GHz band
    assert vco.overlap_pct([(3.6e9, 3.8e9), (3.7e9, 4.1e9)]) == pytest.approx(50.0)
    assert vco.overlap_pct([(3.7e9, 4.1e9), (3.6e9, 3.8e9)]) == pytest.approx(50.0)


@pytest.mark.parametrize("ranges", [
    [(3.60e9, 3.80e9), (3.70e9, 3.90e9), (3.85e9, 4.05e9)],
    [(3.85e9, 4.05e9), (3.70e9, 3.90e9), (3.60e9, 3.80e9)],
    [(3.70e9, 3.90e9), (3.85e9, 4.05e9), (3.60e9, 3.80e9)],
])
def test_overlap_least_pair_in_any_order(ranges):
    assert vco.overlap_pct(ranges) == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    assert vco.overlap_pct([(3.6e9, 3.8e9), (3.9e9, 4.1e9)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("ranges", [
    [(3.6e9, 3.6e9), (3.7e9, 3.9e9)],
    [(3.8e9, 3.6e9), (3.7e9, 3.9e9)],
    [(3.6e9, 3.8e9)],
    [],
    None,
    [("3.6e9", "x"), (3.7e9, 3.9e9)],
    [(3.6e9, float("nan")), (3.7e9, 3.9e9)],
    [(3.6e9, 3.8e9, 4.0e9), (3.7e9, 3.9e9, 4.1e9)],
])
def test_overlap_rejects_bad_ranges(ranges):
    with pytest.raises(ValueError):
        vco.overlap_pct(ranges)
