import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop

START = dict(vco_ftop_hz=4.5e9, vco_kband=0.0172, vco_kv1=0.09, vco_kv2=0.0, vco_vmid=0.9, vco_tc=-1.1e-4,
             preset_v=0.9)


def test_frequency_follows_band_voltage_and_temperature():
    top = loop.oscillator_frequency(START, 31, 0.9, 27)
    assert top == pytest.approx(4.5e9)
    assert loop.oscillator_frequency(START, 15, 0.9, 27) < top
    assert loop.oscillator_frequency(START, 15, 1.0, 27) > loop.oscillator_frequency(START, 15, 0.9, 27)
    assert loop.oscillator_frequency(START, 31, 0.9, 127) == pytest.approx(4.5e9 * (1 - 0.011))


def test_frequency_without_solution_fails():
    with pytest.raises(ValueError):
        loop.oscillator_frequency(START, 31, 13.0, 27)


@pytest.mark.parametrize("square", [0.0, 0.02, -0.005])
def test_lock_voltage_gives_the_target(square):
    params = dict(START, vco_kv2=square)
    for band in (10, 16, 22):
        voltage = loop.lock_voltage(params, band, 27)
        assert loop.oscillator_frequency(params, band, voltage, 27) == pytest.approx(loop.TARGET, rel=1e-9)


def test_search_picks_the_nearest_band():
    # 3.985 GHz (510 counts in 512) in band 15 and 4.012 GHz (513) in band 16
    assert loop.search_band(START, 27) == 16
    hot = loop.search_band(START, 125)
    assert loop.oscillator_frequency(START, hot, 0.9, 125) == pytest.approx(loop.TARGET, rel=0.004)
    assert hot > 16


def test_search_ends_at_the_range_limits():
    assert loop.search_band(dict(START, vco_ftop_hz=3.0e9), 27) == 31
    assert loop.search_band(dict(START, vco_ftop_hz=9.0e9), 27) == 0


def test_search_keeps_the_centre_band_on_a_tie():
    # band 15 reads 510 and band 16 reads 514 in 512, and the search lands on 15
    top = loop.TARGET * 514.2 / 512 * (1 + 0.0172 * 15) ** 0.5
    params = dict(START, vco_ftop_hz=top)
    assert loop.feedback_count(params, 15, 0.9, 27, loop.CHOICE_WINDOW) == 510
    assert loop.feedback_count(params, 16, 0.9, 27, loop.CHOICE_WINDOW) == 514
    assert loop.search_band(params, 27) == 15
    assert loop.search_band(dict(params, vco_ftop_hz=top * 0.998), 27) == 16


ENV = {"vdd": 1.8, "temp": 27.0, "header": Path("header.spice"), "netlist": Path("cells.spice")}
FITTED = dict(START, feedback_delay_s=8.5e-10)


def deck_lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def test_settling_deck_leaves_the_probe_out():
    text = loop.settle_deck(ENV, FITTED, 17, 1e-12, 0.9, 5e-9, 26e-9, 2.4e-6, "settle")
    assert deck_lines(text, ".tran") == [f".tran 10p 2.4e-06 0 {loop.SETTLE_STEP}"]
    assert deck_lines(text, "xrefdriver") and not deck_lines(text, "xprobe")
    assert deck_lines(text, ".ic") == [".ic v(clk62)=0 v(vctrl)=0.900000 v(xsettle.xlf.zero)=0.900000"]


def test_transistor_deck_carries_the_probe_only_when_asked():
    held = loop.transistor_deck(ENV, 17, 0.89, 1.0, 1.0, 16e-9, "transistor_preset", probe=True)
    run = loop.transistor_deck(ENV, 17, 0.89, 8e-9, 9e-9, 94e-9, "transistor")
    assert deck_lines(held, "xprobebuffer") and "v(probe)" in deck_lines(held, "wrdata")[0]
    assert not deck_lines(run, "xprobebuffer") and "v(probe)" not in deck_lines(run, "wrdata")[0]
    assert deck_lines(run, ".save")[0] == ".save " + deck_lines(run, "wrdata")[0].split(" ", 2)[2]


@pytest.mark.parametrize("arguments", [[], ["bogus"], ["settle", "extra"]])
def test_command_refuses_other_arguments(arguments):
    result = subprocess.run([sys.executable, str(Path(loop.__file__)), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage: loop.py long|settle" in result.stderr


def test_settling_command_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    result = subprocess.run([sys.executable, str(Path(loop.__file__)), "settle"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_window_mean_extrapolates_a_ramp_to_the_whole_window():
    # samples stop at 12 ns, and a ramp's mean over 6 to 16 ns is its value at 11 ns
    times = np.linspace(0, 12e-9, 241)
    values = 0.8 + 2e6 * times
    assert loop.window_mean(times, values, 6e-9, 16e-9) == pytest.approx(0.8 + 2e6 * 11e-9, abs=1e-9)
    assert loop.window_mean(times, 1.0 - 2e6 * times, 6e-9, 16e-9) == pytest.approx(1.0 - 2e6 * 11e-9, abs=1e-9)


def test_window_mean_follows_a_settling_oscillator():
    # 4 GHz rising by 3 MHz with a 6 ns time constant, edges placed by integrating the phase up to 12 ns
    def frequency(time):
        return 4.0e9 + 3e6 * (1 - np.exp(-time / 6e-9))

    fine = np.linspace(0, 16e-9, 160001)
    phase = np.concatenate([[0], np.cumsum((frequency(fine[1:]) + frequency(fine[:-1])) / 2 * np.diff(fine))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, fine)
    inside = edges[(edges >= 6e-9) & (edges <= 16e-9)]
    exact = (inside.size - 1) / (inside[-1] - inside[0])
    edges = edges[edges <= 12e-9]
    estimate = loop.window_mean((edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges), 6e-9, 16e-9)
    assert estimate == pytest.approx(exact, abs=0.05e6)
    assert abs(estimate - exact) < abs(1 / np.mean(np.diff(edges[edges >= 6e-9])) - exact) / 5


@pytest.mark.parametrize("times, values, start, end", [
    (np.linspace(0, 12e-9, 50), np.ones(50), 16e-9, 6e-9),
    (np.linspace(0, 12e-9, 50), np.ones(49), 6e-9, 16e-9),
    (np.linspace(0, 12e-9, 50), np.full(50, np.nan), 6e-9, 16e-9),
    (np.linspace(0, 7e-9, 8), np.ones(8), 6e-9, 16e-9),
])
def test_window_mean_fails_on_bad_input(times, values, start, end):
    with pytest.raises(ValueError):
        loop.window_mean(times, values, start, end)
