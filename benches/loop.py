import math
import os
from pathlib import Path

import numpy as np

import measure
import oscillator
import spicerun

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "vref", "pfd", "cp", "lf", "vco", "div2", "vsum", "idac", "cml2cmos", "cml2cmos_pair", "tspc", "chopclk", "xorpd",
         "comp"]
SETTLE_CELLS = ["bias", "vref", "pfd", "cp", "lf", "tspc", "comp"]
LEVELS = ("div16", "qgen", "sensor", "twiq")
STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
OSCILLATOR_MODEL = ROOT / "build" / "vco.osdi"
# the settling run starts at the tap, so its controller is built with an 8-cycle preset hold in place of 64;
# the full hold is left to the logic bench and the model's lock run
CONTROLLER = ROOT / "build" / "twiq_ctrl_cosim_short.so"

REFERENCE = 125e6
TARGET = 4.0e9
DIVIDE = 32
PHASE_ERROR = -200e-12
PROBE = 2e-9
SETTLED_TANK = 6e-9
PRESET_RUN = 12e-9
PRESET_WINDOW = 16e-9
TRANSISTOR_CYCLES = 10
SETTLE_CYCLES = 160
LONG_CYCLES = 60
LAST_CYCLES = 10
RESET_RELEASE = 20e-9
POWER_ON = 40e-9
SEARCH_WINDOW = 256
CHOICE_WINDOW = 512
VCO_STEP = 5e-12
SETTLE_STEP = 40e-12

def oscillator_frequency(params, band, vctrl, temp):
    offset = vctrl - params["vco_vmid"]
    capacitance = (1 + params["vco_kband"] * (31 - band) - params["vco_kv1"] * offset
                   + params["vco_kv2"] * offset ** 2)
    if capacitance <= 0:
        raise ValueError(f"oscillator equation has no solution at band {band}, {vctrl:.3f} V")
    return params["vco_ftop_hz"] * (1 + params["vco_tc"] * (temp - 27)) / math.sqrt(capacitance)


def oscillator_gain(params, band, vctrl, temp, step=1e-3):
    return (oscillator_frequency(params, band, vctrl + step, temp)
            - oscillator_frequency(params, band, vctrl - step, temp)) / (2 * step)


def feedback_count(params, band, vctrl, temp, window):
    return math.floor(window * oscillator_frequency(params, band, vctrl, temp) / (DIVIDE * REFERENCE))


def search_band(params, temp):
    # the controller's search: five binary steps on 256-cycle counts, then the nearest of the chosen band,
    # the one below and the one above on 512-cycle counts, an earlier candidate winning a tie
    vpreset = params["preset_v"]
    band = 0
    for bit in (16, 8, 4, 2, 1):
        if feedback_count(params, band | bit, vpreset, temp, SEARCH_WINDOW) <= SEARCH_WINDOW:
            band |= bit
    chosen, best = band, None
    for candidate in (band, band - 1, band + 1):
        if 0 <= candidate <= 31:
            error = abs(feedback_count(params, candidate, vpreset, temp, CHOICE_WINDOW) - CHOICE_WINDOW)
            if best is None or error < best:
                chosen, best = candidate, error
    return chosen


def lock_voltage(params, band, temp, frequency=TARGET):
    wanted = (params["vco_ftop_hz"] * (1 + params["vco_tc"] * (temp - 27)) / frequency) ** 2
    constant = 1 + params["vco_kband"] * (31 - band) - wanted
    linear, square = params["vco_kv1"], params["vco_kv2"]
    if abs(square) < 1e-12:
        offset = constant / linear
    else:
        discriminant = linear ** 2 - 4 * square * constant
        if discriminant < 0:
            raise ValueError(f"band {band} never reaches {frequency / 1e9:.3f} GHz")
        roots = [(linear + sign * math.sqrt(discriminant)) / (2 * square) for sign in (1, -1)]
        offset = min(roots, key=abs)
    return params["vco_vmid"] + offset


def digital(name, node, level, vdd):
    return f"v{name} {name}_drive vss {vdd if level else 0}\nr{name} {name}_drive {node} 1k"


