from pathlib import Path

import numpy as np
import pytest

import oscillator

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def write_point(path, frequency, peak, current=-4e-3, swap=False, columns=("v(lp)", "v(ln)", "i(vcore)"),
                start=None):
    time = np.arange(0, 2e-9, 2e-12)
    half = peak / 2 * np.sin(2 * np.pi * frequency * time + 0.3)
    if start is not None:
        # a kicked tank at another frequency and twice the swing before it settles
        early = time < start[0]
        half[early] = peak * np.sin(2 * np.pi * start[1] * time[early] + 0.3)
    lp, ln = VDD / 2 + half, VDD / 2 - half
    if swap:
        lp, ln = ln, lp
    values = {"v(lp)": lp, "v(ln)": ln, "i(vcore)": np.full(time.size, current)}
    names = ["time", *columns]
    rows = np.column_stack([time] + [values[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reading_known_tank(tmp_path):
    row = oscillator.reading(write_point(tmp_path / "point.txt", 4.0e9, 0.6))
    assert row["f"] == pytest.approx(4.0e9, rel=1e-3)
    assert row["amplitude"] == pytest.approx(0.6, rel=0.01)
    assert row["current"] == pytest.approx(-4e-3)


def test_reading_half_frequency(tmp_path):
    row = oscillator.reading(write_point(tmp_path / "point.txt", 2.0e9, 0.6))
    assert row["f"] == pytest.approx(2.0e9, rel=1e-3)


def test_reading_swapped_sides(tmp_path):
    row = oscillator.reading(write_point(tmp_path / "point.txt", 3.9e9, 0.8, swap=True))
    assert row["f"] == pytest.approx(3.9e9, rel=1e-3)
    assert row["amplitude"] == pytest.approx(0.8, rel=0.01)


def test_reading_still_tank_fails(tmp_path):
    with pytest.raises(ValueError):
        oscillator.reading(write_point(tmp_path / "point.txt", 4.0e9, 0.0))


def test_reading_skips_the_settling_cycles(tmp_path):
    path = write_point(tmp_path / "point.txt", 4.0e9, 0.6, start=(0.8e-9, 3.0e9))
    row = oscillator.reading(path, settle=0.8e-9)
    assert row["f"] == pytest.approx(4.0e9, rel=1e-3)
    assert row["amplitude"] == pytest.approx(0.6, rel=0.01)
    assert oscillator.reading(path)["f"] < 3.8e9


def test_reading_settle_beyond_record_fails(tmp_path):
    with pytest.raises(ValueError):
        oscillator.reading(write_point(tmp_path / "point.txt", 4.0e9, 0.6), settle=2.5e-9)


def test_deck_kick_follows_each_run():
    env = {"vdd": VDD, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    points = [(0, 0.4), (1, 0.4), (2, 0.4)]
    lines = oscillator.deck(env, points, "sweep").splitlines()
    runs = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    outputs = [line for line in lines if line.startswith("wrdata sweep_") and "supply" not in line]
    kicks = [number for number, line in enumerate(lines) if line.startswith("alter @ikick[pulse]")]
    scaling = [number for number, line in enumerate(lines) if line.startswith("set kick =")]

    # one warm-up run of the first point, then one run and one record a point
    assert len(runs) == len(points) + 1
    assert outputs == [f"wrdata sweep_{index}.txt v(lp) v(ln) i(vcore)" for index in range(len(points))]
    assert all(kick < run < scale for kick, run, scale in zip(kicks, runs, scaling[1:]))
    assert lines.index("set kick = " + str(oscillator.KICK)) < kicks[0]


def test_reading_missing_vector_fails(tmp_path):
    with pytest.raises(ValueError):
        oscillator.reading(write_point(tmp_path / "point.txt", 4.0e9, 0.6, columns=("v(lp)", "v(ln)")))


def test_reading_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        oscillator.reading(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        oscillator.reading(CASES / "wrdata_text.txt")


def test_band_code_bits():
    lines = oscillator.band_alters(5, VDD).splitlines()
    assert lines == [f"alter vband0 dc={VDD}", "alter vband1 dc=0", f"alter vband2 dc={VDD}",
                     "alter vband3 dc=0", "alter vband4 dc=0"]
    sources = oscillator.band_sources(16, VDD)
    assert f"vband4 band4_drive vss {VDD}" in sources
    assert "vband0 band0_drive vss 0" in sources
