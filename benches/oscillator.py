import numpy as np

import measure
import spicerun

CELLS = ["vco", "bias", "vref", "div2"]
BANDS = 32
STEP = 4e-12
SETTLE = 1.8e-9
STOP = 3.8e-9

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
        # a short current kick starts the tank from its balanced operating point
        lines += [COIL, "ikick vss lp pulse(0 8m 10p 10p 10p 100p)"]
    return "\n".join(lines)


def deck(env, points, title, settle=SETTLE, stop=STOP):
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
             "op", f"wrdata {title}_supply.txt i(vsupply) i(vcore) i(vdivider)"]
    for index, (band, vctrl) in enumerate(points):
        lines += [band_alters(band, vdd), f"alter vcontrol dc={vctrl:.5f}",
                  f"tran {STEP} {stop} {settle} {STEP}",
                  f"wrdata {title}_{index}.txt v(lp) v(ln) i(vcore)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reading(path):
    table = measure.load_table(path)
    missing = [name for name in ("v(lp)", "v(ln)", "i(vcore)") if name not in table]
    if missing:
        raise ValueError(f"{path} lacks " + " ".join(missing))
    difference = table["v(lp)"] - table["v(ln)"]
    return {"f": measure.frequency(table["time"], difference, 0.0),
            "amplitude": (difference.max() - difference.min()) / 2,
            "current": float(np.mean(table["i(vcore)"]))}


def sweep(env, points, title, settle=SETTLE, stop=STOP):
    spicerun.run(deck(env, points, title, settle, stop), title, env["dir"])
    results = []
    for index, (band, vctrl) in enumerate(points):
        try:
            row = reading(env["dir"] / f"{title}_{index}.txt")
        except ValueError as error:
            raise ValueError(f"band {band} at {vctrl:.3f} V does not oscillate: {error}") from error
        results.append({"band": band, "vctrl": vctrl, **row})
    return results


def frequencies(env, points, title):
    return [row["f"] for row in sweep(env, points, title)]


def supply_currents(env, title):
    table = measure.load_table(env["dir"] / f"{title}_supply.txt")
    return {name: float(table[f"i({name})"][0]) for name in ("vsupply", "vcore", "vdivider")}
