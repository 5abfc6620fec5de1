import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import fit, params

KNOWN = {"vco_ftop_hz": 4.45e9, "vco_kband": 0.0131, "vco_kv1": 0.108, "vco_kv2": -0.004, "vco_vmid": 0.9,
         "vco_tc": -7e-5}


def grid():
    bands, volts = np.meshgrid([0, 8, 16, 24, 31], [0.4, 0.9, 1.4], indexing="ij")
    return bands.ravel(), volts.ravel()


# oscillator equation

def test_oscillator_recovers_known_parameters():
    bands, volts = grid()
    result = fit.fit_oscillator(bands, volts, fit.oscillator_model(KNOWN, bands, volts))
    for key in ("vco_ftop_hz", "vco_kband", "vco_kv1"):
        assert result[key] == pytest.approx(KNOWN[key], rel=0.01)
    assert result["vco_kv2"] == pytest.approx(KNOWN["vco_kv2"], abs=1e-4)
    assert result["worst_error"] < 1e-6


def test_oscillator_band_order_matters():
    bands, volts = grid()
    frequencies = fit.oscillator_model(KNOWN, bands, volts)
    result = fit.fit_oscillator(31 - bands, volts, frequencies)
    assert result["vco_kband"] < 0


def test_oscillator_fails_on_garbled_input():
    bands, volts = grid()
    frequencies = fit.oscillator_model(KNOWN, bands, volts)
    with pytest.raises(ValueError):
        fit.fit_oscillator(bands, volts[:-1], frequencies)
    with pytest.raises(ValueError):
        fit.fit_oscillator(bands, volts, np.where(bands == 8, np.nan, frequencies))
    with pytest.raises(ValueError):
        fit.fit_oscillator(bands, volts, -frequencies)
    with pytest.raises(ValueError):
        fit.fit_oscillator(None, volts, frequencies)
    with pytest.raises(ValueError):
        fit.fit_oscillator([16, 16, 16], [0.4, 0.9, 1.4], frequencies[:3])


# temperature coefficient

def test_temperature_recovers_known_coefficient():
    temps = [-40.0, 27.0, 125.0]
    values = [2e-4 * (1 + 2e-3 * (temp - 27)) for temp in temps]
    for anchor in temps:
        base, tc = fit.fit_temperature(temps, values, anchor)
        assert base == pytest.approx(2e-4, rel=0.01)
        assert tc == pytest.approx(2e-3, rel=0.01)


def test_temperature_line_passes_through_the_anchor():
    temps = [-40.0, 27.0, 125.0]
    values = [1.0, 1.2, 1.3]
    base, tc = fit.fit_temperature(temps, values, 125.0)
    assert base * (1 + tc * (125 - 27)) == pytest.approx(1.3, rel=1e-9)


def test_temperature_fails_without_anchor_or_spread():
    with pytest.raises(ValueError):
        fit.fit_temperature([-40.0, 125.0], [1.0, 1.1], 27.0)
    with pytest.raises(ValueError):
        fit.fit_temperature([27.0], [1.0], 27.0)
    with pytest.raises(ValueError):
        fit.fit_temperature([27.0, 125.0], [1.0], 27.0)


# loop filter

