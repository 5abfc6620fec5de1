import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure


def main(run_folder, output, title):
    table = measure.load_table(Path(run_folder) / "settle.dat")
    time = table["time"]
    level = float(table["v(ref)"].max()) / 2
    release = measure.crossings(time, table["v(preset)"], level, "fall")
    if release.size != 1:
        raise ValueError(f"preset fell {release.size} times in {run_folder}, expected once")
    edges, errors = measure.edge_errors(time, table["v(ref)"], table["v(fb)"], level, after=release[0])
    start = release[0]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot((time - start) * 1e9, table["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot((edges - start) * 1e9, errors * 1e12, marker=".", markersize=3, linewidth=0.8)
    lower.axhline(50, color="grey", linestyle=":")
    lower.axhline(-50, color="grey", linestyle=":")
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time from preset release (ns)")
    upper.set_xlim(-50, None)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
