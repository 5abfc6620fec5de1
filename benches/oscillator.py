import numpy as np

import measure
import spicerun

CELLS = ["vco", "bias", "vref", "div2"]
BANDS = 32
STEP = 4e-12
SETTLE = 0.3e-9
STOP = 1.05e-9
KICK = 10.5e-3
KICK_TIMING = "10p 10p 10p 100p"
# amplitude windows for sizing the next kick, each longer than one cycle
EARLY = (0.15e-9, 0.5e-9)
LATE = 0.35e-9

# pi model of the off-chip coil: 2 nH, Q = 10 at 4 GHz, 50 fF each end
COIL = """lcoil lp coil 2n
rcoil coil ln 5.03
clp lp vss 50f
cln ln vss 50f"""

# the divider loads the tank; its outputs see about the corrector's input
DIVIDER = """xdivider vdd_divider vss lp ln ip in qp qn ibias_div div2
cip ip vss 20f
cin in vss 20f
cqp qp vss 20f
cqn qn vss 20f"""


def control(name, level, vdd):
    return f"v{name} {name}_drive vss {vdd if level else 0}\nr{name} {name}_drive {name} 1k"


def band_sources(band, vdd):
    return "\n".join(control(f"band{bit}", band >> bit & 1, vdd) for bit in range(5))


def band_alters(band, vdd):
    return "\n".join(f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5))


def tank(band, vdd, shorted=False):
    lines = ["xvco vdd_vco vss lp ln vctrl band4 band3 band2 band1 band0 vvar2 vvar1 vvar0 nbias vco",
             DIVIDER, band_sources(band, vdd)]
    if shorted:
        # the tank is shorted so the run needs no 4 GHz steps, and the varactors keep their operating point
        lines.append("vtank lp ln 0")
    else:
        # a differential current kick starts the tank from its balanced operating point
        lines += [COIL, f"ikick ln lp pulse(0 {KICK} {KICK_TIMING})"]
    return "\n".join(lines)


def point_lines(band, vctrl, vdd, stop, output):
    # the next kick is scaled by how far this tank's amplitude moved, so each run starts near its own
    # amplitude and settles in a few cycles; the points are ordered so that neighbours differ by one step
    return [band_alters(band, vdd), f"alter vcontrol dc={vctrl:.5f}",
            f"alter @ikick[pulse] = [ 0 $kick {KICK_TIMING} ]",
            f"tran {STEP} {stop} 0 {STEP}",
            "let difference = v(lp) - v(ln)",
            f"meas tran early pp difference from={EARLY[0]} to={EARLY[1]}",
            f"meas tran late pp difference from={stop - LATE} to={stop}",
            "let next = $kick * late / early",
            "set kick = \"$&next\"",
            *([f"wrdata {output} v(lp) v(ln) i(vcore)"] if output else []),
            "destroy all"]


def deck(env, points, title, stop=STOP):
    vdd = env["vdd"]
    lines = [f"oscillator: {title}", spicerun.includes(env), ".options method=trap",
             f"vsupply vdd vss {vdd}", "vground vss 0 0", "vcore vdd vdd_vco 0", "vdivider vdd vdd_divider 0",
             "vcontrol vctrl vss 0.9",
             "xbias vdd vss nbias pbias ibias_cp ibias_div bias",
             "xpump_bias ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2",
             "xvref vdd vss vctrl preset presetb vpre vlo vhi vvar2 vvar1 vvar0 vref",
             control("preset", 0, vdd), control("presetb", 1, vdd),
             tank(points[0][0], vdd),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", f"wrdata {title}_supply.txt i(vsupply) i(vcore) i(vdivider)",
             "save v(lp) v(ln) i(vcore)", f"set kick = {KICK}"]

    # warm-up run of the first point, to size its kick
    lines += point_lines(*points[0], vdd, stop, None)
    for index, (band, vctrl) in enumerate(points):
        lines += point_lines(band, vctrl, vdd, stop, f"{title}_{index}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reading(path, settle=0.0):
    table = measure.load_table(path)
    missing = [name for name in ("v(lp)", "v(ln)", "i(vcore)") if name not in table]
    if missing:
        raise ValueError(f"{path} lacks " + " ".join(missing))
    settled = table["time"] >= settle
    if np.count_nonzero(settled) < 2:
        raise ValueError(f"{path} ends before {settle * 1e9:.2f} ns")
    difference = table["v(lp)"][settled] - table["v(ln)"][settled]
    return {"f": measure.frequency(table["time"][settled], difference, 0.0),
            "amplitude": (difference.max() - difference.min()) / 2,
            "current": float(np.mean(table["i(vcore)"][settled]))}


def sweep(env, points, title, settle=SETTLE, stop=STOP):
    spicerun.run(deck(env, points, title, stop), title, env["dir"])
    results = []
    for index, (band, vctrl) in enumerate(points):
        try:
            row = reading(env["dir"] / f"{title}_{index}.txt", settle)
        except ValueError as error:
            raise ValueError(f"band {band} at {vctrl:.3f} V does not oscillate: {error}") from error
        results.append({"band": band, "vctrl": vctrl, **row})
    return results


def frequencies(env, points, title):
    return [row["f"] for row in sweep(env, points, title)]


def supply_currents(env, title):
    table = measure.load_table(env["dir"] / f"{title}_supply.txt")
    return {name: float(table[f"i({name})"][0]) for name in ("vsupply", "vcore", "vdivider")}
