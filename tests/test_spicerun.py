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


RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xtwiq.xvco.xc41.p2

Note: Source stepping completed
"""


def test_a_singular_matrix_inside_a_completed_operating_point_search_is_not_fatal():
    assert spicerun.fatal_line(RECOVERED_LOG) is None


def test_a_singular_matrix_without_a_completed_search_is_fatal():
    text = RECOVERED_LOG.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert "singular matrix" in spicerun.fatal_line(text).group(0)
    assert "singular matrix" in spicerun.fatal_line("Warning: singular matrix:  check node a\n").group(0)


def test_an_error_after_a_completed_search_is_still_fatal():
    text = RECOVERED_LOG + "Error: timestep too small\n"
    assert "timestep too small" in spicerun.fatal_line(text).group(0)
