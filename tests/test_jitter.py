import math

import numpy as np
import pytest

from model import equations, jitter

START = {
    "corner": "tt", "vdd": 1.8, "temp": 27, "vco_ftop_hz": 4.5e9, "vco_kband": 0.0172, "vco_kv1": 0.09,
    "vco_kv2": 0.0, "vco_vmid": 0.9, "vco_tc": -1.1e-4, "icp_a": 200e-6, "icp_mismatch_a": 0.0, "icp_tc": 0.0,
    "r_ohm": 9.2e3, "c1_f": 28.8e-12, "c2_f": 1.2e-12, "pfd_reset_s": 150e-12, "feedback_delay_s": 600e-12,
    "grid_v": [0.4, 0.9, 1.4], "icp_up_grid_a": [190e-6, 200e-6, 210e-6], "icp_down_grid_a": [190e-6, 200e-6, 210e-6],
    "c2_grid_f": [1.4e-12, 1.2e-12, 1.0e-12],
}

GRID = np.logspace(3, 8, 501)


# integration

def test_flat_floor_on_the_4ghz_carrier():
    # -100 dBc/Hz from 10 kHz to 62.5 MHz: sqrt(2 * 1e-10 * 62.49e6) rad over 2 pi 4 GHz
    expected = math.sqrt(2 * 1e-10 * (62.5e6 - 10e3)) / (2 * math.pi * 4e9)
    result = jitter.integrate_jitter(GRID, np.full_like(GRID, -100.0), 4e9)
    assert result == pytest.approx(expected, rel=1e-3)
    assert result == pytest.approx(4.448e-12, rel=2e-3)


def test_divided_carrier_gives_the_same_time_jitter():
    at_vco = jitter.integrate_jitter(GRID, np.full_like(GRID, -100.0), 4e9)
    at_output = jitter.integrate_jitter(GRID, np.full_like(GRID, -100.0 - 20 * math.log10(2)), 2e9)
    assert at_output == pytest.approx(at_vco, rel=1e-3)
    assert jitter.integrate_jitter(GRID, np.full_like(GRID, -100.0), 2e9) == pytest.approx(2 * at_vco, rel=1e-3)


def test_slope_of_20_db_a_decade_integrates_exactly():
    ssb = -90 - 20 * np.log10(GRID / 1e6)
    power = 2 * 1e-9 * 1e12 * (1 / 10e3 - 1 / 62.5e6)
    expected = math.sqrt(power) / (2 * math.pi * 4e9)
    assert jitter.integrate_jitter(GRID, ssb, 4e9) == pytest.approx(expected, rel=2e-3)


def test_integration_refuses_bad_input():
    with pytest.raises(jitter.NoiseError):
        jitter.integrate_jitter(GRID, np.where(GRID > 1e6, np.nan, -100.0), 4e9)
    with pytest.raises(jitter.NoiseError):
        jitter.integrate_jitter(GRID[GRID > 1e5], np.full(np.sum(GRID > 1e5), -100.0), 4e9)
    with pytest.raises(jitter.NoiseError):
        jitter.integrate_jitter(GRID[::-1], np.full_like(GRID, -100.0), 4e9)
    with pytest.raises(jitter.NoiseError):
        jitter.integrate_jitter(GRID, np.full(10, -100.0), 4e9)


# loop and lock point

def test_lock_point_of_the_start_values():
    values = jitter.check_params(START)
    band, vctrl, kvco = jitter.lock_point(values)
    assert band == 16
    assert equations.oscillator_frequency(values, band, vctrl, 27) == pytest.approx(4e9, rel=1e-4)
    # f kv1 / 2x at x = (4.5 / 4)^2
    assert kvco == pytest.approx(4e9 * 0.09 / (2 * 1.125 ** 2), rel=0.01)


def test_loop_shaping_ends():
    values = jitter.check_params(START)
    shaping = jitter.transfers(values, jitter.lock_values(START, 0.9), 180e6, np.array([1e3, 100e6]))
    assert shaping["feedback"][0] == pytest.approx(1, rel=1e-3)
    assert shaping["tank"][0] < 1e-4
    assert shaping["tank"][1] == pytest.approx(1, rel=0.05)
    assert shaping["feedback"][1] < 0.01
    # in band a pump current shows as N / Icp in oscillator phase, 2 pi 32 / 200 uA
    assert math.sqrt(shaping["control"][0]) == pytest.approx(2 * math.pi * 32 / 200e-6, rel=0.01)


