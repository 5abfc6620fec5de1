import importlib
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from model import equations, fit  # noqa: E402

RAMP_FIGURES = ("ramp_slips", "ramp_band_changes", "ramp_vctrl_min_v", "ramp_vctrl_max_v", "ramp_spacing_deg")


def optional(name, function):
    # a part of the model that is not built yet leaves its figures out and says so
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        return None
    return getattr(module, function, None)


def loop_figures(params):
    temp = params["temp"]
    rows = equations.bands_at_lock(params, temp)
    for row in rows:
        print(f"info: band {row['band']:2d}: lock at {row['vctrl']:.3f} V, kvco {row['kvco'] / 1e6:.0f} MHz/V, "
              f"Icp {row['icp'] * 1e6:.1f} uA, C2 {row['c2'] * 1e12:.3f} pF, "
              f"unity gain {row['unity'] / 1e6:.2f} MHz, bandwidth {row['bandwidth'] / 1e6:.2f} MHz, "
              f"margin {row['margin']:.1f} deg")
    print(f"info: phase-domain loop at {temp:g} C, each band with the pump current and vctrl node at its own lock "
          f"voltage ({' '.join(f'{volts:g}' for volts in params['grid_v'])} V grid), {len(rows)} bands lock at "
          f"{equations.TARGET / 1e9:.1f} GHz within {equations.VCTRL_LOW} to {equations.VCTRL_HIGH} V")
    print("info: bandwidth and margin are model figures: phase-domain equations on parameters fitted to schematic runs")
    for name, value in equations.summary(rows).items():
        spicerun.figure(name, value)


def jitter(env, params):
    estimate = optional("model.jitter", "jitter_estimate")
    if estimate is None:
        print("info: jitter_ps left out: the jitter estimate (model.jitter) is not built yet")
        return
    result = estimate(env, params, env["dir"])
    for name, value in result["contributors"].items():
        print(f"info: jitter estimate, {name} {value:.4f} ps rms")
    print("info: jitter_ps is a model estimate from .noise and the impulse sensitivity function, 10 kHz to 62.5 MHz "
          "at the I output, not the jitter of a noise run")
    spicerun.figure("jitter_ps", result["total_ps"])


def behavioural(env, params):
    runs = optional("model.behavioural", "corner_runs")
    if runs is None:
        print("info: lock_us and the ramp figures left out: the behavioural loop (model.behavioural) is not built yet")
        return
    result = runs(params, env["dir"])[0]
    print("info: lock_us and the ramp figures are model figures from the behavioural loop in ngspice")
    for name in ("lock_us",) + RAMP_FIGURES:
        spicerun.figure(name, result[name])


def model_stage(env):
    spicerun.announce(env, fit.cells(env))
    params = fit.fit(env)
    (env["dir"] / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    loop_figures(params)
    jitter(env, params)
    behavioural(env, params)


def loop_stage(env):
    spicerun.announce(env, fit.cells(env))
    params = fit.fit(env, loop_only=True)
    stage = optional("loop", "stage")
    if stage is None:
        raise spicerun.SimulationError("the loop bench stage (benches/loop.py stage) is not available")
    stage(env, params)


def main():
    stages = {"model": model_stage, "loop": loop_stage}
    if len(sys.argv) != 2 or sys.argv[1] not in stages:
        spicerun.fail("usage: model.py model|loop")
    stages[sys.argv[1]](spicerun.environment())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        spicerun.fail(str(error))
    except (ImportError, AttributeError) as error:
        spicerun.fail(f"a block fit the model needs is missing: {error}")
