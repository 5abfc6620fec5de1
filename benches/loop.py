import json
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
# the ten-cycle runs hold every trim at code 0 with the sensor in quadrature mode
HELD_PINS = [f"{side}{bit}" for side in ("cp", "cn", "ti", "tq") for bit in range(4)] + ["ti_sign", "tq_sign",
                                                                                        "mode1", "mode0"]
OSCILLATOR_MODEL = ROOT / "build" / "vco.osdi"
# the settling run starts at the tap, so its controller is built with an 8-cycle preset hold in place of 64;
# the full hold is left to the logic bench and the model's lock run
CONTROLLER = ROOT / "build" / "twiq_ctrl_cosim_short.so"

REFERENCE = 125e6
TARGET = 4.0e9
DIVIDE = 32
PHASE_ERROR = -200e-12
PROBE = 2e-9
# the transistor runs time their release from the first falling fb edge after this, while the preset holds
# vctrl. fb starts high and first falls at about 5 ns, so the compared rising edge comes at about 9 ns
ARM = 3e-9
RELEASE_LEAD = 1e-9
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
NODE_FREQUENCY = 100e6
NODE_AMPLITUDE = 1e-3
NODE_START = 10e-9
NODE_PERIODS = 2
NODE_STEP = 10e-12


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spicerun.SimulationError("PDK_ROOT is unset, so the kit's standard cells can't be found")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise spicerun.SimulationError(f"no standard cell netlist at {path} (PDK_ROOT {root})")
    return path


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


def transistor_deck(env, band, vstart, phase_error, feedback_period, cycles, name):
    # the run stops at the first falling fb edge after ARM, then places the preset release and the reference
    # at the rising edge half an fb period later and runs on; every run of a pair is the same up to that point
    vdd = env["vdd"]
    level = vdd / 2
    period = 1 / REFERENCE
    saved = "v(ref) v(fb) v(probe) v(lp) v(ln) v(xtwiq.vctrl) i(vsupply)"
    codes = "\n".join(digital(node, node, 0, vdd) for node in HELD_PINS)
    loads = "\n".join(f"xload{node} {node} vss vss vload vload {node}_load sky130_fd_sc_hd__clkinv_8\n"
                      f"cwire{node} {node} vss 30f" for node in ("i", "ib", "q", "qb"))
    bound = ARM + 2 * feedback_period + (cycles + 1) * period
    return f"""loop bench: {name}
{spicerun.includes(env, LEVELS)}
.include {standard_cells()}
.options method=trap klu
vsupply vdd vss {vdd}
vground vss 0 0
vloadsupply vload vss {vdd}
{band_sources(band, vdd)}
{codes}

{reference_sources(vdd, 1.0)}

* preset holds vctrl at the tap and the detector in reset until just before the chosen edge
vpreset presetsource vss pwl(0 {vdd} 1 {vdd} 1.00000005 0)
rpreset presetsource preset 1k

xtwiq vdd vss ref lp ln i ib q qb fb clk62 band4 band3 band2 band1 band0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
+ preset sense vhi_flag vlo_flag mode1 mode0 ti3 ti2 ti1 ti0 ti_sign tq3 tq2 tq1 tq0 tq_sign twiq
{loads}
{oscillator.COIL}
.ic v(lp)={vdd / 2 + 0.2} v(ln)={vdd / 2 - 0.2}
.nodeset v(xtwiq.vctrl)={vstart}
.ic v(xtwiq.vctrl)={vstart} v(xtwiq.xlf.zero)={vstart}
.save {saved}
.tran 2p {bound:.6e} 0 {VCO_STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
stop when time > {ARM:.6e} when v(fb) > {level}
run
delete all
stop when v(fb) < {level}
resume
delete all
let feedback_edge = time[length(time) - 1]
meas tran probe_edge when v(probe)={level} rise=1
let compared = feedback_edge + {feedback_period / 2:.9e}
let release = compared - {RELEASE_LEAD:.6e}
let release_end = release + 5e-11
let reference_delay = compared - {phase_error:.6e} - probe_edge + {PROBE:.6e}
let finish = reference_delay + {(cycles + 0.6) * period:.9e}
alter @vpreset[pwl] = [ 0 {vdd} $&release {vdd} $&release_end 0 ]
alter @vrefsource[pulse] = [ 0 {vdd} $&reference_delay 40p 40p {period / 2 - 40e-12:.6e} {period:.6e} ]
echo "timing = $&feedback_edge $&probe_edge $&release $&reference_delay $&finish"
stop when time > $&finish
resume
wrdata {name}.dat {saved}
.endc
.end
"""