def test_shaping_follows_the_pump_and_node_of_the_lock():
    values = jitter.check_params(START)
    loop = jitter.lock_values(START, 0.9)
    assert loop == pytest.approx({"icp": 200e-6, "c2": 1.2e-12})
    stronger = jitter.transfers(values, dict(loop, icp=400e-6), 180e6, np.array([1e3]))
    assert math.sqrt(stronger["control"][0]) == pytest.approx(2 * math.pi * 32 / 400e-6, rel=0.01)

    # a larger node capacitance lowers the filter pole, so the control path falls faster above it
    base = jitter.transfers(values, loop, 180e6, np.array([50e6]))
    loaded = jitter.transfers(values, dict(loop, c2=2.4e-12), 180e6, np.array([50e6]))
    assert loaded["control"][0] < 0.5 * base["control"][0]


def test_lock_values_follow_the_grid():
    assert jitter.lock_values(START, 0.9) == pytest.approx({"icp": 200e-6, "c2": 1.2e-12})
    assert jitter.lock_values(START, 1.15) == pytest.approx({"icp": 205e-6, "c2": 1.1e-12})
    assert jitter.lock_values(START, 0.4) == pytest.approx({"icp": 190e-6, "c2": 1.4e-12})


def test_lock_values_missing_or_garbled():
    with pytest.raises(jitter.NoiseError, match="c2_grid_f"):
        jitter.lock_values({key: value for key, value in START.items() if key != "c2_grid_f"}, 0.9)
    with pytest.raises(jitter.NoiseError, match="icp_up_grid_a"):
        jitter.lock_values(dict(START, icp_up_grid_a=["190u", "200u", "210u"]), 0.9)
    with pytest.raises(jitter.NoiseError, match="one length"):
        jitter.lock_values(dict(START, icp_down_grid_a=[200e-6, 200e-6]), 0.9)
    with pytest.raises(jitter.NoiseError, match="rising"):
        jitter.lock_values(dict(START, grid_v=[1.4, 0.9, 0.4]), 0.9)
    with pytest.raises(jitter.NoiseError, match="c2"):
        jitter.lock_values(dict(START, c2_grid_f=[-1e-12] * 3), 0.9)


def test_parameters_missing_or_garbled():
    missing = {key: value for key, value in START.items() if key != "icp_a"}
    with pytest.raises(jitter.NoiseError, match="icp_a"):
        jitter.check_params(missing)
    with pytest.raises(jitter.NoiseError, match="r_ohm"):
        jitter.check_params(dict(START, r_ohm="9k2"))
    with pytest.raises(jitter.NoiseError, match="c1_f"):
        jitter.check_params(dict(START, c1_f=float("nan")))


def test_estimate_fails_before_any_run(tmp_path):
    env = {"corner": "tt", "vdd": 1.8, "temp": 27.0}
    with pytest.raises(jitter.NoiseError):
        jitter.jitter_estimate(env, {key: value for key, value in START.items() if key != "vco_kv1"}, tmp_path)
    with pytest.raises(jitter.NoiseError):
        jitter.jitter_estimate(env, START, tmp_path / "absent")


# impulse sensitivity

def synthetic_kicks(sensitivity, drift=0.0):
    frequency = 4e9
    kicks = jitter.kick_times(frequency, kicks=24)
    time = np.arange(0, kicks[-1] + 3e-9, 0.5e-12)
    theta = 2 * np.pi * frequency * time + np.pi * drift * (time / 50e-9) ** 2
    phases, steps = [], []
    for kick in kicks:
        phase = float(np.interp(kick, time, theta)) % (2 * np.pi)
        step = sensitivity(phase) * jitter.KICK_CHARGE
        theta = theta + step * (time >= kick)
        phases.append(phase)
        steps.append(step)
    return time, np.sin(theta), kicks, np.array(phases)


def known(phase):
    return 1.1e12 * np.cos(phase) + 2e11 * np.sin(2 * phase) + 5e10