def admittance(frequency, resistance, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + 1 / (resistance + 1 / (s * c1))


def test_filter_recovers_known_values():
    frequency = np.logspace(3, 9, 25)
    resistance, c1, c2 = fit.fit_filter(frequency, admittance(frequency, 9.2e3, 28.8e-12, 0.53e-12))
    assert resistance == pytest.approx(9.2e3, rel=0.01)
    assert c1 == pytest.approx(28.8e-12, rel=0.01)
    assert c2 == pytest.approx(0.53e-12, rel=0.01)


def test_filter_fails_on_wrong_or_missing_data():
    frequency = np.logspace(3, 9, 25)
    with pytest.raises(ValueError):
        fit.fit_filter(frequency, 1 / (1e3 + 1 / (2j * np.pi * frequency * 1e-12)) * 0 + 1e-3)
    with pytest.raises(ValueError):
        fit.fit_filter(frequency, admittance(frequency, 9.2e3, 28.8e-12, 0.53e-12)[:-1])
    with pytest.raises(ValueError):
        fit.fit_filter(frequency[:2], admittance(frequency[:2], 9.2e3, 28.8e-12, 0.53e-12))


# edges and pulses

def square(time, period, delay, duty=0.5):
    return np.where(((time - delay) / period) % 1 < duty, 1.8, 0.0)


def test_pulses_pair_each_rise_with_its_fall():
    time = np.arange(0, 40e-9, 1e-12)
    rises, falls = fit.pulses(time, square(time, 8e-9, 1e-9, 0.03), 0.9)
    assert np.mean(falls - rises) == pytest.approx(0.24e-9, rel=0.01)
    with pytest.raises(ValueError):
        fit.pulses(time, np.zeros_like(time), 0.9)


def test_edge_delay_of_a_known_shift():
    time = np.arange(0, 20e-9, 1e-12)
    cause = square(time, 500e-12, 0.0)
    effect = square(time, 500e-12, 120e-12)
    delay, spread = fit.edge_delays(time, cause, effect, 0.9)
    assert delay == pytest.approx(120e-12, rel=0.01)
    assert spread < 2e-12
    # both cause edges count: the falling edge 250 ps in lies closer
    delay, _ = fit.edge_delays(time, cause, square(time, 500e-12, 300e-12), 0.9, ("rise", "fall"))
    assert delay == pytest.approx(50e-12, rel=0.01)
    with pytest.raises(ValueError):
        fit.edge_delays(time, cause, np.zeros_like(time), 0.9)


def test_detector_reset_from_each_branch_charge(tmp_path, monkeypatch, capsys):
    # up conducts 300 ps at 200 uA and down 500 ps at 180 uA around the edge at 10 ns, outside the window a
    # pulse that must not count
    time = np.arange(0, 14.05e-9, 1e-12)
    up = np.where((time >= 10e-9) & (time < 10.3e-9), 200e-6, 0.0) + np.where(time < 2.2e-9, 200e-6, 0.0)
    down = -np.where((time >= 10e-9) & (time < 10.5e-9), 180e-6, 0.0)
    monkeypatch.setattr(fit, "standard_cells", lambda: Path("cells.spice"))
    monkeypatch.setattr(fit.spicerun, "run", lambda *args: "")
    env = {"vdd": 1.8, "dir": tmp_path, "header": "header.spice", "netlist": "cells.spice"}
    for first, second in ((up, down), (down, up)):
        table = ["time i(vhold_up) i(vhold_down) v(up) v(dn)"]
        table += [f"{t:.6e} {u:g} {d:g} 0 0" for t, u, d in zip(time, first, second)]
        (tmp_path / "pfd.txt").write_text("\n".join(table) + "\n")
        if first is up:
            result = fit.measure_pfd(env, 0.9, 200e-6, 180e-6)
            assert result["pfd_reset_s"] == pytest.approx(400e-12, rel=0.01)
        else:
            # branches swapped: each reads no charge in the right direction
            with pytest.raises(ValueError):
                fit.measure_pfd(env, 0.9, 200e-6, 180e-6)


# corrector trim

def test_trim_recovers_slope_and_offset():
    codes = [0, 8, -8]
    slope, intercept = fit.fit_trim(codes, [1.2 - 0.37 * code for code in codes])
    assert slope == pytest.approx(-0.37, rel=0.01)
    assert intercept == pytest.approx(1.2, rel=0.01)


def test_trim_fails_on_one_code_or_no_change():
    with pytest.raises(ValueError):
        fit.fit_trim([0, 0], [1.0, 1.0])
    with pytest.raises(ValueError):
        fit.fit_trim([0, 8], [1.0, 1.0])
    with pytest.raises(ValueError):
        fit.fit_trim([0, 8], [1.0])


# netlist reading

def test_subcircuit_ports_and_instances(tmp_path):
    path = tmp_path / "level.spice"
    path.write_text(".subckt top vdd vss a\n* comment\nx1 vdd vss a\n+ b cell w=1\n.ends top\n")
    ports, instances = fit.subcircuit(path, "top")
    assert ports == ["vdd", "vss", "a"]
    assert instances == [("x1", ["vdd", "vss", "a", "b"], "cell")]
    with pytest.raises(ValueError):
        fit.subcircuit(path, "other")


def test_code_bits_signed():
    assert fit.code_bits(5) == {"cp0": 1, "cp1": 0, "cp2": 1, "cp3": 0, "cn0": 0, "cn1": 0, "cn2": 0, "cn3": 0}
    assert fit.code_bits(-8)["cn3"] == 1 and fit.code_bits(-8)["cp3"] == 0
    with pytest.raises(ValueError):
        fit.code_bits(16)


def test_start_set_has_every_key_once():
    assert set(fit.START) == set(params.KEYS + params.GRIDS)
    assert math.isclose(fit.START["vco_vmid"], 0.9)


# feedback path

def chain_table(delays):
    time = np.arange(0, 40e-9, 1e-12)
    tank = 0.3 * np.sin(2 * np.pi * 4e9 * time)
    table = {"time": time, "v(ckp)": 0.9 + tank, "v(ckn)": 0.9 - tank}

    def square(frequency, shift, high=1.8):
        return high / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * frequency * (time - shift))))

    total = delays[0]
    pair = square(2e9, total) - 0.9
    table["v(xqgen.ip)"], table["v(xqgen.in)"] = pair, -pair
    total += delays[1]
    feed = square(2e9, total) - 0.9
    table["v(xqgen.i_p)"], table["v(xqgen.i_n)"] = feed, -feed
    total += delays[2]
    table["v(fbck)"] = square(2e9, total)
    frequency = 1e9
    for node, delay in zip(("v(xdivider.d2)", "v(xdivider.d4)", "v(xdivider.d8)", "v(fb)"), delays[3:]):
        total += delay
        table[node] = square(frequency, total)
        frequency /= 2
    return table, total