def band_sources(band, vdd):
    return "\n".join(digital(f"band{bit}", f"band{bit}", (band >> bit) & 1, vdd) for bit in range(5))


def reference_sources(vdd, reference_delay, probe=True):
    period = 1 / REFERENCE
    lines = f"""* reference: kit buffers with real edges, first rising edge at the chosen delay
vrefsource refsource vss pulse(0 {vdd} {reference_delay} 40p 40p {period / 2 - 40e-12} {period})
xrefbuffer refsource vss vss vload vload refbar sky130_fd_sc_hd__clkinv_2
xrefdriver refbar vss vss vload vload ref sky130_fd_sc_hd__clkinv_2"""
    if not probe:
        return lines
    return lines + f"""

* a spare copy of the reference buffers, loaded like the ref pin, gives their delay
vprobesource probesource vss pulse(0 {vdd} {PROBE} 40p 40p {period / 2 - 40e-12} {period})
xprobebuffer probesource vss vss vload vload probebar sky130_fd_sc_hd__clkinv_2
xprobedriver probebar vss vss vload vload probe sky130_fd_sc_hd__clkinv_2
xprobeload1 vload vss probe vload probe1 probe1b tspc
xprobeload2 vload vss probe vload probe2 probe2b tspc"""


def transistor_deck(env, band, vstart, release, reference_delay, stop, name, probe=False):
    vdd = env["vdd"]
    saved = "v(ref) v(fb) " + ("v(probe) " if probe else "") + "v(lp) v(ln) v(xtwiq.vctrl) i(vsupply)"
    codes = "\n".join(digital(f"{side}{bit}", f"{side}{bit}", 0, vdd) for side in ("cp", "cn") for bit in range(4))
    loads = "\n".join(f"xload{node} {node} vss vss vload vload {node}_load sky130_fd_sc_hd__clkinv_8\n"
                      f"cwire{node} {node} vss 30f" for node in ("i", "ib", "q", "qb"))
    return f"""loop bench: {name}
{spicerun.includes(env, LEVELS)}
.include {STANDARD_CELLS}
.options method=trap klu
vsupply vdd vss {vdd}
vground vss 0 0
vloadsupply vload vss {vdd}
{band_sources(band, vdd)}
{codes}

{reference_sources(vdd, reference_delay, probe)}

* preset holds vctrl at the tap and the detector in reset until just before the chosen edge
vpreset presetsource vss pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)
rpreset presetsource preset 1k

xtwiq vdd vss ref lp ln i ib q qb fb clk62 band4 band3 band2 band1 band0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
+ preset sense vhi_flag vlo_flag twiq
{loads}
{oscillator.COIL}
.ic v(lp)={vdd / 2 + 0.2} v(ln)={vdd / 2 - 0.2}
.nodeset v(xtwiq.vctrl)={vstart}
.ic v(xtwiq.vctrl)={vstart} v(xtwiq.xlf.zero)={vstart}
.save {saved}
.tran 2p {stop} 0 {VCO_STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata {name}.dat {saved}
.endc
.end
"""


def window_mean(times, values, start, end):
    # a quadratic fitted to the samples from start on, averaged over start to end
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise ValueError("window_mean needs finite times and values of one length")
    if end <= start:
        raise ValueError(f"window end {end:g} s is not after its start {start:g} s")
    used = times >= start
    if np.count_nonzero(used) < 8:
        raise ValueError(f"{np.count_nonzero(used)} samples after {start:g} s, need 8")
    span = (end - start) * 1e9
    integral = np.polyint(np.polyfit((times[used] - start) * 1e9, values[used], 2))
    return float(np.polyval(integral, span) - np.polyval(integral, 0)) / span