def test_isf_of_a_known_kick_response():
    time, signal, kicks, phases = synthetic_kicks(known, drift=0.02)
    result = jitter.impulse_sensitivity(time, signal, kicks, jitter.KICK_CHARGE)
    assert result["period"] == pytest.approx(250e-12, rel=1e-3)
    assert np.allclose(result["phase"], phases, atol=0.01)
    assert np.allclose(result["sensitivity"], known(phases), atol=0.01 * 1.1e12)
    fit = jitter.fourier_fit(result["phase"], result["sensitivity"])
    assert fit["dc"] == pytest.approx(5e10, abs=1e10)
    assert fit["rms"] == pytest.approx(math.sqrt(5e10 ** 2 + (1.1e12 ** 2 + 2e11 ** 2) / 2), rel=0.01)


def test_isf_sign_follows_the_kick():
    time, signal, kicks, phases = synthetic_kicks(lambda phase: -known(phase))
    result = jitter.impulse_sensitivity(time, signal, kicks, jitter.KICK_CHARGE)
    assert np.allclose(result["sensitivity"], -known(phases), atol=0.01 * 1.1e12)


def test_isf_refuses_bad_input():
    time, signal, kicks, _ = synthetic_kicks(known)
    with pytest.raises(ValueError):
        jitter.impulse_sensitivity(time, signal, None, jitter.KICK_CHARGE)
    with pytest.raises(ValueError):
        jitter.impulse_sensitivity(time, np.where(time > 5e-9, np.nan, signal), kicks, jitter.KICK_CHARGE)
    with pytest.raises(ValueError):
        jitter.impulse_sensitivity(time, signal[:-5], kicks, jitter.KICK_CHARGE)
    with pytest.raises(ValueError):
        jitter.impulse_sensitivity(time, signal, kicks[::-1], jitter.KICK_CHARGE)
    with pytest.raises(jitter.NoiseError):
        jitter.impulse_sensitivity(time, np.full_like(signal, 0.3), kicks, jitter.KICK_CHARGE)
    with pytest.raises(jitter.NoiseError):
        jitter.fourier_fit(np.arange(5.0), np.ones(5))


# noise runs

def test_pulsed_pump_noise():
    grid = np.logspace(3, 10.3, 74)
    white = np.full_like(grid, 1e-22)
    duty = 150e-12 * 125e6
    folded = jitter.pulsed_density(np.array([1e4, 1e6]), grid, white, duty, 125e6)
    assert folded == pytest.approx(duty * 1e-22, rel=0.01)

    # slow noise passes as duty squared
    slow = 1e-22 * (1 + 1e6 / grid)
    folded = jitter.pulsed_density(np.array([1e4]), grid, slow, duty, 125e6)
    assert folded[0] == pytest.approx(duty * 1e-22 + duty ** 2 * 1e-22 * 100, rel=0.02)


def test_spectrum_missing_garbled_or_negative(tmp_path):
    with pytest.raises(jitter.NoiseError):
        jitter.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 abc\n")
    with pytest.raises(jitter.NoiseError):
        jitter.read_spectrum(garbled)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" frequency v(out)\n 1e3 2e-12\n 1e4 2e-12\n")
    with pytest.raises(jitter.NoiseError):
        jitter.read_spectrum(wrong)
    negative = tmp_path / "negative.txt"
    negative.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 nan\n")
    with pytest.raises(jitter.NoiseError):
        jitter.read_spectrum(negative)
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n")
    grid, density = jitter.read_spectrum(good)
    assert density == pytest.approx([4e-24, 1e-24])


