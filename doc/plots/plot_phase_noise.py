import argparse
import re
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {
    "oscillator": "oscillator devices and coil",
    "varactor_bias": "varactor gate bias",
    "pump": "charge pump",
    "filter": "filter resistor",
    "divider": "divide-by-2",
    "feedback": "feedback divider and detector flop",
    "buffers": "corrector and output buffers",
    "reference_input": "reference input buffers",
    "reference_flop": "detector reference flop",
}
HEADER = re.compile(r"at corner (?P<corner>\S+) \((?P<supply>[^)]*)\), band (?P<band>\d+), vctrl (?P<vctrl>[-\d.]+) V, "
                    r"kvco (?P<kvco>[-\d.]+) MHz/V, (?P<total>[-\d.]+) ps rms from 10 kHz to 62.5 MHz")


def find_table(folder, corner, bench, name):
    """The one file of that name that a bench left for a corner in a signoff output folder."""
    folder = Path(folder)
    if (folder / name).is_file():
        return folder / name
    found = sorted(path for path in folder.rglob(name)
                   if path.parent.parent.name == bench and path.parent.name.split("_")[0] == corner)
    if len(found) != 1:
        listed = ", ".join(str(path) for path in found) or "none"
        raise SystemExit(f"error: need one {bench} {name} for corner {corner} under {folder}, found {listed}")
    return found[0]


def read(path):
    if not Path(path).is_file():
        raise SystemExit(f"error: no phase noise table {path}")
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise SystemExit(f"error: {path} is not a phase noise table")
    lock = HEADER.search(lines[0])
    if lock is None:
        raise SystemExit(f"error: {path} gives no corner, kvco and total jitter in its first line")
    names = lines[1].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[2:]])
    except ValueError as error:
        raise SystemExit(f"error: {path} holds a row that is not numbers: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SystemExit(f"error: {path} has rows of the wrong length")
    table = {name: rows[:, index] for index, name in enumerate(names)}
    missing = [name for name in ["frequency_hz", "total", "free_running", *LABELS] if name not in table]
    if missing:
        raise SystemExit(f"error: {path} has no column {', '.join(missing)}")
    if not np.all(np.isfinite(rows)):
        raise SystemExit(f"error: {path} holds non-finite values")
    return lock.groupdict(), table


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from a model bench run")
    parser.add_argument("folder", help="signoff output folder, or the model bench's own folder")
    parser.add_argument("run", help="name of the run, printed under the plot")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", help="image file, doc/plots/phase_noise_CORNER.png if not given")
    arguments = parser.parse_args()

    path = find_table(arguments.folder, arguments.corner, "model", "phase_noise.txt")
    lock, table = read(path)
    if lock["corner"] != arguments.corner:
        raise SystemExit(f"error: {path} is from corner {lock['corner']}, not {arguments.corner}")
    frequency = table["frequency_hz"]

    figure, axes = plt.subplots(figsize=(7.2, 4.6))
    for name, label in LABELS.items():
        # the two reference terms come out close, so one is dotted
        style = ":" if name == "reference_flop" else "-"
        axes.semilogx(frequency, table[name], linewidth=1, linestyle=style, label=label)
    axes.semilogx(frequency, table["total"], color="black", linewidth=1.6, label="total, closed loop")
    axes.semilogx(frequency, table["free_running"], color="grey", linestyle="--", linewidth=1,
                  label="oscillator, free running")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise on the 4 GHz carrier (dBc/Hz)")
    axes.set_title("Phase noise by source, a model estimate from the impulse sensitivity\n"
                   "and .noise of the schematic cells, shaped by the phase-domain loop", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))

    caption = (f"{arguments.run}, corner {lock['corner']} ({lock['supply']}): {lock['total']} ps rms from 10 kHz to "
               f"62.5 MHz at the I output, Kvco {lock['kvco']} MHz/V in band {lock['band']} at {lock['vctrl']} V")
    figure.text(0.01, 0.015, textwrap.fill(caption, 130), fontsize=7, verticalalignment="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    output = Path(arguments.output or Path(__file__).parent / f"phase_noise_{arguments.corner}.png")
    figure.savefig(output, dpi=80)
    print(f"info: {output} from {path}")


if __name__ == "__main__":
    main()
