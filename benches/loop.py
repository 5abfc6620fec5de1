import os
import sys

import numpy as np

import measure
import spicerun

CELLS = ["bias", "vref", "pfd", "cp", "lf", "vco", "div2", "vsum", "idac", "cml2cmos", "tspc", "xorpd", "comp"]
LEVELS = ("div16", "qgen", "sensor", "twiq")
STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

REFERENCE = 125e6
TARGET = 4.0e9
DIVIDE = 32
PHASE_ERROR = 200e-12
PROBE = 2e-9
SETTLED_TANK = 6e-9
DRIFT_RUN = 200e-9
SETTLE_CYCLES = 60
LAST_CYCLES = 10
VCO_STEP = 5e-12
MEASURED = {}

# pi model of the off-chip coil: 2 nH, Q = 10 at 4 GHz, 50 fF each end
COIL = """
lcoil lp coil 2n
rcoil coil ln 5.03
clp lp vss 50f
cln ln vss 50f
"""


def digital(name, node, level, vdd):
    return f"v{name} {name}_drive vss {vdd if level else 0}\nr{name} {name}_drive {node} 1k"


def band_sources(band, vdd):
    return "\n".join(digital(f"band{bit}", f"band{bit}", (band >> bit) & 1, vdd) for bit in range(5))


def tank_start(env):
    middle = env["vdd"] / 2
    return f".ic v(lp)={middle + 0.2} v(ln)={middle - 0.2}"


def oscillator_deck(env, band, vctrl, stop=24e-9):
    vdd = env["vdd"]
    return f"""loop bench: oscillator at band {band}, vctrl {vctrl:.4f} V
{spicerun.includes(env)}
.options method=trap
vsupply vdd vss {vdd}
vground vss 0 0
vcontrol vctrl vss {vctrl}
xbias vdd vss nbias pbias ibias_cp ibias_div bias
xvref vdd vss vfloat vss vdd vpre vlo vhi vvar2 vvar1 vvar0 vref
{band_sources(band, vdd)}
xvco vdd vss lp ln vctrl band4 band3 band2 band1 band0 vvar2 vvar1 vvar0 nbias vco
xdiv2 vdd vss lp ln ip in qp qn ibias_div div2
rvfloat vfloat vss 1g
{COIL}
{tank_start(env)}
.tran 2p {stop} 0 {VCO_STEP}
.control
set num_threads=1
run
meas tran tfirst when v(lp)=v(ln) rise=40
meas tran tlast when v(lp)=v(ln) rise=90
echo "oscillator_period = $&tlast $&tfirst"
set wr_singlescale
set wr_vecnames
wrdata oscillator.dat v(lp) v(ln)
.endc
.end
"""


def oscillator_frequency(env, band, vctrl):
    key = (band, round(vctrl, 4))
    if key in MEASURED:
        return MEASURED[key]
    text = spicerun.run(oscillator_deck(env, band, vctrl), f"oscillator_b{band}_v{int(vctrl * 1000)}", env["dir"])
    for line in text.splitlines():
        if line.startswith("oscillator_period"):
            last, first = (float(value) for value in line.split("=")[1].split())
            if last <= first:
                break
            MEASURED[key] = 50 / (last - first)
            return MEASURED[key]
    raise spicerun.SimulationError(f"oscillator at band {band}, vctrl {vctrl} V gave no frequency")


def choose_band(env, vpreset):
    # binary search at the preset voltage, as the controller does, then the nearest neighbour
    low, high = 0, 31
    while low < high:
        middle = (low + high) // 2
        if oscillator_frequency(env, middle, vpreset) < TARGET:
            low = middle + 1
        else:
            high = middle
    candidates = {}
    for band in {max(low - 1, 0), low}:
        candidates[band] = oscillator_frequency(env, band, vpreset)
    band = min(candidates, key=lambda key: abs(candidates[key] - TARGET))
    return band, candidates[band]


def loop_deck(env, band, vstart, release, reference_delay, stop, name):
    vdd = env["vdd"]
    period = 1 / REFERENCE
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

* reference: kit buffers with real edges, first rising edge at the chosen delay
vrefsource refsource vss pulse(0 {vdd} {reference_delay} 40p 40p {period / 2 - 40e-12} {period})
xrefbuffer refsource vss vss vload vload refbar sky130_fd_sc_hd__clkinv_2
xrefdriver refbar vss vss vload vload ref sky130_fd_sc_hd__clkinv_2

* a spare copy of the reference buffers, loaded like the ref pin, gives their delay
vprobesource probesource vss pulse(0 {vdd} {PROBE} 40p 40p {period / 2 - 40e-12} {period})
xprobebuffer probesource vss vss vload vload probebar sky130_fd_sc_hd__clkinv_2
xprobedriver probebar vss vss vload vload probe sky130_fd_sc_hd__clkinv_2
xprobeload1 vload vss probe vload probe1 probe1b tspc
xprobeload2 vload vss probe vload probe2 probe2b tspc

* preset holds vctrl at the tap and the detector in reset until just before the chosen edge
vpreset presetsource vss pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)
rpreset presetsource preset 1k

