import json
import shutil
import subprocess
from pathlib import Path

import pytest

import logic
from model import params as parameter_sets
from spicerun import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
TREE = CASES / "params_tree"


def text(name):
    return (CASES / name).read_text()


def hashed(name, folder, root=TREE):
    # the case files carry no hash, so each is tied here to the netlists of the small tree
    data = json.loads(text(name))
    data[parameter_sets.HASH] = parameter_sets.netlist_hash(root)
    path = folder / name
    path.write_text(json.dumps(data))
    return path


def test_params_good(tmp_path):
    params = logic.load_params(hashed("logic_params_tt.json", tmp_path), "tt", TREE)
    assert params["vco_ftop_hz"] == 4.5e9
    assert params["trim_deg_per_code"] == 0.35


def test_params_missing_key(tmp_path):
    with pytest.raises(SimulationError, match="trim_deg_per_code"):
        logic.load_params(hashed("logic_params_missing.json", tmp_path), "tt", TREE)


def test_params_text_value(tmp_path):
    with pytest.raises(SimulationError, match="vco_kv1"):
        logic.load_params(hashed("logic_params_text.json", tmp_path), "tt", TREE)


def test_params_wrong_corner(tmp_path):
    with pytest.raises(SimulationError, match="corner"):
        logic.load_params(hashed("logic_params_tt.json", tmp_path), "ss", TREE)


def test_params_from_other_netlists(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(TREE, tree)
    path = hashed("logic_params_tt.json", tmp_path, tree)
    cell = tree / "build" / "inverter.spice"
    cell.write_text(cell.read_text() + "R9 a b 1k\n")
    with pytest.raises(SimulationError, match="other netlists"):
        logic.load_params(path, "tt", tree)


def test_params_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        logic.load_params(tmp_path / "none.json", "tt")


# the include must put each corner's values under its own index
def test_include_in_icarus(tmp_path):
    first = json.loads(text("logic_params_tt.json"))
    second = dict(first, corner="ss", vco_ftop_hz=4.25e9, trim_deg_per_code=-0.3)
    (tmp_path / "twiq_params.svh").write_text(logic.params_include([first, second]))
    names = ["string corner_name;"] + [f"real p_{key};" for key in logic.KEYS]
    (tmp_path / "top.sv").write_text(
        "module top;\n" + "\n".join(names) + '\n`include "twiq_params.svh"\n'
        'initial begin\n'
        '    load_corner(1);\n'
        '    $display("%s %0d %.4e %.3f", corner_name, CORNER_COUNT, p_vco_ftop_hz, p_trim_deg_per_code);\n'
        '    load_corner(0);\n'
        '    $display("%s %.4e %.3f", corner_name, p_vco_ftop_hz, p_trim_deg_per_code);\n'
        'end\nendmodule\n')
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "top.vvp"),
                    str(tmp_path / "top.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "top.vvp")], check=True, capture_output=True,
                            text=True).stdout.splitlines()
    assert output[0] == "ss 2 4.2500e+09 -0.300"
    assert output[1] == "tt 4.5000e+09 0.350"


def test_bench_good():
    assert logic.parse_bench(text("logic_bench_good.txt")) == 1


def test_bench_cut_short():
    with pytest.raises(SimulationError, match="3 checks"):
        logic.parse_bench(text("logic_bench_cut.txt"))


def test_bench_without_failures_line():
    with pytest.raises(SimulationError, match="failures"):
        logic.parse_bench(text("logic_bench_no_failures.txt"))


def test_bench_empty():
    with pytest.raises(SimulationError):
        logic.parse_bench("")


def test_reset_good():
    assert logic.parse_reset(text("logic_reset_good.txt")) == 2


def test_reset_missing_and_repeated():
    with pytest.raises(SimulationError):
        logic.parse_reset(text("logic_bench_good.txt"))
    with pytest.raises(SimulationError):
        logic.parse_reset(text("logic_reset_good.txt") * 2)


def test_bench_keys_are_parameter_keys():
    assert set(logic.KEYS) <= set(parameter_sets.KEYS)
    assert {"pair_step_ps", "pair_skew_i_ps", "pair_skew_q_ps", "sensor_offset_i_ps",
            "sensor_offset_q_ps"} <= set(logic.KEYS)


def test_bench_declares_every_key():
    bench = logic.BENCH.read_text()
    for key in logic.KEYS:
        assert f"p_{key}" in bench