def transistor_run(env, params, band, vstart, phase_error, cycles=TRANSISTOR_CYCLES, name="transistor"):
    vdd = env["vdd"]
    level = vdd / 2
    feedback_period = DIVIDE / oscillator_frequency(params, band, vstart, env["temp"])
    deck = transistor_deck(env, band, vstart, phase_error, feedback_period, cycles, name)
    text = spicerun.run(deck, name, env["dir"])
    feedback_edge, probe_edge, release, reference_delay, finish = spicerun.echoed(text, "timing", 5)
    if not ARM < feedback_edge < ARM + 2 * feedback_period:
        raise spicerun.SimulationError(f"{name}: no falling fb edge between {ARM * 1e9:g} ns and two fb periods "
                                       f"later ({feedback_edge * 1e9:.3f} ns)")
    table = measure.load_table(env["dir"] / f"{name}.dat")
    time = table["time"]
    if time[-1] < finish - 1e-12:
        raise spicerun.SimulationError(f"{name}: the record ends at {time[-1] * 1e9:.2f} ns, before {finish * 1e9:.2f} ns")
    reference, feedback = table["v(ref)"], table["v(fb)"]
    vctrl = table["v(xtwiq.vctrl)"]
    tank = table["v(lp)"] - table["v(ln)"]

    times, errors = measure.edge_errors(time, reference, feedback, level, after=release)
    if times.size < cycles + 1:
        raise spicerun.SimulationError(f"{name}: {times.size} reference edges after release, need {cycles + 1}")
    times, errors = times[:cycles + 1], errors[:cycles + 1]
    after = time >= release
    counts = measure.divide_counts(time[after], tank[after], feedback[after], 0.0, level, cycles)
    power = measure.average_power_mw(time, table["i(vsupply)"], vdd, float(times[0]), float(times[-1]))
    print(f"info: {name} run: held at {vstart:.4f} V, first falling fb edge after {ARM * 1e9:g} ns at "
          f"{feedback_edge * 1e9:.3f} ns, reference buffers {(probe_edge - PROBE) * 1e12:.0f} ps, released at "
          f"{release * 1e9:.3f} ns with vctrl at {np.interp(release, time, vctrl):.4f} V, edge error "
          f"{errors[0] * 1e12:.0f} ps at the first reference edge")
    print(f"info: {name} run: oscillator cycles between fb edges {' '.join(str(value) for value in counts)}")
    print(f"info: {name} run: edge errors {' '.join(f'{value * 1e12:.0f}' for value in errors)} ps")
    return {"times": times, "errors": errors, "start_error": float(errors[0]), "counts": counts, "power": power,
            "release": release, "vrelease": float(np.interp(release, time, vctrl)),
            "vctrl": [float(np.interp(edge, time, vctrl)) for edge in times]}


def transistor_pair(env, params, band):
    # the step response is the run with the step less the same run without it
    temp = env["temp"]
    vfit = lock_voltage(params, band, temp)
    gain = oscillator_gain(params, band, vfit, temp)
    print(f"info: transistor runs start from the fitted lock voltage {vfit:.4f} V ({gain / 1e6:.0f} MHz/V fitted), "
          f"with and without the {abs(PHASE_ERROR) * 1e12:.0f} ps step")
    step = transistor_run(env, params, band, vfit, PHASE_ERROR, name="transistor")
    still = transistor_run(env, params, band, vfit, 0.0, name="transistor_still")
    if abs(step["release"] - still["release"]) > 1e-12:
        raise spicerun.SimulationError("the transistor runs with and without the step were released apart: "
                                       f"{step['release'] * 1e9:.4f} and {still['release'] * 1e9:.4f} ns")
    difference = step["errors"] - still["errors"]

    # a late fb needs a faster oscillator, so vctrl must move along the sign of error times gain
    moved = (step["vctrl"][3] - step["vctrl"][0]) - (still["vctrl"][3] - still["vctrl"][0])
    right = moved * difference[0] * gain > 0
    print(f"info: transistor runs: step {difference[0] * 1e12:.0f} ps, vctrl moved {moved * 1e3:+.2f} mV against the "
          f"run without it over three cycles, the {'right' if right else 'wrong'} way")
    print(f"info: transistor runs: step response {' '.join(f'{value * 1e12:.1f}' for value in difference)} ps")
    if not right:
        raise spicerun.SimulationError("the transistor loop corrects the phase error the wrong way")
    return {"step": step, "still": still, "difference": difference, "vstart": still["vrelease"],
            "counts": step["counts"] + still["counts"], "power": step["power"]}


