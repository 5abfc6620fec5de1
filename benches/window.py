import numpy as np

import measure
import spicerun

CELLS = ["comp", "vref"]
PERIOD = 16e-9
MARGIN = 0.02
CYCLES_PER_CASE = 4
CHECKED_PER_CASE = 2


def thresholds(env):
    vdd = env["vdd"]
    text = f"""window bench: thresholds
{spicerun.includes(env)}
vsupply vdd vss {vdd}
vground vss 0 0
xvref vdd vss vctrl vss presetb vpre vlo vhi vvar2 vvar1 vvar0 vref
vpresetb presetb vss {vdd}
rcontrol vctrl vss 1meg
.control
set num_threads=1
op
print v(vhi) v(vlo)
.endc
.end
"""
    log = spicerun.run(text, "thresholds", env["dir"])
    values = {}
    for name in ("vhi", "vlo"):
        found = [line for line in log.splitlines() if line.strip().startswith(f"v({name}) =")]
        if len(found) != 1:
            raise ValueError(f"no operating point for {name} in the thresholds log")
        values[name] = float(found[0].split("=")[1])
    return values["vhi"], values["vlo"]


def cases(vhi, vlo):
    # vctrl, expected vhi_flag, expected vlo_flag
    return [(vhi + MARGIN, 1, 0), (vhi - MARGIN, 0, 0), (vlo + MARGIN, 0, 0), (vlo - MARGIN, 0, 1)]


def deck(env, steps):
    vdd = env["vdd"]
    length = CYCLES_PER_CASE * PERIOD
    points = []
    for index, (vctrl, _, _) in enumerate(steps):
        start = index * length
        points += [f"{start + 1e-9:.4e} {vctrl:.5f}" if index else f"0 {vctrl:.5f}", f"{start + length:.4e} {vctrl:.5f}"]
    stop = len(steps) * length + PERIOD / 4
    return f"""window bench: decisions
{spicerun.includes(env)}
.options method=trap
vsupply vdd vss {vdd}
vground vss 0 0
xvref vdd vss vctrl vss presetb vpre vlo vhi vvar2 vvar1 vvar0 vref
vpresetb presetb vss {vdd}

* control voltage through 1 kohm onto the loop filter shunt capacitance
vcontrol vctrl_source vss pwl({' '.join(points)})
rcontrol vctrl_source vctrl 1k
ccontrol vctrl vss 1.2p

* clock through 100 ohm with 30 ps edges
vclock clock_source vss pulse(0 {vdd} {PERIOD / 2} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})
rclock clock_source clk62 100

xhigh vdd vss vctrl vhi clk62 vhi_flag comp
xlow vdd vss vlo vctrl clk62 vlo_flag comp
cflag_high vhi_flag vss 5f
cflag_low vlo_flag vss 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 50p
wrdata decisions.txt v(clk62) v(vctrl) v(vhi) v(vlo) v(vhi_flag) v(vlo_flag)
.endc
.end
"""


def decisions(env, steps):
    table = measure.load_table(env["dir"] / "decisions.txt")
    time = table["time"]
    vdd = env["vdd"]
    edges = measure.crossings(time, table["v(clk62)"], vdd / 2, "rise")
    length = CYCLES_PER_CASE * PERIOD
    errors = 0
    for index, (vctrl, high, low) in enumerate(steps):
        inside = edges[(edges > index * length) & (edges < (index + 1) * length)]
        if len(inside) < CHECKED_PER_CASE:
            raise ValueError(f"case {index}: {len(inside)} clock edges, {CHECKED_PER_CASE} needed")

        # each decision is read half a period after its edge
        for edge in inside[-CHECKED_PER_CASE:]:
            sample = edge + PERIOD / 2 - 1e-9
            flag_high = np.interp(sample, time, table["v(vhi_flag)"]) > vdd / 2
            flag_low = np.interp(sample, time, table["v(vlo_flag)"]) > vdd / 2
            errors += int(flag_high != bool(high)) + int(flag_low != bool(low))
        print(f"info: vctrl {vctrl:.4f} V: vhi_flag {int(flag_high)} (want {high}), vlo_flag {int(flag_low)} (want {low})")
    return errors


def main():
    env = spicerun.environment()
    spicerun.announce(env, CELLS)
    vhi, vlo = thresholds(env)
    print(f"info: thresholds vhi {vhi:.4f} V ({vhi / env['vdd']:.3f} vdd), vlo {vlo:.4f} V ({vlo / env['vdd']:.3f} vdd)")
    steps = cases(vhi, vlo)
    spicerun.run(deck(env, steps), "decisions", env["dir"])
    spicerun.figure("window_errors", decisions(env, steps))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        spicerun.fail(str(error))
