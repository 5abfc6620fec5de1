import math
import os
import re
from pathlib import Path

import numpy as np

import measure
import oscillator
import spicerun

CELLS = ["pfd", "cp", "lf", "bias", "vref", "vco", "div2", "comp"]

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
TARGET = 4.0e9
DIVIDE = 32
BANDS = oscillator.BANDS

KVCO_STEP = 0.05

PUMP_STEP = 10e-12
RELEASE = 5e-9
# the charge is read over the last cycle, by when it has settled to about 0.1 fC of its final value
OFFSET_CYCLES = 5
# runs near the static offset settle within two cycles of the release
SEARCH_CYCLES = 3
CHARGE_CYCLES = 1
ICP_DELAY = 0.5e-9
# 0.1 fC a cycle is about 0.5 ps of offset, enough to move the spur by 0.4 dB
CHARGE_TOLERANCE = 0.03e-15
SECANT_STEPS = 4

RIPPLE_STEP = 5e-12
# the spur is read over the last two cycles, after the first pulse's kick has died away
RIPPLE_CYCLES = 6
RIPPLE_WINDOW = 2
PROBE_SETTLE = 1e-9
PROBE_STOP = 2e-9

PRESET_CYCLES = 512
PRESET_SETTLE = 8
# vctrl is held here, but at ff a 2 ns step limit overflows the varactor model's cosh, so the step stays 0.5 ns.
# KLU overflows it too in the first step at ss with low R and C, so the preset deck uses the sparse solver
PRESET_STEP = 0.5e-9
FB_ERROR = 0.05

NODE_FREQUENCY = 100e6
LOW_FREQUENCY = 10e3
CLOCK_STATES = ("low", "high")


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is unset, so the sky130_fd_sc_hd SPICE library can't be found")
    return os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

def supplies(env):
    return f"""vsupply vdd vss {env['vdd']}
vground vss 0 0
vpfd vdd vdd_pfd 0
vpump vdd vdd_pump 0
vcore vdd vdd_vco 0
vdivider vdd vdd_divider 0"""


def references():
    return """xbias vdd vss nbias pbias ibias_cp ibias_div bias
xvref vdd vss vctrl preset presetb vpre vlo vhi vvar2 vvar1 vvar0 vref"""


def frame(env, title, band=None, shorted=False, preset=False, klu=True):
    vdd = env["vdd"]
    lines = [header(env, title, klu), supplies(env), references()]
    if band is not None:
        lines.append(oscillator.tank(band, vdd, shorted))
    lines += [oscillator.control("preset", preset, vdd), oscillator.control("presetb", not preset, vdd)]
    return "\n".join(lines)


def clock_phase(frequency, delay):
    return -90 - 360 * frequency * delay


def clock(name, node, frequency, delay, vdd):
    # a sine squared by four kit inverters gives real edges with no breakpoints, so the fb delay can be
    # set to a fraction of a picosecond
    return f"""v{name} {name}_sine vss sin({vdd / 2} {vdd / 2} {frequency} 0 0 {clock_phase(frequency, delay)})
r{name} {name}_sine {name}_in 100
x{name}1 {name}_in vss vss vdd vdd {name}_1 sky130_fd_sc_hd__inv_1
x{name}2 {name}_1 vss vss vdd vdd {name}_2 sky130_fd_sc_hd__inv_1
x{name}3 {name}_2 vss vss vdd vdd {name}_3 sky130_fd_sc_hd__inv_2
x{name}4 {name}_3 vss vss vdd vdd {node} sky130_fd_sc_hd__inv_2"""


def detector(env, delay, fb_frequency=REFERENCE, held=False):
    vdd = env["vdd"]
    if held:
        reset = oscillator.control("rst", 1, vdd)
    else:
        reset = f"vrst rst_drive vss pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 30e-12} 0)\nrrst rst_drive rst 1k"
    return f"""{clock('ref', 'ref', REFERENCE, 0, vdd)}
{clock('fb', 'fb', fb_frequency, delay, vdd)}
{reset}
xpfd vdd_pfd vss ref fb rst up upb dn dnb pfd
xcp vdd_pump vss up upb dn dnb vctrl ibias_cp cp"""


def header(env, title, klu=True):
    solver = " klu" if klu else ""
    return f"""pump bench: {title}
{spicerun.includes(env)}
.include {standard_cells()}
.options method=trap{solver}"""