def preset_run(env, band, vstart, name):
    # preset and a silent reference throughout, so this run matches the transistor run up to its release
    spicerun.run(transistor_deck(env, band, vstart, 1.0, 1.0, PRESET_RUN, name, probe=True), name, env["dir"])
    table = measure.load_table(env["dir"] / f"{name}.dat")
    time = table["time"]
    level = env["vdd"] / 2
    feedback = measure.crossings(time, table["v(fb)"], level, "rise")
    probe = measure.crossings(time, table["v(probe)"], level, "rise")
    feedback = feedback[feedback > SETTLED_TANK]
    if feedback.size == 0 or probe.size == 0:
        raise spicerun.SimulationError(f"{name}: no feedback or reference edge while preset")

    # the tank still drifts up as its bias settles, so the means over the 6 to 16 ns window are extrapolated
    # from a run that stops at 12 ns; they come within 0.4 mV of the start that the whole window gives
    edges = measure.crossings(time, table["v(lp)"] - table["v(ln)"], 0.0, "rise")
    frequency = window_mean((edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges), SETTLED_TANK, PRESET_WINDOW)
    vctrl = window_mean(time, table["v(xtwiq.vctrl)"], SETTLED_TANK, PRESET_WINDOW)
    return float(feedback[0]), float(probe[0]) - PROBE, frequency, vctrl


def transistor_run(env, params, band, cycles=TRANSISTOR_CYCLES, name="transistor"):
    vdd = env["vdd"]
    temp = env["temp"]

    # a short run of the whole IP started at the fitted lock voltage corrects it to the transistor oscillator;
    # the preset switch pulls vctrl toward the tap meanwhile, so the frequency is taken against the mean vctrl
    vfit = lock_voltage(params, band, temp)
    gain = oscillator_gain(params, band, vfit, temp)
    feedback_edge, buffer_delay, frequency, vmean = preset_run(env, band, vfit, f"{name}_preset")
    vstart = vmean + (TARGET - frequency) / gain
    print(f"info: {name} run: {frequency / 1e9:.4f} GHz inside the IP at {vmean:.4f} V, started from the fitted "
          f"lock voltage {vfit:.4f} V, so started at {vstart:.4f} V ({gain / 1e6:.0f} MHz/V fitted)")

    # the fb edge of the preset run is moved as far as the corrected frequency moves it
    feedback_edge *= frequency / TARGET
    release = feedback_edge - 1e-9
    reference_delay = feedback_edge - PHASE_ERROR - buffer_delay
    stop = reference_delay + (cycles + 0.6) / REFERENCE

    spicerun.run(transistor_deck(env, band, vstart, release, reference_delay, stop, name), name, env["dir"])
    table = measure.load_table(env["dir"] / f"{name}.dat")
    time = table["time"]
    reference, feedback = table["v(ref)"], table["v(fb)"]
    vctrl = table["v(xtwiq.vctrl)"]
    oscillator = table["v(lp)"] - table["v(ln)"] + vdd / 2

    times, errors = measure.edge_errors(time, reference, feedback, vdd / 2, after=release)
    if times.size < cycles + 1:
        raise spicerun.SimulationError(f"{name}: {times.size} reference edges after release, need {cycles + 1}")
    times, errors = times[:cycles + 1], errors[:cycles + 1]
    inside = time <= times[-1] + 0.5 / REFERENCE
    edges = measure.cycle_counts(time[inside], oscillator[inside], reference[inside], vdd / 2, cycles)
    phases = measure.cycle_phases(time[inside], oscillator[inside], reference[inside], vdd / 2, cycles)
    counts = [int(round(value)) for value in phases]
    power = measure.average_power_mw(time, table["i(vsupply)"], vdd, float(times[0]), float(times[-1]))
    held = (time > SETTLED_TANK) & (time < release)
    held_frequency = measure.frequency(time[held], table["v(lp)"][held] - table["v(ln)"][held], 0.0)
    print(f"info: {name} run: {held_frequency / 1e9:.4f} GHz while held ({SETTLED_TANK * 1e9:.0f} ns to the release), "
          f"which reads 1 to 2 MHz below a 6 to 16 ns mean because the tank is still settling")

    # a late fb needs a faster oscillator, so vctrl must move along the sign of error times gain
    moved = float(np.interp(times[3], time, vctrl) - np.interp(times[0], time, vctrl))
    expected = math.copysign(1, errors[0]) * math.copysign(1, gain)
    right = moved * expected > 0
    print(f"info: {name} run: edge error at release {errors[0] * 1e12:.0f} ps, vctrl moved "
          f"{moved * 1e3:+.1f} mV over three cycles, the {'right' if right else 'wrong'} way")
    # while the loop corrects, a reference edge can fall just after a VCO edge and drop it from the edge count
    print(f"info: {name} run: VCO cycles a reference cycle {' '.join(f'{value:.3f}' for value in phases)} "
          f"(rising edges {' '.join(str(value) for value in edges)})")
    print(f"info: {name} run: edge errors {' '.join(f'{value * 1e12:.0f}' for value in errors)} ps")
    if not right:
        raise spicerun.SimulationError("the transistor loop corrects the phase error the wrong way")
    return {"vstart": vstart, "vfit": vfit, "start_error": float(errors[0]), "errors": errors, "counts": counts,
            "power": power}