STAGES = [("x1", ["vdd", "vss", "ck", "vdd", "d2", "d2b"], "tspc"), ("x2", ["vdd", "vss", "d2", "vdd", "d4", "d4b"], "tspc"),
          ("x3", ["vdd", "vss", "d4", "vdd", "d8", "d8b"], "tspc"), ("x4", ["vdd", "vss", "d8", "vdd", "fb", "fbb"], "tspc")]


def test_feedback_delay_adds_the_stages(capsys):
    delays = (35e-12, 80e-12, 150e-12, 130e-12, 150e-12, 155e-12, 140e-12)
    table, total = chain_table(delays)
    result = fit.feedback_delay(table, ["ip", "in"], ["i_p", "i_n"], STAGES, 0.9)
    assert result == pytest.approx(total, rel=0.01)
    assert result == pytest.approx(sum(delays), rel=0.01)


def test_feedback_delay_reads_a_slow_driver_and_flop(capsys):
    # the fbck driver is slower than the 250 ps between its input edges, and the first flop than half its clock
    delays = (35e-12, 80e-12, 260e-12, 300e-12, 150e-12, 155e-12, 140e-12)
    table, total = chain_table(delays)
    assert fit.feedback_delay(table, ["ip", "in"], ["i_p", "i_n"], STAGES, 0.9) == pytest.approx(total, rel=0.01)
    assert "fbck driver 260" in capsys.readouterr().out


def test_toggle_error_of_a_divider():
    time = np.arange(0, 40e-9, 1e-12)
    clock = square(time, 500e-12, 0.0)
    assert fit.toggle_error(time, clock, square(time, 1e-9, 150e-12), 0.9) < 0.01
    # a fall 100 ps early, as from unequal rise and fall delays, moves each spacing by a fifth of the clock period
    assert fit.toggle_error(time, clock, square(time, 1e-9, 150e-12, 0.4), 0.9) == pytest.approx(0.2, abs=0.01)
    # a divide-by-3 output has its edges 1.5 clock periods apart
    assert fit.toggle_error(time, clock, square(time, 1.5e-9, 150e-12), 0.9) == pytest.approx(0.5, abs=0.01)