def lock_point(env):
    middle = env["vdd"] / 2

    # band whose mid-range frequency is nearest the target
    coarse = [0, 8, 16, 24, BANDS - 1]
    frequencies = oscillator.frequencies(env, [(band, middle) for band in coarse], "vco_bands")
    if not np.all(np.diff(frequencies) > 0):
        raise ValueError("vco frequency does not rise with the band code")
    guess = int(round(np.interp(TARGET, frequencies, coarse)))
    near = sorted({min(max(guess + step, 0), BANDS - 1) for step in (-1, 0, 1)})
    frequencies = oscillator.frequencies(env, [(band, middle) for band in near], "vco_near")
    band = near[int(np.argmin([abs(f - TARGET) for f in frequencies]))]

    # lock voltage in that band, then kvco about it
    volts = [middle - 0.2, middle, middle + 0.2]
    frequencies = oscillator.frequencies(env, [(band, v) for v in volts], "vco_tune")
    if not (np.all(np.diff(frequencies) > 0) and frequencies[0] <= TARGET <= frequencies[-1]):
        raise ValueError(f"band {band} does not reach {TARGET / 1e9:.2f} GHz within {volts[0]:.2f} to "
                         f"{volts[-1]:.2f} V: " + " ".join(f"{f / 1e9:.4f}" for f in frequencies))
    lock = float(np.interp(TARGET, frequencies, volts))
    points = [(band, lock - KVCO_STEP), (band, lock), (band, lock + KVCO_STEP)]
    low, centre, high = oscillator.frequencies(env, points, "vco_kvco")
    kvco = (high - low) / (2 * KVCO_STEP)
    print(f"info: lock band {band}, vctrl {lock:.4f} V gives {centre / 1e9:.4f} GHz, "
          f"kvco {kvco / 1e6:.1f} MHz/V from {low / 1e9:.4f} and {high / 1e9:.4f} GHz at +-{KVCO_STEP * 1e3:.0f} mV")
    if abs(centre - TARGET) > 0.25 * kvco * KVCO_STEP:
        raise ValueError(f"interpolated lock voltage misses the target: {centre / 1e9:.4f} GHz")
    return band, lock, kvco


def comparator_cells(env):
    # the window comparators sit on vctrl in the IP; a netlist without comp takes the schematic that make writes
    if re.search(r"(?im)^\.subckt\s+comp\s", Path(env["netlist"]).read_text()):
        return ""
    netlist = spicerun.ROOT / "build" / "comp.spice"
    if not netlist.is_file():
        raise ValueError(f"comp is not among the bench's cells and {netlist} is missing")
    print(f"info: comp is not among the bench's cells, so the window comparators come from {netlist}")
    return f".include {netlist}"


def node_deck(env, band, lock):
    vdd = env["vdd"]
    low, high = CLOCK_STATES
    return f"""{frame(env, 'vctrl node', band, shorted=True)}
{comparator_cells(env)}
{oscillator.control('rst', 1, vdd)}
vref_idle ref vss 0
vfb_idle fb vss 0
xpfd vdd_pfd vss ref fb rst up upb dn dnb pfd
xcp vdd_pump vss up upb dn dnb vctrl ibias_cp cp
{oscillator.control('clk62', 0, vdd)}
xwindowhigh vdd vss vctrl vhi clk62 vhi_flag comp
xwindowlow vdd vss vlo vctrl clk62 vlo_flag comp
vnode vctrl vss dc {lock:.5f} ac 1
vfilter filter vss dc {lock:.5f} ac 1
xfilter filter vss lf
.control
set num_threads=1
op
let tap = v(vpre)
echo "preset_tap = $&tap"
ac lin 1 {NODE_FREQUENCY} {NODE_FREQUENCY}
let node_imag = imag(i(vnode))
let filter_real = real(i(vfilter))
let filter_imag = imag(i(vfilter))
echo "node_current_{low} = $&node_imag"
echo "filter_current = $&filter_real $&filter_imag"
ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}
let low_imag = imag(i(vfilter))
echo "filter_low = $&low_imag"
alter vclk62 dc={vdd}
ac lin 1 {NODE_FREQUENCY} {NODE_FREQUENCY}
let node_imag = imag(i(vnode))
echo "node_current_{high} = $&node_imag"
.endc
.end
"""


def node_capacitance(text):
    # the comparators' input capacitance follows the clock, so the node is read with clk62 held at each level
    # and the larger reading is kept, which gives the lower pole/zero ratio
    omega = 2 * math.pi * NODE_FREQUENCY
    readings = {}
    for state in CLOCK_STATES:
        (node_imag,) = spicerun.echoed(text, f"node_current_{state}", 1)

        # a source's current is counted into its positive node from outside, so a capacitor reads negative
        readings[state] = -node_imag / omega
    return measure.worst(list(readings.values()), "max"), readings