def filter_capacitance(env):
    # the behavioural oscillator has no varactors, so the vctrl node gets the rest of c2_f as a capacitor
    deck = f"""loop bench: shunt capacitor of the loop filter
{spicerun.includes(env)}
vprobe probe vss dc {env['vdd'] / 2} ac 1
vground vss 0 0
xlf probe vss lf
.control
set num_threads=1
ac lin 1 1e9 1e9
let capacitance = abs(imag(i(vprobe))) / (2 * pi * 1e9)
echo "filter_capacitance = $&capacitance"
.endc
.end
"""
    text = spicerun.run(deck, "filter_capacitance", env["dir"])
    return parse_value(text, "filter_capacitance")


def parse_value(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} ="):
            try:
                return float(line.split("=")[1])
            except ValueError:
                break
    raise spicerun.SimulationError(f"no value of {name} in the log")


def release_cycles(env, band):
    # the controller alone on ideal clocks gives the clk62 rising edge that releases the preset
    vdd = env["vdd"]
    period = 2 / REFERENCE
    deck = f"""loop bench: controller release
vground vss 0 0
{reset_source(vdd, RESET_RELEASE)}
vclock clock vss pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50e-12} {period})
vfeedback feedback vss pulse(0 {vdd} 1n 50p 50p {period / 4 - 50e-12} {period / 2})
vhigh high vss {vdd}
{controller_lines(vdd, "reset", "clock", "feedback", "vss", "vss", "vss", band)}
.tran 1n {RESET_RELEASE + 2.5e-6}
.control
set num_threads=1
run
meas tran released when v(preset_drive)={vdd / 2} fall=1
echo "release_time = $&released"
.endc
.end
"""
    text = spicerun.run(deck, "controller_release", env["dir"])
    released = parse_value(text, "release_time")
    clock_edges = period / 2 + period * np.arange(int(released / period) + 2)
    after_reset = clock_edges[(clock_edges > RESET_RELEASE) & (clock_edges < released)]
    return int(after_reset.size)


def reset_source(vdd, release):
    return f"vreset reset vss pwl(0 0 {release} 0 {release + 100e-12} {vdd})"


def controller_lines(vdd, reset, clock, feedback, sense, high_flag, low_flag, band):
    bits = " ".join(f"d_value{bit}" for bit in range(4, -1, -1))
    values = "\n".join(f"vvalue{bit} value{bit} vss {vdd if (band >> bit) & 1 else 0}" for bit in range(5))
    value_nodes = " ".join(f"value{bit}" for bit in range(4, -1, -1))
    codes = " ".join(f"d_cp{bit}" for bit in range(3, -1, -1)) + " " + " ".join(f"d_cn{bit}" for bit in range(3, -1, -1))
    band_nodes = " ".join(f"d_band{bit}" for bit in range(4, -1, -1))
    band_outputs = " ".join(f"controller_band{bit}" for bit in range(4, -1, -1))
    return f"""* controller through d_cosim, band forced to {band}
vforce force vss {vdd}
{values}
ainputs [{reset} {clock} {feedback} {sense} {high_flag} {low_flag} force {value_nodes}]
+ [d_reset d_clock d_feedback d_sense d_high d_low d_force {bits}] todigital
.model todigital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
acontroller [d_reset d_clock d_feedback d_sense d_high d_low d_force {bits}]
+ [d_preset {band_nodes} {codes} d_locked d_fail] controller
.model controller d_cosim(simulation="{CONTROLLER}" delay=100e-12)

* the controller's flops start at zero here and take reset on the first clk62 edge, so a power-on pulse holds
* the preset until then
vpoweron poweron vss pwl(0 {vdd} {POWER_ON} {vdd} {POWER_ON + 100e-12} 0)
apoweron [poweron] [d_poweron] todigital
aholdpreset [d_preset d_poweron] d_preset_held holdpreset
.model holdpreset d_or(rise_delay=10e-12 fall_delay=10e-12)
aoutputs [d_preset_held {band_nodes} d_locked] [preset_drive {band_outputs} locked] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)"""


