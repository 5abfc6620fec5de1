import hashlib
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

KEYS = ("corner", "vdd", "temp", "vco_ftop_hz", "vco_kband", "vco_kv1", "vco_kv2", "vco_vmid", "vco_tc", "icp_a",
        "icp_mismatch_a", "icp_tc", "r_ohm", "c1_f", "c2_f", "pfd_reset_s", "static_offset_s", "feedback_delay_s",
        "trim_deg_per_code", "trim_error_code0_deg", "trim_error_tc", "sensor_offset_deg", "preset_v",
        "window_low_v", "window_high_v", "pair_step_ps", "pair_skew_i_ps", "pair_skew_q_ps",
        "sensor_offset_i_ps", "sensor_offset_q_ps")
GRIDS = ("grid_v", "icp_up_grid_a", "icp_down_grid_a", "c2_grid_f")
HASH = "netlists_sha256"


def leaf_cells(root=ROOT):
    path = Path(root) / "signoff" / "twiq.toml"
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"no leaf cell list in {path}: {error}") from error
    if not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise ValueError(f"the leaf cell list in {path} is empty or not names")
    return sorted(cells)


def netlist_files(root=ROOT):
    root = Path(root)
    levels = sorted((root / "spice").glob("*.spice"))
    if not levels:
        raise ValueError(f"no netlist in {root / 'spice'}")
    return [root / "build" / f"{cell}.spice" for cell in leaf_cells(root)] + levels


def circuit_lines(text):
    # xschem heads each netlist with the path of its schematic, so comments and blank lines are left out and a
    # checkout in another folder hashes the same
    return "".join(line.rstrip() + "\n" for line in text.splitlines() if line.strip() and not line.startswith("*"))


def netlist_hash(root=ROOT):
    """sha256 over the circuit lines of every leaf cell's netlist and every level above, in a fixed order."""
    root = Path(root)
    digest = hashlib.sha256()
    for path in netlist_files(root):
        try:
            data = circuit_lines(path.read_text()).encode()
        except (OSError, UnicodeDecodeError) as error:
            raise ValueError(f"netlist {path} can't be read (make netlists): {error}") from error
        name = path.relative_to(root).as_posix().encode()
        digest.update(b"%d:%s:%d:" % (len(name), name, len(data)))
        digest.update(data)
    return digest.hexdigest()


def number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} is not a finite number: {value!r}")
    return value


def check(params):
    if not isinstance(params, dict):
        raise ValueError("parameters are not a JSON object")
    known = KEYS + GRIDS + (HASH,)
    missing = [key for key in known if key not in params]
    extra = [key for key in params if key not in known and key != "generated"]
    if missing or extra:
        raise ValueError(f"parameter keys: missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'}")
    for key in KEYS[1:]:
        number(key, params[key])
    if not isinstance(params["corner"], str):
        raise ValueError("corner is not a name")

    grids = {}
    for key in GRIDS:
        values = params[key]
        if not isinstance(values, list) or len(values) < 2:
            raise ValueError(f"{key} is not a list of two or more numbers")
        grids[key] = [number(key, value) for value in values]
    if len({len(values) for values in grids.values()}) != 1:
        raise ValueError("the vctrl grids differ in length")
    if any(high <= low for low, high in zip(grids["grid_v"], grids["grid_v"][1:])):
        raise ValueError("grid_v does not rise")
    if any(value <= 0 for key in GRIDS[1:] for value in grids[key]):
        raise ValueError("a pump current or node capacitance on the grid is not positive")

    stored = params[HASH]
    if not isinstance(stored, str) or len(stored) != 64 or any(char not in "0123456789abcdef" for char in stored):
        raise ValueError(f"{HASH} is not a sha256 in hex: {stored!r}")
    return {key: params[key] for key in known}


def load(path, root=ROOT):
    """A parameter set, refused unless it was fitted from the netlists now under root."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read parameters from {path}: {error}") from error
    if isinstance(params, dict) and HASH not in params:
        raise ValueError(f"{path} carries no {HASH}, so the netlists it was fitted from are unknown; "
                         f"run make params on the present design")
    params = check(params)
    present = netlist_hash(root)
    if params[HASH] != present:
        raise ValueError(f"{path} was fitted from other netlists (sha256 {params[HASH][:12]}) than the present "
                         f"build/*.spice and spice/*.spice (sha256 {present[:12]}); run make params on the present "
                         f"design")
    return params


def write(source, target, command, root=ROOT):
    params = load(source, root)
    text = json.dumps({"generated": f"by `{command}` from the model bench's block fits", **params}, indent=1)
    Path(target).write_text(text + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: params.py FITTED.json TARGET.json COMMAND", file=sys.stderr)
        sys.exit(2)
    try:
        write(*sys.argv[1:])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