def test_oscillator_noise_in_the_hajimiri_lee_form():
    # L = sensitivity rms^2 * S / (2 w^2) for white noise, dc^2 * S for the low-frequency excess
    amplitude, dc = 1e12, 2e10
    isf = {"coefficients": np.array([dc, amplitude, 0, 0, 0, 0, 0]), "rms": math.sqrt(dc ** 2 + amplitude ** 2 / 2)}
    frequency = np.array([1e4, 1e6])
    phases = 2 * np.pi * np.arange(12) / 12
    white, excess = 1e-22, 1e-20
    densities = [(np.array([white + excess, white]), white)] * 12
    kelvin, carrier = 300.0, 4e9
    tank, varactor = jitter.oscillator_noise(isf, densities, phases, np.zeros(2), 180e6, kelvin, frequency, carrier)
    coil = 4 * jitter.BOLTZMANN * kelvin * jitter.COIL_OHM / (
        jitter.COIL_OHM ** 2 + (2 * math.pi * carrier * jitter.COIL_HENRY) ** 2)
    omega = 2 * np.pi * frequency
    expected = (isf["rms"] ** 2 * (white + coil) + np.array([dc ** 2 * excess, 0])) / (2 * omega ** 2)
    assert tank == pytest.approx(expected, rel=1e-6)
    assert varactor == pytest.approx([0, 0])

    # varactor gate noise: (kvco / 6)^2 S / f^2, halved for one sideband
    _, varactor = jitter.oscillator_noise(isf, densities, phases, np.full(2, 1e-16), 180e6, kelvin, frequency,
                                          carrier)
    assert varactor == pytest.approx((30e6) ** 2 * 1e-16 / frequency ** 2 / 2, rel=1e-6)


def test_stage_jitter_from_slew_rate():
    time = np.arange(0, 5e-9, 1e-12)
    signal = 0.35 * np.sin(2 * np.pi * 2e9 * time + 0.3)
    slew = jitter.crossing_slew(time, signal)
    assert slew == pytest.approx(0.35 * 2 * np.pi * 2e9, rel=1e-3)
    with pytest.raises(jitter.NoiseError):
        jitter.crossing_slew(time, signal + 1)

    # kT/C over the slew rate, each output node counted, at 300 K
    rows = jitter.stage_jitter(300 - 273.15, slew)
    group, stage, where, sigma = rows[0]
    assert (group, stage, where) == ("divider", "div2", "loop")
    expected = math.sqrt(2 * (1 + jitter.EXCESS_NOISE) * jitter.BOLTZMANN * 300 / 40e-15) / slew
    assert sigma == pytest.approx(expected, rel=1e-9)
    with pytest.raises(jitter.NoiseError):
        jitter.stage_jitter(27, 0.0)


# assembly of the contributors

BAND = jitter.HIGH - jitter.LOW
FLAT = np.logspace(math.log10(jitter.LOW), math.log10(jitter.HIGH), 121)


def unit_shaping(**overrides):
    shaping = {name: np.ones_like(FLAT) for name in ("tank", "output", "feedback", "control")}
    shaping.update({name: np.full_like(FLAT, value) for name, value in overrides.items()})
    return shaping


def quiet_sources(stages, **overrides):
    sources = {name: np.zeros_like(FLAT) for name in ("oscillator", "varactor_bias", "pump", "filter")}
    sources.update({"kvco": 180e6, "stages": stages})
    sources.update(overrides)
    return sources


def test_flat_oscillator_noise_through_a_unit_transfer():
    # -100 dBc/Hz single sideband over the band: sqrt(2 1e-10 62.49 MHz) rad over 2 pi 4 GHz
    sources = quiet_sources([("feedback", "quiet", "detector", 0.0)], oscillator=np.full_like(FLAT, 1e-10))
    noise, result = jitter.assemble(sources, unit_shaping(), 180e6, FLAT)
    assert result["oscillator"] == pytest.approx(math.sqrt(2e-10 * BAND) / (2 * math.pi * 4e9), rel=2e-3)
    assert result["oscillator"] == pytest.approx(4.448e-12, rel=2e-3)
    assert noise["oscillator"] == pytest.approx(np.full_like(FLAT, -100.0), abs=1e-3)
    assert noise["total"] == pytest.approx(np.full_like(FLAT, -100.0), abs=1e-3)
    assert result["feedback"] < 1e-100