def settle_deck(env, params, band, extra_capacitance, vtap, reference_delay, reset_release, stop, name,
                controlled=True):
    vdd = env["vdd"]
    model = " ".join(f"{key}={params[key]:.9g}" for key in ("vco_ftop_hz", "vco_kband", "vco_kv1", "vco_kv2",
                                                            "vco_vmid", "vco_tc", "feedback_delay_s"))
    bands = "\n".join(f"vband{bit} band{bit} vss {vdd if (band >> bit) & 1 else 0}" for bit in range(5))
    if controlled:
        control = controller_lines(vdd, "reset", "clk62", "fb", "vss", "vhi_flag", "vlo_flag", band)
        reset = reset_source(vdd, reset_release)
        saved = " v(locked) " + " ".join(f"v(controller_band{bit})" for bit in range(5))
    else:
        control = f"* preset held\nvpreset preset_drive vss {vdd}"
        reset = ""
        saved = ""
    start = ".ic v(clk62)=0"
    if vtap is not None:
        start += f" v(vctrl)={vtap:.6f} v(xsettle.xlf.zero)={vtap:.6f}"
    return f"""loop bench: {name}
{spicerun.includes(env, ("settle",))}
.include {STANDARD_CELLS}
.options method=trap klu
vsupply vdd vss {vdd}
vground vss 0 0
vloadsupply vload vss {vdd}
vtemperature temperature vss {env['temp']}

{reference_sources(vdd, reference_delay, probe=False)}

* behavioural oscillator and dividers, fitted at this corner
{bands}
noscillator vdd vss vctrl temperature band4 band3 band2 band1 band0 fbmodel phase outp outn oscillator
.model oscillator twiq_vco {model}
cvaractors vctrl vss {extra_capacitance:.6g}

* kit inverters give fb real edges
xfbbuffer fbmodel vss vss vload vload fbbar sky130_fd_sc_hd__clkinv_2
xfbdriver fbbar vss vss vload vload fb sky130_fd_sc_hd__clkinv_2

xsettle vdd vss ref fb preset vctrl clk62 vhi_flag vlo_flag settle
{reset}
{control}
rpreset preset_drive preset 1k

{start}
.save v(ref) v(fb) v(clk62) v(preset) v(vctrl){saved}
.tran 10p {stop} 0 {SETTLE_STEP}
.control
pre_osdi {OSCILLATOR_MODEL}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata {name}.dat v(ref) v(fb) v(clk62) v(preset) v(vctrl){saved}
.endc
.end
"""


