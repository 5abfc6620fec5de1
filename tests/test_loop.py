import subprocess
import sys
from pathlib import Path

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


def test_settling_deck_leaves_the_probe_out(monkeypatch):
    monkeypatch.setattr(loop, "standard_cells", lambda: Path("cells.spice"))
    text = loop.settle_deck(ENV, FITTED, 17, 1e-12, 0.9, 5e-9, 26e-9, 2.4e-6, "settle")
    assert deck_lines(text, ".tran") == [f".tran 10p 2.4e-06 0 {loop.SETTLE_STEP}"]
    assert deck_lines(text, "xrefdriver") and not deck_lines(text, "xprobe")
    assert deck_lines(text, ".ic") == [".ic v(clk62)=0 v(vctrl)=0.900000 v(xsettle.xlf.zero)=0.900000"]


def test_transistor_decks_of_a_pair_differ_only_in_the_step(monkeypatch):
    monkeypatch.setattr(loop, "standard_cells", lambda: Path("cells.spice"))
    step = loop.transistor_deck(ENV, 17, 0.89, -200e-12, 8e-9, 10, "transistor")
    still = loop.transistor_deck(ENV, 17, 0.89, 0.0, 8e-9, 10, "transistor")
    changed = [(first, second) for first, second in zip(step.splitlines(), still.splitlines()) if first != second]
    assert len(changed) == 1
    assert changed[0][0].startswith("let reference_delay = compared - -2.000000e-10 - probe_edge")
    assert deck_lines(step, "xprobebuffer") and "v(probe)" in deck_lines(step, "wrdata")[0]
    assert deck_lines(step, ".save")[0] == ".save " + deck_lines(step, "wrdata")[0].split(" ", 2)[2]
    assert deck_lines(step, "stop when time > 3.000000e-09 when v(fb) > 0.9")
    assert deck_lines(step, "stop when v(fb) < 0.9")
    assert deck_lines(step, "let compared = feedback_edge + 4.000000000e-09")


def test_decks_fail_without_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(loop.spicerun.SimulationError, match="PDK_ROOT is unset"):
        loop.transistor_deck(ENV, 17, 0.89, 0.0, 8e-9, 10, "transistor")
    with pytest.raises(loop.spicerun.SimulationError, match="PDK_ROOT is unset"):
        loop.node_capacitance({**ENV, "dir": Path("nowhere")}, 0.9)


@pytest.mark.parametrize("arguments", [[], ["bogus"], ["settle", "extra"]])
def test_command_refuses_other_arguments(arguments):
    result = subprocess.run([sys.executable, str(Path(loop.__file__)), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage: loop.py long|settle|config" in result.stderr


def test_settling_command_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    result = subprocess.run([sys.executable, str(Path(loop.__file__)), "settle"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_long_configuration_holds_only_the_rows_the_long_run_prints():
    import tomllib

    config = tomllib.loads(loop.long_config("signoff/twiq.toml"))
    limits = tomllib.loads((loop.ROOT / "signoff" / "twiq.limits.toml").read_text())
    assert [row["name"] for row in config["spec"]] == ["lock", "lock_count", "power"]
    for row in config["spec"]:
        assert row == next(locked for locked in limits["spec"] if locked["name"] == row["name"])
    assert "include" not in config and [corner["name"] for corner in config["corner"]] == ["tt"]
    (bench,) = config["bench"]
    assert bench["name"] == "loop" and bench["command"] == "python3 benches/loop.py long"


def test_toml_values_round_trip():
    import tomllib

    table = {"name": 'a "quoted" name', "low": -40, "high": 1.25e-9, "on": True, "cells": ["x", "y"],
             "at": {"temp": [-40, 125]}}
    text = "\n".join(loop.table_lines("[row]", table))
    assert tomllib.loads(text)["row"] == table
    with pytest.raises(ValueError):
        loop.toml_value(None)


def subcircuit_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return line.split()[2:]


def test_transistor_deck_drives_every_port_of_the_ip(monkeypatch):
    monkeypatch.setattr(loop, "standard_cells", lambda: Path("cells.spice"))
    text = loop.transistor_deck(ENV, 17, 0.89, 0.0, 8e-9, 10, "transistor").replace("\n+", " ")
    instance = next(line for line in text.splitlines() if line.startswith("xtwiq "))
    nodes = instance.split()[1:-1]
    ports = subcircuit_ports(loop.ROOT / "spice" / "twiq.spice", "twiq")
    assert nodes == ports
    for pin in ("mode1", "mode0", "ti3", "ti_sign", "tq0", "tq_sign", "cp3", "cn0"):
        assert deck_lines(text, f"v{pin} {pin}_drive vss 0")


def test_settling_controller_reads_the_whole_output_vector():
    import re

    wrapper = (loop.ROOT / "rtl" / "twiq_ctrl_cosim.sv").read_text()
    width = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+dout", wrapper).group(1)) + 1
    lines = loop.controller_lines(1.8, "reset", "clk62", "fb", "vss", "vhi_flag", "vlo_flag", 17)
    outputs = re.search(r"\+ \[([^\]]*)\] controller", lines).group(1).split()
    assert len(outputs) == width == 30
    assert outputs[0] == "d_preset" and outputs[1:6] == [f"d_band{bit}" for bit in range(4, -1, -1)]
    assert outputs[-4:] == ["d_locked", "d_fail_alpha", "d_fail_i", "d_fail_q"]