def test_toggle_error_finds_a_missed_edge_early_or_late():
    time = np.arange(0, 40e-9, 1e-12)
    clock = square(time, 500e-12, 0.0)
    good = square(time, 1e-9, 150e-12)
    for start, stop in ((5e-9, 6e-9), (33e-9, 34e-9)):
        held = np.where((time >= start) & (time < stop), good[np.searchsorted(time, start)], good)
        assert fit.toggle_error(time, clock, held, 0.9) > 0.4


def test_toggle_error_fails_without_edges():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(ValueError):
        fit.toggle_error(time, square(time, 500e-12, 0.0), np.zeros_like(time), 0.9)
    with pytest.raises(ValueError):
        fit.toggle_error(time, square(time, 500e-12, 0.0), square(time, 1e-9, 0.0)[:-1], 0.9)


def test_feedback_delay_fails_on_a_stage_it_cannot_match():
    table, _ = chain_table((110e-12, 80e-12, 90e-12, 130e-12, 150e-12, 155e-12, 140e-12))
    with pytest.raises(ValueError):
        fit.feedback_delay(table, ["ip", "in"], ["i_p", "i_n"], STAGES, 0.9)
    # a second flop that divides by 3
    table, _ = chain_table((35e-12, 80e-12, 90e-12, 130e-12, 150e-12, 155e-12, 140e-12))
    table["v(xdivider.d4)"] = square(table["time"], 3e-9, 300e-12)
    with pytest.raises(ValueError, match="flop 2 does not divide"):
        fit.feedback_delay(table, ["ip", "in"], ["i_p", "i_n"], STAGES, 0.9)
    table, _ = chain_table((35e-12, 80e-12, 90e-12, 130e-12, 150e-12, 155e-12, 140e-12))
    del table["v(fb)"]
    with pytest.raises(KeyError):
        fit.feedback_delay(table, ["ip", "in"], ["i_p", "i_n"], STAGES, 0.9)


# parameter files

TREE = Path(__file__).resolve().parent / "cases" / "params_tree"


def fitted(root=TREE):
    return {**fit.START, params.HASH: params.netlist_hash(root)}


def test_parameter_file_round_trip(tmp_path):
    source = tmp_path / "fitted.json"
    target = tmp_path / "tt.json"
    source.write_text(json.dumps(fitted()))
    params.write(source, target, "make params", TREE)
    text = target.read_text()
    assert text.splitlines()[1].strip().startswith('"generated": "by `make params`')
    assert params.load(target, TREE) == fitted()


