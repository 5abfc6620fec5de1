import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# phase_noise_tt.png was drawn from the table that this command left in its output folder
RUN = "python3 -m model.jitter build/run_noise/spec/vco/tt_temp_27 tt build/run_noise/jitter_tt"

LABELS = {
    "oscillator": "oscillator devices and coil",
    "varactor_bias": "varactor gate bias",
    "pump": "charge pump",
    "filter": "filter resistor",
    "divider": "divide-by-2",
    "feedback": "feedback divider and detector",
    "buffers": "corrector and output buffers",
}


def read(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ValueError(f"{path} is not a phase noise table")
    names = lines[1].split()
    rows = np.array([[float(field) for field in line.split()] for line in lines[2:]])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path} has rows of the wrong length")
    return lines[0].lstrip("# "), {name: rows[:, index] for index, name in enumerate(names)}


def main(run_folder, output):
    caption, table = read(Path(run_folder) / "phase_noise.txt")
    frequency = table["frequency_hz"]

    figure, axes = plt.subplots(figsize=(7.2, 4.4))
    for name, label in LABELS.items():
        axes.semilogx(frequency, table[name], linewidth=1, label=label)
    axes.semilogx(frequency, table["total"], color="black", linewidth=1.6, label="total, closed loop")
    axes.semilogx(frequency, table["free_running"], color="grey", linestyle="--", linewidth=1,
                  label="oscillator, free running")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise on the 4 GHz carrier (dBc/Hz)")
    corner, _, lock = caption.split("model/jitter.py ")[-1].partition(", band ")
    axes.set_title(f"Estimate from the impulse sensitivity and .noise {corner}\nband {lock}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.text(0.01, 0.01, RUN, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
