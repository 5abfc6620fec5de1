import json
import math
import sys
from pathlib import Path

KEYS = ("corner", "vdd", "temp", "vco_ftop_hz", "vco_kband", "vco_kv1", "vco_kv2", "vco_vmid", "vco_tc", "icp_a",
        "icp_mismatch_a", "icp_tc", "r_ohm", "c1_f", "c2_f", "pfd_reset_s", "feedback_delay_s", "trim_deg_per_code",
        "trim_error_code0_deg", "trim_error_tc", "sensor_offset_deg", "preset_v", "window_low_v", "window_high_v")


def check(params):
    if not isinstance(params, dict):
        raise ValueError("parameters are not a JSON object")
    missing = [key for key in KEYS if key not in params]
    extra = [key for key in params if key not in KEYS and key != "generated"]
    if missing or extra:
        raise ValueError(f"parameter keys: missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'}")
    for key in KEYS[1:]:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{key} is not a finite number: {value!r}")
    if not isinstance(params["corner"], str):
        raise ValueError("corner is not a name")
    return {key: params[key] for key in KEYS}


def load(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read parameters from {path}: {error}") from error
    return check(params)


def write(source, target, command):
    params = load(source)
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