def test_netlist_hash_follows_every_netlist(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    first = params.netlist_hash(tree)
    assert first == params.netlist_hash(TREE)
    assert len(first) == 64
    for name in ("build/inverter.spice", "build/follower.spice", "spice/chain.spice"):
        path = tree / name
        kept = path.read_text()
        path.write_text(kept + "R9 a b 1k\n")
        assert params.netlist_hash(tree) != first
        path.write_text(kept)
    assert params.netlist_hash(tree) == first

    # a netlist under another name, and one more level, change it too
    (tree / "spice" / "chain.spice").rename(tree / "spice" / "chain2.spice")
    assert params.netlist_hash(tree) != first
    (tree / "spice" / "chain2.spice").rename(tree / "spice" / "chain.spice")
    (tree / "spice" / "extra.spice").write_text("* empty level\n")
    assert params.netlist_hash(tree) != first


def test_netlist_hash_ignores_the_schematic_path(tmp_path):
    # xschem writes the schematic's folder into the first line, which differs from one checkout to the next
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    path = tree / "build" / "inverter.spice"
    path.write_text(f"** sch_path: {tmp_path}/xschem/inverter.sch\n" + path.read_text() + "\n* end\n")
    assert params.netlist_hash(tree) == params.netlist_hash(TREE)


def test_changed_netlist_fails_the_load(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(fitted(tree)))
    assert params.load(path, tree)[params.HASH] == params.netlist_hash(TREE)
    cell = tree / "build" / "follower.spice"
    cell.write_text(cell.read_text().replace("L=1 W=2", "L=1 W=2.5"))
    with pytest.raises(ValueError, match="other netlists"):
        params.load(path, tree)
    with pytest.raises(ValueError, match="other netlists"):
        params.write(path, tmp_path / "out.json", "make params", tree)
    assert not (tmp_path / "out.json").exists()


def test_missing_netlist_or_cell_list_fails_the_load(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(fitted(tree)))
    (tree / "build" / "inverter.spice").unlink()
    with pytest.raises(ValueError, match="inverter"):
        params.load(path, tree)
    shutil.copytree(TREE, tree, dirs_exist_ok=True)
    (tree / "signoff" / "twiq.toml").write_text("[library]\n")
    with pytest.raises(ValueError, match="cell list"):
        params.load(path, tree)


def test_parameter_file_without_hash_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(fit.START))
    with pytest.raises(ValueError, match="no netlists_sha256"):
        params.load(path, TREE)
    path.write_text(json.dumps({**fit.START, params.HASH: "abc"}))
    with pytest.raises(ValueError, match="sha256"):
        params.load(path, TREE)