def filter_values(env, band, lock):
    text = spicerun.run(node_deck(env, band, lock), "vctrl_node", env["dir"])
    omega = 2 * math.pi * NODE_FREQUENCY
    filter_real, filter_imag = spicerun.echoed(text, "filter_current", 2)
    (low_imag,) = spicerun.echoed(text, "filter_low", 1)
    (tap,) = spicerun.echoed(text, "preset_tap", 1)
    cnode, readings = node_capacitance(text)
    print("info: vctrl node with clk62 held " + ", ".join(f"{state} {value * 1e12:.3f} pF"
                                                        for state, value in readings.items()))

    shunt = -filter_imag / omega
    total = -low_imag / (2 * math.pi * LOW_FREQUENCY)
    series = total - shunt
    admittance = complex(-filter_real, -filter_imag) - 1j * omega * shunt
    resistance = (1 / admittance).real if admittance != 0 else float("nan")
    if not (cnode > 0 and shunt > 0 and series > 0 and resistance > 0):
        raise ValueError(f"loop filter readings are not physical: node {cnode}, C2 {shunt}, C1 {series}, "
                         f"R {resistance}")
    return resistance, series, shunt, cnode, tap


def loop_response(icp, kvco, resistance, series, shunt):
    frequencies = np.logspace(5, 9, 4000)
    s = 2j * np.pi * frequencies
    total = series + shunt
    impedance = (1 + s * resistance * series) / (s * total * (1 + s * resistance * series * shunt / total))
    gain = icp * kvco * impedance / (s * DIVIDE) * np.exp(-s * PERIOD / 2)
    crossing = int(np.argmax(np.abs(gain) < 1))
    if crossing == 0:
        raise ValueError("open-loop gain never crosses unity")
    margin = 180 + math.degrees(np.angle(gain[crossing]))
    closed = np.abs(gain / (1 + gain))
    corner = int(np.argmax(closed < 1 / math.sqrt(2)))
    if corner == 0:
        raise ValueError("closed-loop response never falls 3 dB")
    return frequencies[crossing], frequencies[corner], margin


def offset_deck(env, lock, delays, title, cycles):
    # one run a fb delay, the fb source altered between runs
    # the sparse solver is kept here because with KLU a run at ff, 1.71 V and 125 C stopped at its last time
    # point with "timestep too small" on vhold
    stop = RELEASE + cycles * PERIOD
    vdd = env["vdd"]
    runs = []
    for index, delay in enumerate(delays):
        runs += [f"alter @vfb[sin] = [ {vdd / 2} {vdd / 2} {REFERENCE} 0 0 {clock_phase(REFERENCE, delay)} ]",
                 f"tran {PUMP_STEP} {stop} 0 {PUMP_STEP}",
                 f"wrdata {title}_{index}.txt i(vhold)",
                 "destroy all"]
    run_lines = "\n".join(runs)
    return f"""{frame(env, title, klu=False)}
vhold vctrl vss {lock:.5f}
{detector(env, delays[0])}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold)
{run_lines}
.endc
.end
"""


def charge_per_cycle(path):
    table = measure.load_table(path)
    if "i(vhold)" not in table:
        raise ValueError(f"{path} lacks i(vhold)")
    time, current = table["time"], table["i(vhold)"]
    stop = time[-1]
    start = stop - CHARGE_CYCLES * PERIOD

    # the first cycle after the release never counts; a picosecond covers rounding of the stop time
    if start < RELEASE + PERIOD - 1e-12:
        raise ValueError(f"{path} ends before {CHARGE_CYCLES + 1} cycles after the release")
    inside = time >= start
    window_time = np.concatenate([[start], time[inside]])
    window_current = np.concatenate([[np.interp(start, time, current)], current[inside]])

    # positive source current is charge pumped into vctrl
    return float(np.trapezoid(window_current, window_time)) / CHARGE_CYCLES


def pump_charges(env, lock, delays, title, cycles=OFFSET_CYCLES):
    spicerun.run(offset_deck(env, lock, delays, title, cycles), title, env["dir"])
    return [charge_per_cycle(env["dir"] / f"{title}_{index}.txt") for index in range(len(delays))]