def settling_run(env, params, band):
    vdd = env["vdd"]
    temp = env["temp"]
    level = vdd / 2
    period = 1 / REFERENCE
    for path in (OSCILLATOR_MODEL, CONTROLLER):
        if not Path(path).is_file():
            raise spicerun.SimulationError(f"settling run needs {path}, which is missing")

    extra = params["c2_f"] - filter_capacitance(env)
    if extra < 0:
        raise spicerun.SimulationError(f"c2_f {params['c2_f']:.4g} F is below the drawn shunt capacitor")
    cycles = release_cycles(env, band)

    # a short run with preset held gives the tap voltage, the buffer delays and the parity of clk62
    probe_delay = 2e-9
    name = "settle_preset"
    spicerun.run(settle_deck(env, params, band, extra, None, probe_delay, 0, 40e-9, name, controlled=False),
                 name, env["dir"])
    table = measure.load_table(env["dir"] / f"{name}.dat")
    time = table["time"]
    vtap = float(table["v(vctrl)"][-1])
    reference = measure.crossings(time, table["v(ref)"], level, "rise")
    feedback = measure.crossings(time, table["v(fb)"], level, "rise")
    clock = measure.crossings(time, table["v(clk62)"], level, "rise")
    if reference.size < 3 or feedback.size < 2 or clock.size < 1:
        raise spicerun.SimulationError(f"{name}: too few ref, fb or clk62 edges")
    buffer_delay = float(reference[0] - probe_delay)
    parity = int(np.argmin(abs(reference - clock[0]))) % 2
    feedback_period = DIVIDE / oscillator_frequency(params, band, vtap, temp)

    # reset is released between clk62 edges, and the preset falls on a counted one of them
    reset_release = probe_delay + buffer_delay + (parity + 3) * period
    release_edge = parity + 2 + 2 * cycles

    # the first reference edge that the detector sees is moved to lead its fb edge by the phase error
    seen = probe_delay + buffer_delay + (release_edge + 1) * period
    anchor = feedback[-1]
    target = anchor + round((seen + PHASE_ERROR - anchor) / feedback_period) * feedback_period
    reference_delay = probe_delay + target - PHASE_ERROR - seen
    stop = target + (SETTLE_CYCLES + 0.6) * period

    name = "settle"
    spicerun.run(settle_deck(env, params, band, extra, vtap, reference_delay, reset_release, stop, name), name,
                 env["dir"])
    table = measure.load_table(env["dir"] / f"{name}.dat")
    time = table["time"]
    falls = measure.crossings(time, table["v(preset)"], level, "fall")
    if falls.size != 1:
        raise spicerun.SimulationError(f"{name}: preset fell {falls.size} times, expected once")
    release = float(falls[0])
    times, errors = measure.edge_errors(time, table["v(ref)"], table["v(fb)"], level, after=release)
    if times.size < SETTLE_CYCLES + 1:
        raise spicerun.SimulationError(f"{name}: {times.size} reference edges after release, "
                                       f"need {SETTLE_CYCLES + 1}")
    times, errors = times[:SETTLE_CYCLES + 1], errors[:SETTLE_CYCLES + 1]
    bands = sum(int(table[f"v(controller_band{bit})"][-1] > level) << bit for bit in range(5))
    if bands != band:
        raise spicerun.SimulationError(f"{name}: the controller ended in band {bands}, not the forced {band}")
    locked = measure.crossings(time, table["v(locked)"], level, "rise")
    return {"vtap": vtap, "release": release, "times": times, "errors": errors, "start_error": float(errors[0]),
            "locked": float(locked[0]) if locked.size else None, "vctrl": float(table["v(vctrl)"][-1])}


def compare(name, measured, model, cycles):
    times, errors = (np.asarray(values, dtype=float) for values in model)
    if errors.size < cycles + 1:
        raise spicerun.SimulationError(f"the model's step run gave {errors.size} edges, need {cycles + 1}")
    value = measure.step_error_pct(measured[:cycles + 1], errors[:cycles + 1], abs(PHASE_ERROR))
    worst = int(np.argmax(abs(measured[:cycles + 1] - errors[:cycles + 1])))
    print(f"info: {name} against the model: {value:.1f} % of the step, worst at reference cycle {worst} "
          f"({measured[worst] * 1e12:.0f} ps against {errors[worst] * 1e12:.0f} ps)")
    return value


def chosen_band(params, temp):
    band = search_band(params, temp)
    print(f"info: band {band} from the controller's search on the fitted oscillator, "
          f"{oscillator_frequency(params, band, params['preset_v'], temp) / 1e9:.4f} GHz at the "
          f"{params['preset_v']:.3f} V tap, fitted lock voltage {lock_voltage(params, band, temp):.3f} V")
    return band


