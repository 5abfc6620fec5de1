import math
import os
import resource
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


FATAL = r"(?im)^.*\b(error|could not find|cannot open|no such file|aborted|singular matrix|timestep too small)\b.*$"
# an operating-point search that ngspice reports as completed, whose singular-matrix warnings it recovered from
RECOVERED = re.compile(r"(?m)^Note: Starting [^\n]*stepping\n(?:(?!Note: )[^\n]*\n)*?Note: [^\n]*stepping completed$")


def fatal_line(text):
    """The first line of an ngspice log that marks a failed run, or None. A singular matrix met inside an
    operating-point search that then completes is not one."""
    def recovered(match):
        return "\n".join(line for line in match.group(0).splitlines() if "singular matrix" not in line.lower())
    return re.search(FATAL, RECOVERED.sub(recovered, text))


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} names no file: {os.environ[name]}")
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
    }


def includes(env, levels=()):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels]
    return "\n".join(lines)


def announce(env, cells):
    sample = f", sample {env['seed']}" if env["seed"] else ""
    print(f"info: corner {env['corner']} ({env['vdd']} V, {env['temp']:g} C{sample}), cells {' '.join(cells)}")


def run(deck_text, name, folder, timeout=3600):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    log.write_text(text)

    # ngspice exits 0 after many errors, so its log is searched too
    fatal = fatal_line(text)
    if result.returncode != 0 or fatal:
        detail = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail.strip()} (log {log})")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"info: cpu {name} {cpu:.1f} s")
    return text


def echoed(text, name, count):
    """The count finite numbers that a deck echoed as 'name = ...'."""
    for line in text.splitlines():
        if line.startswith(name + " ="):
            values = [float(value) for value in line.split("=", 1)[1].split()]
            if len(values) == count and all(math.isfinite(value) for value in values):
                return values
    raise SimulationError(f"no {name} in the log")


def figure(name, value):
    if value is None or not (value == value) or value in (float("inf"), float("-inf")):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"info: failed: {message}", file=sys.stderr)
    sys.exit(1)