xtwiq vdd vss ref lp ln i ib q qb fb clk62 band4 band3 band2 band1 band0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
+ preset sense vhi_flag vlo_flag twiq
{loads}
{COIL}
{tank_start(env)}
.nodeset v(xtwiq.vctrl)={vstart}
.ic v(xtwiq.vctrl)={vstart} v(xtwiq.xlf.zero)={vstart}
.save v(ref) v(fb) v(probe) v(lp) v(ln) v(xtwiq.vctrl) i(vsupply)
.tran 2p {stop} 0 {VCO_STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata {name}.dat v(ref) v(fb) v(probe) v(lp) v(ln) v(xtwiq.vctrl) i(vsupply)
.endc
.end
"""


def oscillator_gain(env, band, vctrl):
    below, above = vctrl - 0.1, vctrl + 0.1
    gain = (oscillator_frequency(env, band, above) - oscillator_frequency(env, band, below)) / (above - below)
    if gain <= 0:
        raise spicerun.SimulationError(f"oscillator gain is not positive in band {band}")
    return gain


def oscillator_drift(env, band, vctrl):
    # the varactor gate bias settles over about 50 ns, so the frequency of a short run is not the settled one
    name = f"oscillator_drift_b{band}"
    spicerun.run(oscillator_deck(env, band, vctrl, DRIFT_RUN), name, env["dir"])
    table = measure.load_table(env["dir"] / "oscillator.dat")
    time = table["time"]
    differential = table["v(lp)"] - table["v(ln)"]
    early = (time > SETTLED_TANK) & (time < 24e-9)
    late = time > DRIFT_RUN - 50e-9
    return (measure.frequency(time[late], differential[late], 0.0)
            - measure.frequency(time[early], differential[early], 0.0))


def preset_run(env, band, vstart, name):
    # preset and a silent reference throughout, so this run matches the main one up to its release
    spicerun.run(loop_deck(env, band, vstart, 1.0, 1.0, 24e-9, name), name, env["dir"])
    table = measure.load_table(env["dir"] / f"{name}.dat")
    time = table["time"]
    level = env["vdd"] / 2
    feedback = measure.crossings(time, table["v(fb)"], level, "rise")
    probe = measure.crossings(time, table["v(probe)"], level, "rise")
    feedback = feedback[feedback > SETTLED_TANK]
    if feedback.size == 0 or probe.size == 0:
        raise spicerun.SimulationError("no feedback or reference edge in the preset run")
    settled = time > SETTLED_TANK
    frequency = measure.frequency(time[settled], table["v(lp)"][settled] - table["v(ln)"][settled], 0.0)
    return float(feedback[0]), float(probe[0]) - PROBE, frequency


def main():
    env = spicerun.environment()
    spicerun.announce(env, CELLS)
    vdd = env["vdd"]
    vpreset = vdd / 2

    # the band is the one the controller's search would choose
    band, f_preset = choose_band(env, vpreset)
    gain = oscillator_gain(env, band, vpreset)
    print(f"info: band {band}, {f_preset / 1e9:.4f} GHz at the preset {vpreset:.3f} V and {gain / 1e6:.0f} MHz/V "
          f"(oscillator and divider alone)")

    # vctrl is preset where the settled oscillator inside the IP runs at the target: a short run of the whole IP
    # held at the tap, plus the slow drift that the oscillator alone shows over a long run
    _, _, frequency = preset_run(env, band, vpreset, "preset_estimate")
    drift = oscillator_drift(env, band, vpreset)
    vstart = vpreset + (TARGET - frequency - drift) / gain
    print(f"info: {frequency / 1e9:.4f} GHz inside the IP at the tap, settling drift {drift / 1e6:.1f} MHz")
    feedback_edge, buffer_delay, frequency = preset_run(env, band, vstart, "preset_run")
    print(f"info: vctrl preset to {vstart:.4f} V, {frequency / 1e9:.4f} GHz inside the IP")
    release = feedback_edge - 1e-9
    reference_delay = feedback_edge - PHASE_ERROR - buffer_delay
    stop = reference_delay + SETTLE_CYCLES / REFERENCE + 1e-9

    name = "settle"
    spicerun.run(loop_deck(env, band, vstart, release, reference_delay, stop, name), name, env["dir"])
    table = measure.load_table(env["dir"] / f"{name}.dat")
    time = table["time"]
    reference, feedback = table["v(ref)"], table["v(fb)"]
    oscillator = table["v(lp)"] - table["v(ln)"]
    vctrl = table["v(xtwiq.vctrl)"]

    reference_edges = measure.crossings(time, reference, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    start_error = feedback_edges[np.argmin(abs(feedback_edges - reference_edges[0]))] - reference_edges[0]
    print(f"info: preset released at {release * 1e9:.3f} ns, phase error at the first reference edge "
          f"{start_error * 1e12:.0f} ps")

    error = measure.lock_error_ps(time, reference, feedback, vdd / 2, LAST_CYCLES)
    counts = measure.cycle_counts(time, oscillator + vdd / 2, reference, vdd / 2, LAST_CYCLES)
    count = max(counts, key=lambda value: abs(value - DIVIDE))
    window_end = float(reference_edges[-1])
    window_start = window_end - LAST_CYCLES / REFERENCE
    power = measure.average_power_mw(time, table["i(vsupply)"], vdd, window_start, window_end)

    print(f"info: counts over the last ten reference cycles {' '.join(str(value) for value in counts)}")
    print(f"info: vctrl at the end {vctrl[-1]:.4f} V, from {vstart:.4f} V")
    spicerun.figure("lock_error_ps", error)
    spicerun.figure("count", count)
    spicerun.figure("power_mw", power)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        spicerun.fail(str(error))