def test_detector_stage_is_sampled_at_the_reference():
    # 1 ps a reference period, white over 0 to 62.5 MHz, so nearly all of it falls in the band
    sigma = 1e-12
    for group in ["feedback", "reference_input", "reference_flop"]:
        _, result = jitter.assemble(quiet_sources([(group, "flop", "detector", sigma)]), unit_shaping(), 180e6, FLAT)
        assert result[group] == pytest.approx(sigma * math.sqrt(2 * BAND / 125e6), rel=2e-3)
        assert result[group] == pytest.approx(1e-12, rel=2e-3)

    # the loop's low-pass carries it, the high-pass does not
    _, result = jitter.assemble(quiet_sources([("feedback", "flop", "detector", sigma)]),
                                unit_shaping(feedback=0.25, tank=0.0), 180e6, FLAT)
    assert result["feedback"] == pytest.approx(0.5e-12, rel=2e-3)


def test_output_and_loop_stages_at_the_output_rate():
    sigma = 1e-12
    at_output = sigma * math.sqrt(2 * BAND / 2e9)
    _, result = jitter.assemble(quiet_sources([("buffers", "driver", "output", sigma)]),
                                unit_shaping(tank=0.0, feedback=0.0), 180e6, FLAT)
    assert result["buffers"] == pytest.approx(at_output, rel=2e-3)
    assert result["buffers"] == pytest.approx(0.25e-12, rel=2e-3)

    # in the loop: 2 GHz through the high-pass, the detector's extra 15/16 of the 125 MHz density through the low-pass
    _, result = jitter.assemble(quiet_sources([("divider", "div2", "loop", sigma)]),
                                unit_shaping(output=0.0, feedback=0.0), 180e6, FLAT)
    assert result["divider"] == pytest.approx(at_output, rel=2e-3)
    _, result = jitter.assemble(quiet_sources([("divider", "div2", "loop", sigma)]),
                                unit_shaping(output=0.0, tank=0.0), 180e6, FLAT)
    assert result["divider"] == pytest.approx(sigma * math.sqrt(2 * BAND * (1 / 125e6 - 1 / 2e9)), rel=2e-3)
    assert result["divider"] == pytest.approx(math.sqrt(15 / 16) * 1e-12, rel=2e-3)


def test_loop_stage_in_band_sees_the_detector_samples():
    # deep in band the loop copies the sampled edge onto the 15 other edges of each reference period
    values = jitter.check_params(START)
    loop = jitter.lock_values(START, 0.9)
    frequency = np.array([1e4, 2e4])
    shaping = jitter.transfers(values, loop, 180e6, frequency)
    density = jitter.stage_phase("loop", 1e-12, shaping) / (2 * math.pi * 4e9) ** 2
    assert density == pytest.approx(2 * 1e-24 * 15 / 2e9, rel=0.01)
    with pytest.raises(jitter.NoiseError):
        jitter.stage_phase("tank", 1e-12, shaping)


def test_unequal_stages_in_either_order():
    small, large = 0.3e-12, 0.7e-12
    expected = math.sqrt(small ** 2 + large ** 2) * math.sqrt(2 * BAND / 125e6)
    rows = [("feedback", "div16 stage 1", "detector", small),
            ("reference_input", "reference driver", "detector", large),
            ("feedback", "pfd feedback flop", "detector", large),
            ("reference_flop", "pfd reference flop", "detector", small)]
    for order in (rows, rows[::-1]):
        _, result = jitter.assemble(quiet_sources(order), unit_shaping(), 180e6, FLAT)
        assert result["feedback"] == pytest.approx(expected, rel=2e-3)
        assert result["reference_input"] == pytest.approx(large / small * result["reference_flop"], rel=1e-6)
        assert result["reference_input"] > result["reference_flop"]