def settle_part(env, params, band):
    settle = settling_run(env, params, band)
    errors = settle["errors"]
    print(f"info: settling run (behavioural oscillator and dividers, cells {' '.join(SETTLE_CELLS)} on transistors, "
          f"controller through d_cosim with an 8-cycle preset hold): released at {settle['release'] * 1e9:.1f} ns from "
          f"{settle['vtap']:.4f} V, edge error {settle['start_error'] * 1e12:.0f} ps at the first reference edge")
    print(f"info: settling run: within 50 ps after {measure.settle_cycles(errors, 50e-12)} reference cycles, "
          f"{errors[-1] * 1e12:.0f} ps after {SETTLE_CYCLES}, vctrl {settle['vctrl']:.4f} V at the end, "
          + (f"locked at {settle['locked'] * 1e6:.2f} us" if settle["locked"] else "lock not yet declared"))
    print(f"info: settling run: edge errors over the last {LAST_CYCLES} cycles "
          f"{' '.join(f'{value * 1e12:.1f}' for value in errors[-LAST_CYCLES:])} ps")
    settle["lock_error"] = measure.worst(errors[-LAST_CYCLES:], "absmax") * 1e12
    return settle


def stage(env, params):
    from model import behavioural

    spicerun.announce(env, CELLS)
    band = chosen_band(params, env["temp"])
    settle = settle_part(env, params, band)
    transistor = transistor_run(env, params, band)

    folder = Path(env["dir"]) / "model_step"
    folder.mkdir(exist_ok=True)
    settle_model = behavioural.step_run(params, env, band, settle["vtap"], settle["start_error"],
                                        SETTLE_CYCLES + 1, folder, "settle_model")
    transistor_model = behavioural.step_run(params, env, band, transistor["vfit"], transistor["start_error"],
                                            TRANSISTOR_CYCLES + 1, folder, "transistor_model")
    settle_step = compare("settling run", settle["errors"], settle_model, SETTLE_CYCLES)
    transistor_step = compare("transistor run", transistor["errors"], transistor_model, TRANSISTOR_CYCLES)

    counts = transistor["counts"]
    print("info: lock_error_ps from the settling run, over its last ten reference cycles")
    print("info: count and power_mw from the transistor run (whole IP on transistors, ten reference cycles, "
          "serializer loads on their own supply)")
    print("info: step_error_pct is the worse of the settling run and the transistor run, each against the model's "
          "run of the same step")
    spicerun.figure("lock_error_ps", settle["lock_error"])
    spicerun.figure("count", max(counts, key=lambda value: abs(value - DIVIDE)))
    spicerun.figure("power_mw", transistor["power"])
    spicerun.figure("step_error_pct", max(settle_step, transistor_step))


def settle_stage(env):
    # the settling run alone, for the crossings, on parameters fitted at this corner
    from model import fit

    spicerun.announce(env, fit.cells(env))
    params = fit.fit(env, loop_only=True)
    spicerun.announce(env, SETTLE_CELLS)
    settle = settle_part(env, params, chosen_band(params, env["temp"]))
    print("info: lock_error_ps from the settling run, over its last ten reference cycles; the transistor run and "
          "the comparison with the model are left to the full loop bench")
    spicerun.figure("lock_error_ps", settle["lock_error"])


def long_run(env, params):
    spicerun.announce(env, CELLS)
    band = search_band(params, env["temp"])
    print(f"info: long run of the whole IP on transistors, band {band} from the search on {params['generated']}")
    result = transistor_run(env, params, band, LONG_CYCLES, "long")
    errors = result["errors"]
    print(f"info: long run: within 50 ps after {measure.settle_cycles(errors, 50e-12)} reference cycles")
    spicerun.figure("lock_error_ps", measure.worst(errors[-LAST_CYCLES:], "absmax") * 1e12)
    spicerun.figure("count", max(result["counts"][-LAST_CYCLES:], key=lambda value: abs(value - DIVIDE)))
    spicerun.figure("power_mw", result["power"])


if __name__ == "__main__":
    import json
    import sys

    sys.path.insert(0, str(ROOT))
    try:
        if sys.argv[1:] not in (["long"], ["settle"]):
            raise ValueError("usage: loop.py long|settle (the model bench runs the whole loop stage)")
        environment = spicerun.environment()
        if sys.argv[1] == "settle":
            settle_stage(environment)
        else:
            with open(ROOT / "model" / "params" / f"{environment['corner']}.json") as handle:
                long_run(environment, json.load(handle))
    except (spicerun.SimulationError, ValueError, KeyError, OSError, RuntimeError) as error:
        spicerun.fail(str(error))
