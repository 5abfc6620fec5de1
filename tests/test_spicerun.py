import pytest

import spicerun

LOG = "Circuit: pump\ntaps = 0.9 0.432 1.332\nnode_current = 2.5e-06\n"


def test_echoed_values():
    assert spicerun.echoed(LOG, "taps", 3) == [0.9, 0.432, 1.332]
    assert spicerun.echoed(LOG, "node_current", 1) == [2.5e-06]


def test_echoed_name_must_match_whole():
    with pytest.raises(spicerun.SimulationError):
        spicerun.echoed(LOG, "node", 1)


@pytest.mark.parametrize("text", ["", "taps = 0.9 0.432\n", "taps = 0.9 nan 1.3\n", "taps = 0.9 x 1.3\n"])
def test_echoed_missing_or_garbled(text):
    with pytest.raises((spicerun.SimulationError, ValueError)):
        spicerun.echoed(text, "taps", 3)
