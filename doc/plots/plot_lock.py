import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure
from plot_phase_noise import find_table


def run_corner(folder):
    """Corner, supply and temperature from the header that signoff wrote beside a bench's output."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise SystemExit(f"error: no header.spice beside {folder}, so the corner is unknown")
    lines = header.read_text().splitlines()
    corner = lines[0].lstrip("* ").strip() if lines and lines[0].startswith("*") else ""
    temp = next((line.split()[1] for line in lines if line.lower().startswith(".temp")), None)
    vdd = next((line.split("=")[1] for line in lines if line.lower().startswith(".param vdd=")), None)
    if not corner or temp is None or vdd is None:
        raise SystemExit(f"error: {header} gives no corner, .temp or vdd")
    return corner, vdd, temp


def main():
    parser = argparse.ArgumentParser(description="Settling run of the loop bench")
    parser.add_argument("folder", help="signoff output folder, or the loop bench's own folder")
    parser.add_argument("run", help="name of the run, printed under the plot")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", help="image file, doc/plots/lock_CORNER.png if not given")
    arguments = parser.parse_args()

    path = find_table(arguments.folder, arguments.corner, "loop", "settle.dat")
    corner, vdd, temp = run_corner(path.parent)
    if corner != arguments.corner:
        raise SystemExit(f"error: {path} is from corner {corner}, not {arguments.corner}")
    table = measure.load_table(path)
    missing = [name for name in ("time", "v(ref)", "v(fb)", "v(preset)", "v(vctrl)") if name not in table]
    if missing:
        raise SystemExit(f"error: {path} has no column {', '.join(missing)}")
    time = table["time"]
    level = float(table["v(ref)"].max()) / 2
    release = measure.crossings(time, table["v(preset)"], level, "fall")
    if release.size != 1:
        raise SystemExit(f"error: preset fell {release.size} times in {path}, expected once")
    start = release[0]
    edges, errors = measure.edge_errors(time, table["v(ref)"], table["v(fb)"], level, after=start)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.8))
    upper.plot((time - start) * 1e9, table["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot((edges - start) * 1e9, errors * 1e12, marker=".", markersize=3, linewidth=0.8)
    lower.axhline(50, color="grey", linestyle=":")
    lower.axhline(-50, color="grey", linestyle=":")
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time from preset release (ns)")
    upper.set_xlim(-50, None)
    upper.set_title("Settling run: oscillator and dividers behavioural, detector, pump, filter,\n"
                    "bias, references and window comparators on schematic transistors", fontsize=8)

    if errors.size == 0:
        raise SystemExit(f"error: {path} has no reference edge after the preset release")
    caption = (f"{arguments.run}, corner {corner} ({vdd} V, {temp} C), edge error {errors[0] * 1e12:.0f} ps at the "
               f"first reference edge after release")
    figure.text(0.01, 0.015, textwrap.fill(caption, 110), fontsize=7, verticalalignment="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    output = Path(arguments.output or Path(__file__).parent / f"lock_{arguments.corner}.png")
    figure.savefig(output, dpi=90)
    print(f"info: {output} from {path}")


if __name__ == "__main__":
    main()
