from pathlib import Path

import numpy as np
import pytest

import pump

CASES = Path(__file__).resolve().parent / "cases"
ENV = {"vdd": 1.8, "header": Path("header.spice"), "netlist": Path("cells.spice")}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse_record(path, charges, width=200e-12, step=10e-12):
    # one square current pulse a reference cycle, each carrying the given charge
    time = np.arange(0, pump.RELEASE + len(charges) * pump.PERIOD + step / 2, step)
    current = np.zeros(time.size)
    for cycle, charge in enumerate(charges):
        start = pump.RELEASE + cycle * pump.PERIOD + 1e-9
        current[(time >= start) & (time < start + width)] = charge / width
    return write_table(path, {"time": time, "i(vhold)": current})


def test_charge_from_the_last_cycles(tmp_path):
    # early cycles still settling must not count
    charges = [-5e-15, -3e-15] + [2e-15] * (pump.OFFSET_CYCLES - 2)
    assert pump.charge_per_cycle(pulse_record(tmp_path / "run.txt", charges)) == pytest.approx(2e-15, rel=0.02)


def test_charge_sign_follows_the_current(tmp_path):
    charges = [1e-15] * pump.OFFSET_CYCLES
    assert pump.charge_per_cycle(pulse_record(tmp_path / "up.txt", charges)) > 0
    negative = [-value for value in charges]
    assert pump.charge_per_cycle(pulse_record(tmp_path / "down.txt", negative)) < 0


def test_charge_skips_the_first_cycle(tmp_path):
    record = pulse_record(tmp_path / "two.txt", [-6e-15, 3e-15])
    assert pump.charge_per_cycle(record) == pytest.approx(3e-15, rel=0.02)


def test_charge_needs_cycles_after_release(tmp_path):
    with pytest.raises(ValueError):
        pump.charge_per_cycle(pulse_record(tmp_path / "short.txt", [1e-15]))


