import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure


def main(run_folder, output, title):
    table = measure.load_table(Path(run_folder) / "settle.dat")
    time = table["time"]
    vdd = float(np.max(table["v(ref)"]))
    reference = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    feedback = measure.crossings(time, table["v(fb)"], vdd / 2, "rise")
    errors = np.array([feedback[np.argmin(abs(feedback - edge))] - edge for edge in reference])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot(time * 1e9, table["v(xtwiq.vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot(reference * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    lower.axhline(50, color="grey", linestyle=":")
    lower.axhline(-50, color="grey", linestyle=":")
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