def node_capacitance(env, vctrl):
    # the settling deck's own vctrl node at the fit's probe frequency, preset open and the detector idle. Its
    # detector has no reset of its own, so a DC operating point leaves the reset loop half way; a preset pulse
    # clears it and the node is probed by a small sine in a transient
    vdd = env["vdd"]
    period = 1 / NODE_FREQUENCY
    deck = f"""loop bench: vctrl node of the settling deck
{spicerun.includes(env, ("settle",))}
.include {standard_cells()}
.options method=trap
vsupply vdd vss {vdd}
vground vss 0 0
vref_idle ref vss 0
vfb_idle fb vss 0
vpreset preset_drive vss pwl(0 {vdd} {NODE_START / 2:.4e} {vdd} {NODE_START / 2 + 50e-12:.4e} 0)
rpreset preset_drive preset 1k
xsettle vdd vss ref fb preset vctrl clk62 vhi_flag vlo_flag settle
vnode vctrl vss sin({vctrl:.5f} {NODE_AMPLITUDE:g} {NODE_FREQUENCY:g} {NODE_START:.4e} 0 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {NODE_STEP:g} {NODE_START + NODE_PERIODS * period + 0.1e-9:.4e} 0 {NODE_STEP:g}
wrdata settle_node.txt i(vnode) v(xsettle.up) v(xsettle.dn)
.endc
.end
"""
    spicerun.run(deck, "settle_node", env["dir"])
    table = measure.load_table(env["dir"] / "settle_node.txt")
    probed = table["time"] >= NODE_START
    outputs = max(np.max(table["v(xsettle.up)"][probed]), np.max(table["v(xsettle.dn)"][probed]))
    if outputs > 0.1 * vdd:
        raise spicerun.SimulationError(f"the settling deck's detector holds a pump switch on while its node is probed "
                                       f"({outputs:.3f} V on up or down)")
    node = measure.probe_capacitance(table["time"], table["i(vnode)"], NODE_START, NODE_FREQUENCY, NODE_AMPLITUDE,
                                     NODE_PERIODS)
    if node <= 0:
        raise spicerun.SimulationError(f"the settling deck's vctrl node capacitance is not positive: {node}")
    return node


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
    codes = " ".join(f"d_{side}{bit}" for side in ("cp", "cn") for bit in range(3, -1, -1))
    trims = ("d_mode1 d_mode0 " + " ".join(f"d_ti{bit}" for bit in range(3, -1, -1)) + " d_ti_sign "
             + " ".join(f"d_tq{bit}" for bit in range(3, -1, -1)) + " d_tq_sign")
    band_nodes = " ".join(f"d_band{bit}" for bit in range(4, -1, -1))
    band_outputs = " ".join(f"controller_band{bit}" for bit in range(4, -1, -1))
    return f"""* controller through d_cosim, band forced to {band}
vforce force vss {vdd}
{values}
ainputs [{reset} {clock} {feedback} {sense} {high_flag} {low_flag} force {value_nodes}]
+ [d_reset d_clock d_feedback d_sense d_high d_low d_force {bits}] todigital
.model todigital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
acontroller [d_reset d_clock d_feedback d_sense d_high d_low d_force {bits}]
+ [d_preset {band_nodes} {codes} {trims} d_locked d_fail_alpha d_fail_i d_fail_q] controller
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
.include {standard_cells()}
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


def varactor_capacitance(env, params, band):
    # the fit's whole node at the band's lock voltage, drawn C2 included, less what the settling deck holds
    from model import equations

    vlock = lock_voltage(params, band, env["temp"])
    whole = equations.loop_values(params, vlock, env["temp"])["c2"]
    own = node_capacitance(env, vlock)
    extra = whole - own
    print(f"info: settling run: the fit's whole vctrl node with drawn C2 reads {whole * 1e12:.3f} pF at {vlock:.3f} V "
          f"and the settling deck's own node {own * 1e12:.3f} pF, so {extra * 1e12:.3f} pF stands in for the "
          f"varactors")
    if extra < 0:
        raise spicerun.SimulationError("the settling deck holds more vctrl capacitance than the fit's whole node")
    return extra


def settle_timing(env, params, band, extra):
    # a short run with preset held gives the tap voltage, the buffer delays and the parity of clk62
    vdd = env["vdd"]
    level = vdd / 2
    for path in (OSCILLATOR_MODEL, CONTROLLER):
        if not Path(path).is_file():
            raise spicerun.SimulationError(f"settling run needs {path}, which is missing")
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
    return {"probe_delay": probe_delay, "vtap": vtap, "buffer_delay": float(reference[0] - probe_delay),
            "parity": int(np.argmin(abs(reference - clock[0]))) % 2, "anchor": float(feedback[-1]),
            "feedback_period": DIVIDE / oscillator_frequency(params, band, vtap, env["temp"]),
            "cycles": release_cycles(env, band)}


def settling_run(env, params, band, extra, timing, phase_error, name):
    level = env["vdd"] / 2
    period = 1 / REFERENCE
    probe_delay, buffer_delay, parity = timing["probe_delay"], timing["buffer_delay"], timing["parity"]

    # reset is released between clk62 edges, and the preset falls on a counted one of them
    reset_release = probe_delay + buffer_delay + (parity + 3) * period
    release_edge = parity + 2 + 2 * timing["cycles"]

    # the first reference edge that the detector sees is moved to lead its fb edge by the phase error; the fb
    # edge is the step run's in both runs
    seen = probe_delay + buffer_delay + (release_edge + 1) * period
    anchor, feedback_period = timing["anchor"], timing["feedback_period"]
    target = anchor + round((seen + PHASE_ERROR - anchor) / feedback_period) * feedback_period
    reference_delay = probe_delay + target - phase_error - seen
    stop = target + (SETTLE_CYCLES + 0.6) * period

    spicerun.run(settle_deck(env, params, band, extra, timing["vtap"], reference_delay, reset_release, stop, name),
                 name, env["dir"])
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
    return {"vtap": timing["vtap"], "release": release, "times": times, "errors": errors,
            "start_error": float(errors[0]), "locked": float(locked[0]) if locked.size else None,
            "vctrl": float(table["v(vctrl)"][-1])}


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


def settle_part(env, params, band, differenced=True):
    extra = varactor_capacitance(env, params, band)
    timing = settle_timing(env, params, band, extra)
    settle = settling_run(env, params, band, extra, timing, PHASE_ERROR, "settle")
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
    if differenced:
        still = settling_run(env, params, band, extra, timing, 0.0, "settle_still")
        settle["still"] = still
        settle["difference"] = errors - still["errors"]
        print(f"info: settling run without the step: edge error {still['start_error'] * 1e12:.0f} ps at the first "
              f"reference edge, {np.mean(still['errors'][-LAST_CYCLES:]) * 1e12:.2f} ps over the last {LAST_CYCLES} "
              f"cycles")
    return settle


def model_difference(params, env, band, vstart, step, still, cycles, folder, name):
    from model import behavioural

    times, errors = behavioural.step_run(params, env, band, vstart, step, cycles, folder, name)
    _, resting = behavioural.step_run(params, env, band, vstart, still, cycles, folder, f"{name}_still")
    return times, errors - resting, resting


def stage(env, params):
    spicerun.announce(env, CELLS)
    band = chosen_band(params, env["temp"])
    settle = settle_part(env, params, band)
    transistor = transistor_pair(env, params, band)

    folder = Path(env["dir"]) / "model_step"
    folder.mkdir(exist_ok=True)
    settle_model = model_difference(params, env, band, settle["vtap"], settle["start_error"],
                                    settle["still"]["start_error"], SETTLE_CYCLES + 1, folder, "settle_model")
    transistor_model = model_difference(params, env, band, transistor["vstart"], transistor["step"]["start_error"],
                                        transistor["still"]["start_error"], TRANSISTOR_CYCLES + 1, folder,
                                        "transistor_model")
    settle_step = compare("settling run", settle["difference"], settle_model[:2], SETTLE_CYCLES)
    transistor_step = compare("transistor run", transistor["difference"], transistor_model[:2], TRANSISTOR_CYCLES)

    print(f"info: static phase offset (fb late): fitted {params['static_offset_s'] * 1e12:.2f} ps from zero pump charge "
          f"into a held vctrl, settling run without the step "
          f"{np.mean(settle['still']['errors'][-LAST_CYCLES:]) * 1e12:.2f} ps and the model's same run "
          f"{np.mean(settle_model[2][-LAST_CYCLES:]) * 1e12:.2f} ps, each the mean of the last {LAST_CYCLES} cycles")

    counts = transistor["counts"]
    print("info: lock_error_ps from the settling run, over its last ten reference cycles")
    print("info: count from both transistor runs (whole IP on transistors, ten reference cycles each), the count of "
          "oscillator cycles between successive fb edges furthest from 32; power_mw from the run with the step "
          "(serializer loads on their own supply)")
    print("info: step_error_pct is the worse of the settling run and the transistor runs against the model, each as "
          "the run with the step less the same run without it")
    spicerun.figure("lock_error_ps", settle["lock_error"])
    spicerun.figure("count", measure.worst_count(counts, DIVIDE))
    spicerun.figure("power_mw", transistor["power"])
    spicerun.figure("step_error_pct", max(settle_step, transistor_step))


def settle_stage(env):
    # the settling run alone, for the crossings, on parameters fitted at this corner
    from model import fit

    spicerun.announce(env, fit.cells(env))
    params = fit.fit(env, loop_only=True)
    spicerun.announce(env, SETTLE_CELLS)
    settle = settle_part(env, params, chosen_band(params, env["temp"]), differenced=False)
    print("info: lock_error_ps from the settling run, over its last ten reference cycles; the transistor run and "
          "the comparison with the model are left to the full loop bench")
    spicerun.figure("lock_error_ps", settle["lock_error"])


def long_run(env, path):
    from model import params as parameter_sets

    params = parameter_sets.load(path)
    if params["corner"] != env["corner"]:
        raise spicerun.SimulationError(f"{path} is for corner {params['corner']}, not {env['corner']}")
    spicerun.announce(env, CELLS)
    band = search_band(params, env["temp"])
    vfit = lock_voltage(params, band, env["temp"])
    print(f"info: long run of the whole IP on transistors, band {band} from the search on the parameter set {path} "
          f"(netlists sha256 {params[parameter_sets.HASH][:12]}, the present ones), started at its fitted lock "
          f"voltage {vfit:.4f} V")
    result = transistor_run(env, params, band, vfit, PHASE_ERROR, LONG_CYCLES, "long")
    errors = result["errors"]
    print(f"info: long run: within 50 ps after {measure.settle_cycles(errors, 50e-12)} reference cycles")
    spicerun.figure("lock_error_ps", measure.worst(errors[-LAST_CYCLES:], "absmax") * 1e12)
    spicerun.figure("count", measure.worst_count(result["counts"], DIVIDE))
    spicerun.figure("power_mw", result["power"])


LONG_ROWS = ("lock", "lock_count", "power")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"no TOML form for {value!r}")


def table_lines(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def long_config(project, corner="tt", minutes=120):
    """A configuration for the long run alone: the loop bench's entry with its command swapped, and of the
    loop rows only those that the long run prints figures for, read unchanged from the locked limits."""
    import tomllib

    config = tomllib.loads((ROOT / project).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "loop")
    rows = [row for row in limits["spec"] if row["name"] in LONG_ROWS]
    if sorted(row["name"] for row in rows) != sorted(LONG_ROWS):
        raise ValueError(f"{config['include']} lacks a row of {' '.join(LONG_ROWS)}")
    corners = [entry for entry in limits["corner"] if entry["name"] == corner]
    if len(corners) != 1:
        raise ValueError(f"{config['include']} has no corner {corner}")
    lines = [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""]
    lines += table_lines("[models]", limits["models"])
    lines += table_lines("[[corner]]", corners[0])
    lines += table_lines("[library]", config["library"])
    lines += table_lines("[spice]", config["spice"])
    lines += table_lines("[[bench]]", {**bench, "command": "python3 benches/loop.py long", "minutes": minutes})
    for row in rows:
        lines += table_lines("[[spec]]", row)
    return "\n".join(lines)


if __name__ == "__main__":
    import sys

    sys.path.insert(0, str(ROOT))
    try:
        if sys.argv[1:] not in (["long"], ["settle"], ["config"]):
            raise ValueError("usage: loop.py long|settle|config (the model bench runs the whole loop stage)")
        if sys.argv[1] == "config":
            print(long_config("signoff/twiq.toml"), end="")
            sys.exit(0)
        environment = spicerun.environment()
        if sys.argv[1] == "settle":
            settle_stage(environment)
        else:
            long_run(environment, ROOT / "model" / "params" / f"{environment['corner']}.json")
    except (spicerun.SimulationError, ValueError, KeyError, OSError, RuntimeError) as error:
        spicerun.fail(str(error))