def test_assembly_refuses_missing_or_garbled_input():
    rows = [("feedback", "flop", "detector", 1e-12)]
    good = quiet_sources(rows)
    jitter.assemble(good, unit_shaping(), 180e6, FLAT)
    bad_sources = [
        {key: value for key, value in good.items() if key != "pump"},
        {key: value for key, value in good.items() if key != "stages"},
        dict(good, filter=np.full_like(FLAT, np.nan)),
        dict(good, oscillator=np.full_like(FLAT, -1e-12)),
        dict(good, varactor_bias=np.zeros(FLAT.size - 1)),
        dict(good, pump="quiet"),
        dict(good, kvco=0.0),
        dict(good, stages=[]),
        dict(good, stages=[("feedback", "flop", "detector")]),
        dict(good, stages=[("feedback", "flop", "detector", float("nan"))]),
        dict(good, stages=[("feedback", "flop", "detector", "1p")]),
        dict(good, stages=[("clock", "flop", "detector", 1e-12)]),
        dict(good, stages=[("feedback", "flop", "tank", 1e-12)]),
    ]
    for sources in bad_sources:
        with pytest.raises(jitter.NoiseError):
            jitter.assemble(sources, unit_shaping(), 180e6, FLAT)
    with pytest.raises(jitter.NoiseError):
        jitter.assemble(good, {key: value for key, value in unit_shaping().items() if key != "feedback"}, 180e6, FLAT)
    with pytest.raises(jitter.NoiseError):
        jitter.assemble(good, unit_shaping(), float("nan"), FLAT)
    with pytest.raises(jitter.NoiseError):
        jitter.assemble(good, unit_shaping(), 180e6, FLAT[FLAT > 1e5])


# table for the phase noise plot

def plot_reader():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "doc" / "plots" / "plot_phase_noise.py"
    spec = importlib.util.spec_from_file_location("plot_phase_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_phase_noise_table_reads_back(tmp_path):
    noise = {name: np.full(3, -120.0 - index) for index, name in enumerate(jitter.CONTRIBUTORS + ["total",
                                                                                                    "free_running"])}
    noise["frequency_hz"] = np.array([1e4, 1e6, 62.5e6])
    env = {"corner": "ss", "vdd": 1.71, "temp": 125.0}
    jitter.write_table(tmp_path / "phase_noise.txt", noise, env, 12, 1.234, 187.6e6, 0.4321)
    lock, table = plot_reader().read(tmp_path / "phase_noise.txt")
    assert lock == {"corner": "ss", "supply": "1.71 V, 125 C", "band": "12", "vctrl": "1.234", "kvco": "188",
                    "total": "0.432"}
    assert table["reference_flop"] == pytest.approx([-128.0] * 3)
    assert table["frequency_hz"][-1] == pytest.approx(62.5e6)


def test_phase_noise_table_missing_or_garbled(tmp_path):
    reader = plot_reader()
    with pytest.raises(SystemExit):
        reader.read(tmp_path / "absent.txt")
    path = tmp_path / "phase_noise.txt"
    names = " ".join(["frequency_hz"] + jitter.CONTRIBUTORS + ["total", "free_running"])
    row = " ".join(["1e4"] + ["-120"] * (len(jitter.CONTRIBUTORS) + 2))
    path.write_text(f"# phase noise without its lock point\n{names}\n{row}\n{row}\n")
    with pytest.raises(SystemExit, match="kvco"):
        reader.read(path)
    header = ("# phase noise at corner tt (1.8 V, 27 C), band 16, vctrl 0.956 V, kvco 188 MHz/V, "
              "0.301 ps rms from 10 kHz to 62.5 MHz")
    path.write_text(f"{header}\n{names}\n{row}\n{row.replace('-120', 'abc', 1)}\n")
    with pytest.raises(SystemExit, match="not numbers"):
        reader.read(path)
    path.write_text(f"{header}\n{names.replace(' reference_flop', '')}\n{row.rsplit(' ', 1)[0]}\n"
                    f"{row.rsplit(' ', 1)[0]}\n")
    with pytest.raises(SystemExit, match="reference_flop"):
        reader.read(path)


def test_plot_finds_one_table_for_its_corner(tmp_path):
    reader = plot_reader()
    for corner in ("tt", "ss"):
        folder = tmp_path / "twiq" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "phase_noise.txt").write_text("# table\n")
    assert reader.find_table(tmp_path, "ss", "model", "phase_noise.txt") == \
        tmp_path / "twiq" / "spec" / "model" / "ss" / "phase_noise.txt"
    with pytest.raises(SystemExit):
        reader.find_table(tmp_path, "ff", "model", "phase_noise.txt")
    (tmp_path / "again" / "model" / "tt_temp_27").mkdir(parents=True)
    (tmp_path / "again" / "model" / "tt_temp_27" / "phase_noise.txt").write_text("# table\n")
    with pytest.raises(SystemExit, match="found"):
        reader.find_table(tmp_path, "tt", "model", "phase_noise.txt")