def static_offset(env, lock):
    early, zero, late = pump_charges(env, lock, [-ICP_DELAY, 0.0, ICP_DELAY], "offset_gain")
    icp_up = (late - zero) / ICP_DELAY
    icp_dn = (zero - early) / ICP_DELAY
    if icp_up <= 0 or icp_dn <= 0:
        raise ValueError(f"pump charge does not follow the phase: {early:.3g}, {zero:.3g}, {late:.3g} C")

    # secant search for zero charge per cycle
    points = [(0.0, zero)]
    delay = -zero / (icp_up if zero < 0 else icp_dn)
    for step in range(SECANT_STEPS):
        (charge,) = pump_charges(env, lock, [delay], f"offset_search{step}", SEARCH_CYCLES)
        points.append((delay, charge))
        if abs(charge) <= CHARGE_TOLERANCE:
            break
        (d0, q0), (d1, q1) = sorted(points, key=lambda point: abs(point[1]))[:2]
        if q1 == q0:
            raise ValueError("secant search stalled")
        delay = d0 - q0 * (d1 - d0) / (q1 - q0)
    delay, charge = min(points, key=lambda point: abs(point[1]))
    if abs(charge) > CHARGE_TOLERANCE:
        raise ValueError(f"no static phase offset found: {charge * 1e15:.3f} fC a cycle left at {delay * 1e12:.2f} ps")
    return delay, charge, icp_up, icp_dn


def ripple_deck(env, band, lock, delay, start, probe=False):
    if probe:
        stop, begin, name, vectors = PROBE_STOP, 0, "ripple_probe", "v(vctrl) v(lp) v(ln)"
    else:
        stop, begin, name = RELEASE + RIPPLE_CYCLES * PERIOD, RELEASE, "ripple"
        vectors = "v(vctrl) v(lp) v(ln) v(ref) i(vpump) i(vpfd)"
    return f"""{frame(env, 'ripple at lock', band)}
xfilter vctrl vss lf
{detector(env, delay)}
.ic v(vctrl)={start:.6f} v(xfilter.zero)={lock:.5f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran {RIPPLE_STEP} {stop} {begin} {RIPPLE_STEP}
wrdata {name}.txt {vectors}
.endc
.end
"""


def whole_period_mean(time, values, tank):
    # vctrl carries the tank's 2f0 ripple, so it is averaged over whole tank periods only
    edges = measure.crossings(time, tank, 0.0)
    if edges.size < 2:
        raise ValueError("the tank does not oscillate in the ripple probe")
    inside = (time > edges[0]) & (time < edges[-1])
    window_time = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    window_value = np.interp(window_time, time, values)
    return float(np.trapezoid(window_value, window_time) / (edges[-1] - edges[0]))


def tank_lift(env, band, lock, delay):
    spicerun.run(ripple_deck(env, band, lock, delay, lock, probe=True), "ripple_probe", env["dir"])
    table = measure.load_table(env["dir"] / "ripple_probe.txt")
    missing = [name for name in ("v(vctrl)", "v(lp)", "v(ln)") if name not in table]
    if missing:
        raise ValueError("ripple_probe.txt lacks " + " ".join(missing))
    settled = table["time"] >= PROBE_SETTLE
    tank = table["v(lp)"][settled] - table["v(ln)"][settled]
    return whole_period_mean(table["time"][settled], table["v(vctrl)"][settled], tank) - lock


def preset_deck(env, band, tap):
    stop = (PRESET_SETTLE + PRESET_CYCLES) * PERIOD
    return f"""{frame(env, 'preset held', band, shorted=True, preset=True, klu=False)}
xfilter vctrl vss lf
{detector(env, 0.0, fb_frequency=REFERENCE * (1 + FB_ERROR), held=True)}
.ic v(vctrl)={tap:.6f} v(xfilter.zero)={tap:.6f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(vpre) v(fb)
tran {PRESET_STEP} {stop} 0 {PRESET_STEP}
wrdata preset.txt v(vctrl) v(vpre) v(fb)
.endc
.end
"""