def test_parameter_file_fails_when_garbled_or_short(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"corner": "tt",')
    with pytest.raises(ValueError):
        params.load(path, TREE)
    short = fitted()
    del short["icp_a"]
    path.write_text(json.dumps(short))
    with pytest.raises(ValueError):
        params.load(path, TREE)
    for key, value in (("icp_a", "200u"), ("grid_v", [0.4, 0.9, 0.65, 1.15, 1.4]), ("c2_grid_f", [1e-12] * 4),
                       ("icp_up_grid_a", [2e-4, 2e-4, float("nan"), 2e-4, 2e-4]), ("icp_down_grid_a", 2e-4),
                       ("c2_grid_f", [1e-12, 1e-12, 0.0, 1e-12, 1e-12])):
        path.write_text(json.dumps({**fitted(), key: value}))
        with pytest.raises(ValueError):
            params.load(path, TREE)
    with pytest.raises(ValueError):
        params.load(tmp_path / "missing.json", TREE)


# detector reset from charge

def test_window_charge_of_a_known_pulse():
    time = np.arange(0, 16e-9, 5e-12)
    current = np.where((time >= 10e-9) & (time < 10.3e-9), 200e-6, 0.0)
    assert fit.window_charge(time, current, 6e-9, 14e-9) == pytest.approx(60e-15, rel=0.02)
    assert fit.window_charge(time, -current, 6e-9, 14e-9) == pytest.approx(-60e-15, rel=0.02)
    assert fit.window_charge(time, current, 6e-9, 9e-9) == 0.0
    assert fit.window_charge(time, np.full_like(time, 1e-6), 6.0025e-9, 14e-9) == pytest.approx(7.9975e-15)


def test_window_charge_fails_outside_the_record_or_on_bad_input():
    time = np.arange(0, 16e-9, 5e-12)
    with pytest.raises(ValueError):
        fit.window_charge(time, np.zeros_like(time), 6e-9, 17e-9)
    with pytest.raises(ValueError):
        fit.window_charge(time, np.zeros_like(time), 14e-9, 6e-9)
    with pytest.raises(ValueError):
        fit.window_charge(time, np.zeros(10), 6e-9, 14e-9)
    with pytest.raises(ValueError):
        fit.window_charge(time, np.full_like(time, np.nan), 6e-9, 14e-9)


def test_reset_time_is_each_branch_charge_over_its_current():
    up, down, reset = fit.reset_time(60e-15, 90e-15, 200e-6, 180e-6)
    assert up == pytest.approx(300e-12)
    assert down == pytest.approx(500e-12)
    assert reset == pytest.approx(400e-12)
    assert fit.reset_time(90e-15, 60e-15, 180e-6, 200e-6)[:2] == pytest.approx((500e-12, 300e-12))
    for values in ((0.0, 60e-15, 2e-4, 2e-4), (60e-15, -1e-15, 2e-4, 2e-4), (60e-15, 60e-15, 0.0, 2e-4),
                   (60e-15, 60e-15, 2e-4, float("nan")), (None, 60e-15, 2e-4, 2e-4)):
        with pytest.raises(ValueError):
            fit.reset_time(*values)


def test_decks_fail_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT is unset"):
        fit.header({"header": "header.spice", "netlist": "cells.spice"}, "detector reset", cells=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="no standard cell netlist"):
        fit.standard_cells()


def test_pair_skews_of_a_late_ib_and_an_early_qb():
    # Ib 1 ps late moves Q->Ib up and Ib->Qb down by 0.72 deg; Qb 0.5 ps early moves Ib->Qb down and Qb->I up
    intervals = [90.0, 90.72, 90.0 - 0.72 - 0.36, 90.36]
    skew_i, skew_q = fit.pair_skews_ps(intervals)
    assert skew_i == pytest.approx(1.0)
    assert skew_q == pytest.approx(-0.5)
    assert fit.pair_skews_ps([90.0] * 4) == pytest.approx((0.0, 0.0))


def test_pair_skews_follow_the_clock_frequency():
    intervals = [90.0, 90.72, 89.28, 90.0]
    assert fit.pair_skews_ps(intervals, 1e9)[0] == pytest.approx(2.0)


@pytest.mark.parametrize("intervals", [[90.0, 90.0, 90.0], [90.0, 90.0, 90.0, 91.0], [90.0, 90.0, math.nan, 90.0],
                                       [180.0, 0.0, 180.0, 0.0], None, ["a", "b", "c", "d"]])
def test_pair_skews_fail_on_garbled_intervals(intervals):
    with pytest.raises(ValueError):
        fit.pair_skews_ps(intervals)


def test_model_bench_drives_every_qgen_port():
    ports, _, _, _ = fit.qgen_chain()
    assert set(fit.PAIR_TRIMS) <= set(ports)
    assert all(port in fit.QGEN_NETS for port in ports)


def test_sensor_and_pair_values_come_from_the_block_fits():
    values = fit.sensor_and_pair_values({"quadrature": 0.04, "i_pair": -0.06, "q_pair": 0.02}, {"step_ps": 0.27,
                                                                                              "skew_ps": 0.1,
                                                                                              "skew_i_ps": 0.3,
                                                                                              "skew_q_ps": -0.1})
    assert values == {"sensor_offset_deg": 0.04, "sensor_offset_i_ps": -0.06, "sensor_offset_q_ps": 0.02,
                      "pair_step_ps": 0.27, "pair_skew_i_ps": 0.3, "pair_skew_q_ps": -0.1}


GOOD_OFFSETS = {"quadrature": 0.04, "i_pair": -0.06, "q_pair": 0.02}
GOOD_TRIM = {"step_ps": 0.27, "skew_ps": 0.0, "skew_i_ps": 0.1, "skew_q_ps": -0.1}


@pytest.mark.parametrize("offsets,trim", [({"quadrature": 0.04, "i_pair": -0.06}, GOOD_TRIM),
                                          (GOOD_OFFSETS, {}),
                                          ({**GOOD_OFFSETS, "quadrature": "x"}, GOOD_TRIM),
                                          ({**GOOD_OFFSETS, "i_pair": math.nan}, GOOD_TRIM),
                                          (GOOD_OFFSETS, {**GOOD_TRIM, "step_ps": -0.27}),
                                          (GOOD_OFFSETS, {"step_ps": 0.27, "skew_i_ps": 0.1}),
                                          (GOOD_OFFSETS, {**GOOD_TRIM, "skew_q_ps": math.inf}),
                                          (None, GOOD_TRIM)])
def test_sensor_and_pair_values_fail_on_garbled_fits(offsets, trim):
    assert fit.sensor_and_pair_values(GOOD_OFFSETS, GOOD_TRIM)["pair_skew_q_ps"] == -0.1
    with pytest.raises(ValueError):
        fit.sensor_and_pair_values(offsets, trim)


def offsets_file(folder, data):
    path = folder / "sensor_offsets.json"
    path.write_text(json.dumps(data))
    return path


def test_sensor_offsets_from_their_file(tmp_path):
    path = offsets_file(tmp_path, {"source": "sensor fit case at tt", "tt": {"quadrature": -0.05, "i_pair": 0.27,
                                                                             "q_pair": 0.65}})
    offsets, source = fit.sensor_offsets("tt", path)
    assert offsets == {"quadrature": -0.05, "i_pair": 0.27, "q_pair": 0.65}
    assert source == "sensor fit case at tt"


def test_sensor_offsets_are_zero_without_their_file(tmp_path):
    offsets, source = fit.sensor_offsets("tt", tmp_path / "none.json")
    assert offsets == {"quadrature": 0.0, "i_pair": 0.0, "q_pair": 0.0} and source is None


@pytest.mark.parametrize("data", [{"source": "x", "ss": {"quadrature": 0.1, "i_pair": 0.2, "q_pair": 0.3}},
                                  {"source": "x", "tt": {"quadrature": 0.1, "i_pair": 0.2}},
                                  {"source": "x", "tt": {"quadrature": "0.1", "i_pair": 0.2, "q_pair": 0.3}},
                                  {"source": "x", "tt": {"quadrature": 0.1, "i_pair": math.nan, "q_pair": 0.3}},
                                  {"tt": {"quadrature": 0.1, "i_pair": 0.2, "q_pair": 0.3}},
                                  {"source": "", "tt": {"quadrature": 0.1, "i_pair": 0.2, "q_pair": 0.3}},
                                  [1, 2, 3]])
def test_sensor_offsets_fail_on_a_garbled_file(tmp_path, data):
    with pytest.raises(ValueError):
        fit.sensor_offsets("tt", offsets_file(tmp_path, data))


def test_sensor_offsets_fail_on_text_that_is_not_json(tmp_path):
    path = tmp_path / "sensor_offsets.json"
    path.write_text("tt quadrature 0.1")
    with pytest.raises(ValueError):
        fit.sensor_offsets("tt", path)


def test_model_fit_takes_the_pair_step_by_name_and_the_offsets_from_their_file(tmp_path, monkeypatch):
    import sys
    import types

    calls = []
    pair = types.ModuleType("pair")
    pair.trim_fit = lambda env, folder: calls.append(folder) or {"step_ps": 0.25, "skew_ps": 0.0, "skew_i_ps": 0.5,
                                                                 "skew_q_ps": -0.5}
    monkeypatch.setitem(sys.modules, "pair", pair)
    path = offsets_file(tmp_path, {"source": "sensor fit case", "ss": {"quadrature": 0.1, "i_pair": 0.2,
                                                                       "q_pair": -0.3}})
    values = fit.measure_sensor_and_pairs({"dir": tmp_path, "corner": "ss"}, path)
    assert values == {"sensor_offset_deg": 0.1, "sensor_offset_i_ps": 0.2, "sensor_offset_q_ps": -0.3,
                      "pair_step_ps": 0.25, "pair_skew_i_ps": 0.5, "pair_skew_q_ps": -0.5}
    assert calls == [tmp_path / "blocks"]

    values = fit.measure_sensor_and_pairs({"dir": tmp_path, "corner": "ss"}, tmp_path / "none.json")
    assert values["sensor_offset_q_ps"] == 0.0 and values["pair_step_ps"] == 0.25

    # without the function the fit fails instead of keeping the start value
    del pair.trim_fit
    with pytest.raises(AttributeError):
        fit.measure_sensor_and_pairs({"dir": tmp_path, "corner": "ss"}, path)