def test_charge_missing_or_garbled_record_fails(tmp_path):
    path = write_table(tmp_path / "wrong.txt", {"time": np.linspace(0, 1e-7, 50), "i(vpump)": np.zeros(50)})
    with pytest.raises(ValueError):
        pump.charge_per_cycle(path)
    with pytest.raises(ValueError):
        pump.charge_per_cycle(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        pump.charge_per_cycle(CASES / "wrdata_text.txt")


def test_offset_deck_runs_each_delay_in_order():
    delays = [-0.5e-9, 0.0, 0.5e-9]
    lines = pump.offset_deck(ENV, 0.9, delays, "gain", pump.OFFSET_CYCLES).splitlines()
    alters = [line for line in lines if line.startswith("alter @vfb[sin]")]
    runs = [line for line in lines if line.startswith("tran ")]
    outputs = [line for line in lines if line.startswith("wrdata ")]
    assert len(alters) == len(runs) == len(delays)
    assert outputs == [f"wrdata gain_{index}.txt i(vhold)" for index in range(len(delays))]

    # a later fb edge is a more negative sine phase, 0.5 ns being 22.5 degrees at 125 MHz
    phases = [float(line.split()[-2]) for line in alters]
    assert phases == pytest.approx([-67.5, -90.0, -112.5])


def test_ripple_deck_starts_below_lock():
    release = pump.RELEASE
    main = pump.ripple_deck(ENV, 16, 0.95, 30e-12, 0.94)
    assert ".ic v(vctrl)=0.940000 v(xfilter.zero)=0.95000" in main
    assert f"tran {pump.RIPPLE_STEP} {release + pump.RIPPLE_CYCLES * pump.PERIOD} {release}" in main

    # the probe ends before the detector is released
    probe = pump.ripple_deck(ENV, 16, 0.95, 30e-12, 0.95, probe=True)
    assert f"tran {pump.RIPPLE_STEP} {pump.PROBE_STOP} 0 " in probe
    assert pump.PROBE_SETTLE < pump.PROBE_STOP < release


def test_lift_averages_whole_tank_periods():
    # a 12 mV lift under a 15 mV ripple at twice the tank frequency, read over a window of 3.3 periods
    time = np.arange(1e-9, 2e-9, 5e-12)
    tank = 1.1 * np.sin(2 * np.pi * 3.3e9 * time + 0.4)
    vctrl = 0.912 + 0.015 * np.cos(2 * np.pi * 6.6e9 * time + 1.0)
    assert pump.whole_period_mean(time, vctrl, tank) == pytest.approx(0.912, abs=2e-4)
    assert pump.whole_period_mean(time, vctrl - 0.02, tank) == pytest.approx(0.892, abs=2e-4)


def test_lift_needs_a_running_tank():
    time = np.arange(1e-9, 2e-9, 5e-12)
    with pytest.raises(ValueError):
        pump.whole_period_mean(time, np.full(time.size, 0.9), np.zeros(time.size))


def test_solver_of_each_deck():
    # KLU stopped the offset and preset runs at two corner crossings, so only the ripple decks keep it
    options = ".options method=trap"
    offset = pump.offset_deck(ENV, 0.9, [0.0], "gain", pump.OFFSET_CYCLES).splitlines()
    preset = pump.preset_deck(ENV, 16, 0.9).splitlines()
    ripple = pump.ripple_deck(ENV, 16, 0.95, 30e-12, 0.94).splitlines()
    assert options in offset and options in preset
    assert f"{options} klu" in ripple and options not in ripple


def node_log(low, high):
    return f"preset_tap = 0.9\nnode_current_low = {low}\nnode_current_high = {high}\n"


def test_node_keeps_the_larger_clock_state():
    # 1 pF and 1.3 pF at 100 MHz, in both orders
    omega = 2 * np.pi * pump.NODE_FREQUENCY
    small, large = -omega * 1.0e-12, -omega * 1.3e-12
    for low, high in ((small, large), (large, small)):
        cnode, readings = pump.node_capacitance(node_log(low, high))
        assert cnode == pytest.approx(1.3e-12, rel=1e-6)
        assert sorted(readings.values()) == pytest.approx([1.0e-12, 1.3e-12], rel=1e-6)


def test_node_capacitance_sign():
    # a capacitor draws current that leads, which the source reads as a negative imaginary part
    omega = 2 * np.pi * pump.NODE_FREQUENCY
    cnode, _ = pump.node_capacitance(node_log(-omega * 0.8e-12, -omega * 0.5e-12))
    assert cnode > 0


def test_node_missing_or_garbled_state_fails():
    with pytest.raises(pump.spicerun.SimulationError):
        pump.node_capacitance("node_current_low = -6e-4\n")
    with pytest.raises(pump.spicerun.SimulationError):
        pump.node_capacitance("node_current_low = -6e-4\nnode_current_high = nan\n")
    with pytest.raises(pump.spicerun.SimulationError):
        pump.node_capacitance("node_current_low = -6e-4\nnode_current_high = -6e-4 -7e-4\n")


def test_node_deck_clocks_both_window_comparators(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comp vdd vss inp inn clk out\n.ends\n")
    lines = pump.node_deck(dict(ENV, netlist=netlist), 16, 0.95).splitlines()
    assert "xwindowhigh vdd vss vctrl vhi clk62 vhi_flag comp" in lines
    assert "xwindowlow vdd vss vlo vctrl clk62 vlo_flag comp" in lines

    # the node is read with clk62 low, then high
    assert "vclk62 clk62_drive vss 0" in lines
    alter = lines.index(f"alter vclk62 dc={ENV['vdd']}")
    assert lines.index('echo "node_current_low = $&node_imag"') < alter
    assert lines.index('echo "node_current_high = $&node_imag"') > alter


def test_comparator_cells_from_the_netlist_or_the_build(tmp_path, monkeypatch):
    listed = tmp_path / "listed.spice"
    listed.write_text("* cells\n.SUBCKT comp vdd vss inp inn clk out\n.ends\n")
    assert pump.comparator_cells(dict(ENV, netlist=listed)) == ""

    # a netlist without comp takes the build's schematic, and fails when there is none
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt comparator vdd vss\n.ends\n")
    monkeypatch.setattr(pump.spicerun, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        pump.comparator_cells(dict(ENV, netlist=bare))
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "comp.spice").write_text(".subckt comp vdd vss inp inn clk out\n.ends\n")
    assert pump.comparator_cells(dict(ENV, netlist=bare)) == f".include {tmp_path / 'build' / 'comp.spice'}"


def test_standard_cells_need_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits/sky130")
    assert pump.standard_cells() == "/kits/sky130/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="PDK_ROOT"):
        pump.standard_cells()
    with pytest.raises(ValueError, match="PDK_ROOT"):
        pump.offset_deck(ENV, 0.9, [0.0], "gain", pump.OFFSET_CYCLES)