def main():
    env = spicerun.environment()
    spicerun.announce(env, CELLS)
    print("info: tank loaded by the coil pi model and the div2 cell")

    band, lock, kvco = lock_point(env)

    resistance, series, shunt, cnode, tap = filter_values(env, band, lock)
    ratio = 1 + series / (shunt + cnode)
    print(f"info: loop filter R {resistance / 1e3:.3f} kOhm, C1 {series * 1e12:.2f} pF, "
          f"C2 {shunt * 1e12:.3f} pF drawn, vctrl node {cnode * 1e12:.3f} pF at {NODE_FREQUENCY / 1e6:.0f} MHz")

    delay, charge, icp_up, icp_dn = static_offset(env, lock)
    mismatch = 200 * (icp_up - icp_dn) / (icp_up + icp_dn)
    print(f"info: static phase offset {delay * 1e12:.2f} ps (fb late), {charge * 1e15:.3f} fC a cycle left")
    print(f"info: pump current up {icp_up * 1e6:.1f} uA, down {icp_dn * 1e6:.1f} uA, mismatch {mismatch:.2f} %")

    icp = min(icp_up, icp_dn)
    crossover, bandwidth, margin = loop_response(icp, kvco, resistance, series, shunt + cnode)
    print(f"info: loop at lock: unity gain {crossover / 1e6:.2f} MHz, closed-loop -3 dB {bandwidth / 1e6:.2f} MHz, "
          f"phase margin {margin:.1f} deg "
          f"(Icp {icp * 1e6:.0f} uA, kvco {kvco / 1e6:.0f} MHz/V, N {DIVIDE}, half-period detector delay)")

    # the varactors lift vctrl as the tank starts, and the open detector and filter would take many cycles to
    # pull it back, so vctrl starts that far below the lock voltage
    lift = tank_lift(env, band, lock, delay)
    print(f"info: the starting tank lifts vctrl by {lift * 1e3:.2f} mV, so the ripple run starts that far below lock")
    spicerun.run(ripple_deck(env, band, lock, delay, lock - lift), "ripple", env["dir"])
    table = measure.load_table(env["dir"] / "ripple.txt")
    time, vctrl = table["time"], table["v(vctrl)"]
    window = time >= time[-1] - RIPPLE_WINDOW * PERIOD
    frequency = measure.frequency(time[window], table["v(lp)"][window] - table["v(ln)"][window], 0.0)
    ripple = np.ptp(vctrl[window])
    spur = measure.spur_dbc(time, vctrl, REFERENCE, kvco, periods=RIPPLE_WINDOW)
    start = time[-1] - RIPPLE_WINDOW * PERIOD
    pump_power = measure.average_power_mw(time, table["i(vpump)"], env["vdd"], start, time[-1], sign=1)
    detector_power = measure.average_power_mw(time, table["i(vpfd)"], env["vdd"], start, time[-1], sign=1)
    low = measure.crossings(time, table["v(ref)"], 0.2 * env["vdd"])
    high = measure.crossings(time, table["v(ref)"], 0.8 * env["vdd"])
    ends = high[-RIPPLE_WINDOW:]
    rise = np.mean(ends - low[np.searchsorted(low, ends) - 1])
    print(f"info: ripple run: vctrl {np.mean(vctrl[window]):.4f} V, {ripple * 1e3:.3f} mV peak to peak, "
          f"vco {frequency / 1e9:.4f} GHz, reference edge {rise * 1e12:.0f} ps from 20 to 80 %")
    print(f"info: power at lock: pump {pump_power:.3f} mW, detector {detector_power:.3f} mW")

    print("info: preset run with the tank shorted, so vctrl carries no 2f0 ripple from the varactors")
    spicerun.run(preset_deck(env, band, tap), "preset", env["dir"])
    table = measure.load_table(env["dir"] / "preset.txt")
    time = table["time"]
    window = time >= PRESET_SETTLE * PERIOD
    slips = len(measure.crossings(time[window], table["v(fb)"][window], env["vdd"] / 2)) - PRESET_CYCLES
    control_voltage = table["v(vctrl)"][window]
    preset = table["v(vpre)"][window]

    # the tap moves with any current the switch carries, so vctrl is also held to the settled tap
    across = measure.worst(1e3 * (control_voltage - preset), "absmax")
    settled = measure.worst(1e3 * (control_voltage - preset[0]), "absmax")
    drift = measure.worst([across, settled], "max")
    print(f"info: preset run: vpre {preset[0]:.4f} V, fb {slips} edges ahead of ref over {PRESET_CYCLES} "
          f"reference cycles, largest step across the switch {across:.3g} mV, from the settled tap {settled:.3g} mV")

    spicerun.figure("spur_dbc", spur)
    spicerun.figure("preset_drift_mv", drift)
    spicerun.figure("icp_ua", icp * 1e6)
    spicerun.figure("cnode_pf", cnode * 1e12)
    spicerun.figure("pole_zero_ratio", ratio)
    spicerun.figure("static_offset_ps", delay * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, KeyError, OSError) as error:
        spicerun.fail(str(error))
