import numpy as np
import pytest

import measure
import quadrature
import spicerun

PERIOD = 500e-12


def clocks(delays, cycles=20, step=1e-12, edge=30e-12):
    """Four 2 GHz square clocks, I at 0, Q at 90, Ib at 180 and Qb at 270 degrees, each moved by its delay."""
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    waves = []
    for phase, delay in zip((0, 90, 180, 270), delays):
        shifted = (time - 100e-12 - phase / 360 * PERIOD - delay + PERIOD / 4) % PERIOD - PERIOD / 4
        rising = np.clip(shifted / edge + 0.5, 0, 1)
        falling = np.clip((shifted - PERIOD / 2) / edge + 0.5, 0, 1)
        waves.append(1.8 * (rising - falling))
    return time, waves


def intervals_of(delays):
    time, (i, q, ib, qb) = clocks(delays)
    return measure.spacing_error_deg(time, i, q, ib, qb, 0.9, 16)[1]


def test_late_ib_reads_positive():
    # 5 ps is 3.6 degrees at 2 GHz
    i_skew, q_skew = quadrature.skews(intervals_of((0, 0, 5e-12, 0)))
    assert i_skew == pytest.approx(3.6, abs=0.05)
    assert q_skew == pytest.approx(0, abs=0.05)


def test_late_qb_moves_only_the_q_pair():
    i_skew, q_skew = quadrature.skews(intervals_of((0, 0, 0, 2.5e-12)))
    assert i_skew == pytest.approx(0, abs=0.05)
    assert q_skew == pytest.approx(1.8, abs=0.05)


def test_late_i_reads_negative():
    i_skew, q_skew = quadrature.skews(intervals_of((5e-12, 0, 0, 0)))
    assert i_skew == pytest.approx(-3.6, abs=0.05)
    assert q_skew == pytest.approx(0, abs=0.05)


def test_known_intervals_in_both_orders():
    assert quadrature.skews([90, 95, 85, 90]) == pytest.approx((5, 0))
    assert quadrature.skews([95, 90, 90, 85]) == pytest.approx((5, 0))
    assert quadrature.skews([90, 85, 95, 90]) == pytest.approx((-5, 0))


@pytest.mark.parametrize("intervals", [[90, 90, 90], [90, 90, 90, np.nan], [90, 90, 90, 100], [180, 180, 0, 0], None])
def test_garbled_intervals_fail(intervals):
    with pytest.raises((ValueError, TypeError)):
        quadrature.skews(intervals)


def test_errors_of_known_intervals():
    # ib 5 degrees late and qb 2 early against q: the trimmable error is the mean of i->q and ib->qb less 90
    errors = quadrature.errors([92, 93, 86, 89])
    assert errors == pytest.approx({"alpha": -1.0, "i": 5.0, "q": -1.0})
    assert quadrature.errors([88, 90, 92, 90]) == pytest.approx({"alpha": 0.0, "i": -2.0, "q": 2.0})
    with pytest.raises(ValueError):
        quadrature.errors([90, 90, 90, 91])


def test_null_code_interpolates_or_takes_the_nearer_end():
    assert quadrature.null_code({-15: 6.0, 15: -6.0}) == pytest.approx(0.0)
    assert quadrature.null_code({15: -3.0, -15: 9.0}) == pytest.approx(7.5)
    assert quadrature.null_code({-15: 0.4, 0: 2.0, 15: 3.0}) == -15
    assert quadrature.null_code({15: 3.0, 0: 2.0, -15: 3.5}) == 15
    with pytest.raises(ValueError):
        quadrature.null_code({0: 1.0})


@pytest.mark.parametrize("center, span, codes", [
    (0.3, 1, (0, 1)), (-2.6, 1, (-3, -2)), (0.3, 3, (-1, 2)), (-0.2, 3, (-2, 1)),
    (14.7, 1, (14, 15)), (14.7, 3, (12, 15)), (-15.0, 3, (-15, -12)), (-40.0, 1, (-15, -14)),
])
def test_drive_codes_stand_around_the_null(center, span, codes):
    assert quadrature.drive_codes(center, span) == codes


def test_trim_loop_refuses_drive_means_that_fall_with_the_error():
    # the skew falls 0.3 degree a code while the drive means rise, in either order of the codes
    measured = {0: {"errors": {"i": 0.34}, "detector": -0.0009}, 3: {"errors": {"i": -0.56}, "detector": 0.0012}}
    for records in (measured, dict(reversed(list(measured.items())))):
        with pytest.raises(ValueError, match="do not rise"):
            quadrature.trim_loop("i", records, None, {}, -0.3)


def test_nearest_code_is_clamped():
    assert quadrature.nearest(2.6) == 3
    assert quadrature.nearest(-2.4) == -2
    assert quadrature.nearest(22.0) == 15
    assert quadrature.nearest(-17.2) == -15


def test_worse_code_takes_the_larger_error_in_both_orders():
    skew = {3: -0.05, 4: 0.21}
    assert quadrature.worse_code([3, 4], skew.get) == 4
    assert quadrature.worse_code([4, 3], skew.get) == 4
    assert quadrature.worse_code([4, 3], {3: 0.3, 4: -0.1}.get) == 3
    assert quadrature.worse_code([5], skew.get) == 5
    with pytest.raises(ValueError):
        quadrature.worse_code([], skew.get)


def test_running_needs_every_clock_to_swing():
    time, waves = clocks((0, 0, 0, 0), cycles=4)
    table = {"time": time, **dict(zip(("v(i)", "v(q)", "v(ib)", "v(qb)"), waves))}
    assert quadrature.running(table, 0.5e-9, 1.5e-9, 1.8)
    table["v(qb)"] = 0.2 + 0.5 * waves[3]
    assert not quadrature.running(table, 0.5e-9, 1.5e-9, 1.8)
    assert not quadrature.running(table, 5e-9, 6e-9, 1.8)


def test_onset_of_late_clocks():
    time, waves = clocks((0, 0, 0, 0), cycles=12)
    names = ("v(i)", "v(q)", "v(ib)", "v(qb)")
    table = {"time": time, **{name: np.where(time < 2.3e-9, 0.9, wave) for name, wave in zip(names, waves)}}
    assert 1.8e-9 <= quadrature.onset(table, 1.8) <= 2.3e-9
    table["v(q)"] = np.where(time < 3.1e-9, 0.9, waves[1])
    assert 2.6e-9 <= quadrature.onset(table, 1.8) <= 3.1e-9
    table["v(ib)"] = np.where(time > 5e-9, 0.9, waves[2])
    with pytest.raises(ValueError):
        quadrature.onset(table, 1.8)


def test_cell_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spicerun.SimulationError):
        quadrature.cell_library()


def test_cell_library_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spicerun.SimulationError):
        quadrature.cell_library()


# steps: +1 up, -1 down, 0 split; the slope is negative, as every corner has it

def test_direction_follows_sense_and_slope():
    assert quadrature.direction(2, 2, -0.37) == 1
    assert quadrature.direction(0, 2, -0.37) == -1
    assert quadrature.direction(1, 2, -0.37) == 0
    assert quadrature.direction(2, 2, 0.37) == -1


@pytest.mark.parametrize("steps, pair", [
    ({-2: 1, -1: -1}, [-2, -1]),
    ({-1: -1, -2: 1}, [-2, -1]),
    ({3: 1, 4: 0, 5: -1}, [3, 4, 5]),
    ({-15: -1}, [-15]),
    ({15: 1, 14: 1}, [15]),
])
def test_bracket_finds_the_pair(steps, pair):
    assert quadrature.bracket(steps) == (pair, None)


@pytest.mark.parametrize("steps, wanted", [
    ({-2: 1, -1: 1}, 0),
    ({-1: 1, -2: 1}, 0),
    ({4: -1, 5: -1}, 3),
    ({-15: 1, 0: -1, 15: -1}, -8),
    ({3: 1, 4: 1, 5: 1, 15: -1}, 10),
    ({2: 1, 4: -1}, 3),
    ({2: 0, 3: -1}, 1),
])
def test_bracket_steps_outward(steps, wanted):
    assert quadrature.bracket(steps) == (None, wanted)


@pytest.mark.parametrize("steps", [{}, {1: 1, 2: -1, 3: 1, 4: -1}])
def test_bracket_rejects_no_or_crossed_steps(steps):
    with pytest.raises(ValueError):
        quadrature.bracket(steps)


def test_crossing_interpolates_in_both_orders():
    assert quadrature.crossing({0: 1.0, 4: -3.0}) == pytest.approx(1.0)
    assert quadrature.crossing({4: -3.0, 0: 1.0}) == pytest.approx(1.0)
    assert quadrature.crossing({-15: 5.4, 0: -0.2, 15: -5.6}) == pytest.approx(-15 + 5.4 / 5.6 * 15)
    assert quadrature.crossing({0: 1.0, 4: 2.0}) is None


def test_predicted_states_lie_on_the_line():
    records = {code: {"states": {0: {"drive": (1.0 + 0.01 * code, 1.0)}, 1: {"drive": (1.1, 1.0 - 0.02 * code)}}}
               for code in (-2, 0, 5)}
    first, second = quadrature.predicted_states(records, 2)
    assert first == pytest.approx((1.02, 1.0))
    assert second == pytest.approx((1.1, 0.96))
    with pytest.raises(ValueError):
        quadrature.predicted_states({0: records[0]}, 1)


def test_other_state_moves_as_at_the_reference():
    reference = {"states": {0: {"drive": (1.0, 0.9)}, 1: {"drive": (0.95, 0.97)}}}
    assert quadrature.other_state(reference, (1.1, 0.8)) == pytest.approx((1.05, 0.87))
    with pytest.raises(KeyError):
        quadrature.other_state({"states": {0: {"drive": (1.0, 0.9)}}}, (1.1, 0.8))
    with pytest.raises(ValueError):
        quadrature.other_state(reference, (1.1, float("nan")))
    with pytest.raises(ValueError):
        quadrature.other_state(reference, (1.1,))


def test_code_points_ramp_each_bit():
    settings = [(0.0, {"alpha": 0}), (10e-9, {"alpha": -5}), (20e-9, {"alpha": 6})]
    sources = quadrature.code_points([(time, {**quadrature.ZERO, **setting}) for time, setting in settings], 1.8)
    assert sources["vcn2"] == [(0.0, 0.0), (10e-9, 0.0), (10.1e-9, 1.8), (20e-9, 1.8), (20.1e-9, 0.0)]
    assert sources["vcp1"][-1] == (20.1e-9, 1.8)
    assert sources["vcp3"][-1] == (20.1e-9, 0.0)
    assert "vmode0" not in quadrature.code_points([(0.0, quadrature.ZERO)], 1.8, sensor=False)


def test_levels_of_the_pair_trims_are_sign_and_magnitude():
    state = quadrature.levels({"alpha": 0, "i": -6, "q": 9, "mode": "alpha"})
    assert [state[f"ti{bit}"] for bit in (3, 2, 1, 0)] + [state["ti_sign"]] == [0, 1, 1, 0, 1]
    assert [state[f"tq{bit}"] for bit in (3, 2, 1, 0)] + [state["tq_sign"]] == [1, 0, 0, 1, 0]
    assert [state[f"cp{bit}"] for bit in (3, 2, 1, 0)] + [state[f"cn{bit}"] for bit in (3, 2, 1, 0)] == [0] * 8


@pytest.mark.parametrize("mode, pins", [("alpha", (0, 0)), ("i", (0, 1)), ("q", (1, 0))])
def test_levels_set_the_sensor_mode(mode, pins):
    state = quadrature.levels({"alpha": 3, "i": 0, "q": 0, "mode": mode})
    assert (state["mode1"], state["mode0"]) == pins
    assert [state[f"cp{bit}"] for bit in (3, 2, 1, 0)] == [0, 0, 1, 1]


@pytest.mark.parametrize("setting", [{"alpha": 16, "i": 0, "q": 0}, {"alpha": 0, "i": -16, "q": 0},
                                     {"alpha": 0, "i": 0, "q": 1.5}, {"alpha": 0, "i": 0},
                                     {"alpha": 0, "i": 0, "q": 0, "mode": "both"}])
def test_levels_reject_garbled_settings(setting):
    with pytest.raises((ValueError, KeyError)):
        quadrature.levels(setting)


def test_clock_starts_low_and_alternates():
    points = quadrature.clock_points([2e-9, 2.8e-9], 1.8)
    assert [level for _, level in points] == [0.0, 0.0, 1.8, 1.8, 0.0]


def test_pwl_times_must_increase():
    with pytest.raises(ValueError):
        quadrature.alter_pwl("vclock", [(0.0, 0.0), (1e-9, 1.8), (1e-9, 0.0)])


def test_session_runs_analyses_and_reads_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(quadrature, "VECTORS", ("v(b)",))
    deck = "rc\nv1 a 0 pwl(0 0 1 0)\nr1 a b 1k\nc1 b 0 1p\n.param start=0.2\n.ic v(b)={start}\n.end\n"
    session = quadrature.Session(deck, "rc", tmp_path)
    try:
        session.command("alterparam start=0.5\nreset\nalter v1 pwl = [ 0 1 1e-6 1 ]\nsave v(b)\ntran 10p 1n 0 10p")
        table = session.table("rc")
    finally:
        session.close()
    # 0.5 V rising toward 1 V with a 1 ns time constant
    assert table["v(b)"][0] == pytest.approx(0.5, abs=1e-6)
    assert table["v(b)"][-1] == pytest.approx(1 - 0.5 * np.exp(-1), abs=2e-3)


def test_session_fails_on_a_simulator_error(tmp_path):
    session = quadrature.Session("rc\nr1 a 0 1k\n.end\n", "broken", tmp_path)
    try:
        with pytest.raises(spicerun.SimulationError):
            session.command("tran 10p 1n 0 10p\nprint v(nowhere)")
    finally:
        session.close()


# the averages' reading, time constant and start

def rippled(constant=0.010, ripple=0.003, step=2e-12, stop=5e-9):
    time = np.arange(0, stop, step)
    return time, constant + ripple * np.sin(2 * np.pi * 4e9 * time + 0.7)


def test_cycle_means_drop_the_4ghz_ripple():
    time, values = rippled()
    assert quadrature.cycle_means(time, values, [3.0e-9, 4.2e-9]) == pytest.approx([0.010, 0.010], abs=2e-5)


def test_cycle_means_read_the_cycle_before_the_edge():
    time = np.arange(0, 5e-9, 2e-12)
    # a ramp of 1 mV/ns reads its value a quarter ns and one edge ahead of the clock edge
    means = quadrature.cycle_means(time, 1e6 * time, [3.0e-9, 4.2e-9])
    ahead = quadrature.EDGE + 0.25e-9
    assert means == pytest.approx([1e6 * (3.0e-9 - ahead), 1e6 * (4.2e-9 - ahead)], abs=1e-6)


@pytest.mark.parametrize("edges", [[0.3e-9], [5.1e-9]])
def test_cycle_means_need_the_whole_cycle(edges):
    time, values = rippled()
    with pytest.raises(ValueError):
        quadrature.cycle_means(time, values, edges)


def test_cycle_means_reject_garbled_records():
    time, values = rippled()
    with pytest.raises(ValueError):
        quadrature.cycle_means(time[::-1], values, [3e-9])
    with pytest.raises(ValueError):
        quadrature.cycle_means(time, values[:-1], [3e-9])
    broken = values.copy()
    broken[1500] = np.nan
    with pytest.raises(ValueError):
        quadrature.cycle_means(time, broken, [3.2e-9])
    with pytest.raises(ValueError):
        quadrature.cycle_means(time[::200], values[::200], [3e-9])


def test_zero_code_fits_a_line_over_the_codes():
    # 7.5 mV at -1 and -12.5 mV at +3: zero at +0.5, in either order
    assert quadrature.zero_code({-1: {"detector": 0.0075}, 3: {"detector": -0.0125}}) == pytest.approx(0.5)
    assert quadrature.zero_code({3: {"detector": -0.0125}, -1: {"detector": 0.0075}}) == pytest.approx(0.5)
    # beyond the measured codes
    assert quadrature.zero_code({0: {"detector": -0.010}, 2: {"detector": -0.020}}) == pytest.approx(-2.0)
    assert quadrature.zero_code({0: {"detector": 0.01}, 2: {"detector": 0.01}}) is None
    with pytest.raises(ValueError):
        quadrature.zero_code({0: {"detector": 0.01}, 2: {"trimmable": 0.3}})
    # where the line reaches a given level
    assert quadrature.zero_code({-1: {"detector": 0.0075}, 3: {"detector": -0.0125}}, -0.0025) == pytest.approx(1.0)


def test_detector_gain_fits_every_measured_code():
    records = {code: {"errors": {"alpha": -0.4 * code, "i": 0.3 * code}, "detector": 0.002 - 0.008 * code}
               for code in (-1, 0, 3)}
    assert quadrature.detector_gain(records) == pytest.approx(0.02)
    assert quadrature.detector_gain(records, "i") == pytest.approx(-0.008 / 0.3)
    with pytest.raises(ValueError):
        quadrature.detector_gain({0: records[0]})
    with pytest.raises(ValueError):
        quadrature.detector_gain({0: records[0], 5: {"errors": {"alpha": 0.0}, "detector": 0.01}})


class FakeSession:
    """Stands in for ngspice: the clamped averages stand at the clamp's levels plus an error, with a 4 GHz ripple,
    and a comparator with a known threshold."""

    vectors = quadrature.VECTORS

    def __init__(self, error=0.0, threshold=0.0, sense_level=None, newton_fails=False):
        self.error, self.threshold, self.sense_level = error, threshold, sense_level
        self.newton_fails = newton_fails
        self.parked = False
        self.levels = {}
        self.sent = []

    def command(self, text):
        self.sent.append(text)
        if self.newton_fails and quadrature.OP_NEWTON in text:
            raise quadrature.spicerun.SimulationError("decide: ngspice failed: Error: The operating point could not "
                                                      "be simulated successfully.")
        if "stop when" in text:
            self.parked = True
        for line in text.splitlines():
            if line.startswith("alter vpreset_"):
                self.levels[line.split()[1][-1]] = float(line.split()[-1])
        return ""

    def table(self, title):
        first = (quadrature.PARK if self.parked else 0.0) + quadrature.DECIDE
        time = np.arange(0, first + 4 * quadrature.HOLD, 5e-12)
        ripple = 0.002 * np.sin(2 * np.pi * 4e9 * time)
        avp = self.levels["p"] + self.error + ripple
        avn = self.levels["n"] - ripple
        sense = np.zeros(time.size)
        # the decision taken at each rising edge shows once the clock has fallen again
        for edge in (first, first + 2 * quadrature.HOLD):
            held = quadrature.cycle_means(time, avp - avn, [edge])[0]
            level = 1.8 if held > self.threshold else 0.0
            sense[time > edge + 0.65e-9] = level if self.sense_level is None else self.sense_level
        return {"time": time, quadrature.AVERAGES[0]: avp, quadrature.AVERAGES[1]: avn, "v(sense)": sense}

    def report(self, name):
        pass


STATES = ((1.425, 1.415), (1.423, 1.421))  # settled difference +6 mV


def test_decisions_clamp_the_averages_at_the_settled_values():
    session = FakeSession()
    result = quadrature.Decisions(session, {"vdd": 1.8}).run(-1, STATES, -0.4, 0.008)
    assert session.levels == pytest.approx({"p": 1.424, "n": 1.418})
    assert result["wanted"] == pytest.approx(0.006)
    assert result["held"] == pytest.approx([0.006, 0.006], abs=2e-5)
    assert (result["ones"], result["step"]) == (2, 1)
    sent = "\n".join(session.sent)
    assert "alter rpreset_p = 10" in sent and "alter rpreset_n = 10" in sent
    assert sent.index("alter rpreset_n = 10") < sent.index("tran ")
    assert "reset" not in sent.splitlines()
    # the operating point by Newton alone with the taps attached
    assert sent.index("alter rtap_i = 0.001") < sent.index(quadrature.OP_NEWTON) < sent.index("tran ")
    assert "resume" not in sent


def test_decisions_park_the_taps_where_newton_finds_no_operating_point():
    session = FakeSession(newton_fails=True)
    result = quadrature.Decisions(session, {"vdd": 1.8}).run(-1, STATES, -0.4, 0.008)
    assert result["held"] == pytest.approx([0.006, 0.006], abs=2e-5)
    assert (result["ones"], result["step"]) == (2, 1)
    parked = session.sent[1]
    assert "alter rtap_i = 1e+12" in parked and quadrature.OP_NEWTON not in parked
    assert parked.index("stop when") < parked.index("tran ")
    assert "alter rtap_i = 0.001" in session.sent[2] and "resume" in session.sent[2]


def test_decisions_below_the_threshold_step_down():
    result = quadrature.Decisions(FakeSession(threshold=0.009), {"vdd": 1.8}).run(0, STATES, -0.4, 0.008)
    assert (result["ones"], result["step"]) == (0, -1)
    assert result["tolerance"] == pytest.approx(0.002)


def test_decisions_fail_when_the_clamp_does_not_hold():
    with pytest.raises(ValueError, match="clamped averages"):
        quadrature.Decisions(FakeSession(error=0.0015), {"vdd": 1.8}).run(0, STATES, -0.4, 0.002)


def test_decisions_fail_on_a_sense_between_levels():
    with pytest.raises(ValueError, match="logic level"):
        quadrature.Decisions(FakeSession(sense_level=0.9), {"vdd": 1.8}).run(0, STATES, -0.4, 0.008)


def test_decisions_in_a_pair_mode_set_its_pins_and_code():
    session = FakeSession()
    result = quadrature.Decisions(session, {"vdd": 1.8}).run(-3, STATES, -0.2, 0.008, {"alpha": 2, "q": 5}, "i")
    sent = "\n".join(session.sent)
    assert "alter vmode0 pwl = [ 0.000000e+00 1.8 ]" in sent
    assert "alter vmode1 pwl = [ 0.000000e+00 0 ]" in sent
    assert "alter vti_sign pwl = [ 0.000000e+00 1.8 ]" in sent
    assert "alter vtq0 pwl = [ 0.000000e+00 1.8 ]" in sent
    assert "alter vcp1 pwl = [ 0.000000e+00 1.8 ]" in sent
    assert (result["code"], result["step"]) == (-3, 1)


def test_deck_presets_the_averages_only_with_the_sensor(monkeypatch, tmp_path):
    monkeypatch.setattr(quadrature, "cell_library", lambda: tmp_path / "cells.spice")
    env = {"vdd": 1.8, "corner": "tt", "header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice"}
    text = quadrature.deck(env)
    assert "rpreset_p preset_p xsensor.avp 1e+12" in text
    assert "rpreset_n preset_n xsensor.avn 1e+12" in text
    assert f"vpreset_p preset_p vss {quadrature.sensor.LEVEL['tt'] * 1.8:.5f}" in text
    assert ".ic" not in text
    assert "rpreset" not in quadrature.deck(env, attached=False)


def decided(code, held, senses):
    return {code: {"held": held, "senses": senses}}


def test_contradiction_finds_a_one_below_a_zero():
    results = {**decided(3, [-0.0346, -0.0336], [True, False]), **decided(4, [-0.0935, -0.0924], [True, False])}
    (low, high) = quadrature.contradiction(results, 0.0177)
    assert low == (pytest.approx(-0.0935), 4)
    assert high == (pytest.approx(-0.0336), 3)
    # the same decisions found in the other order
    reordered = {4: results[4], 3: results[3]}
    assert quadrature.contradiction(reordered, 0.0177)[0][1] == 4


def test_contradiction_allows_splits_near_the_threshold():
    results = {**decided(-1, [0.00344, 0.00344], [True, False]), **decided(-2, [0.0158, 0.0157], [True, True]),
               **decided(0, [-0.0084, -0.0085], [False, False])}
    assert quadrature.contradiction(results, 0.003) is None
    assert quadrature.contradiction(decided(0, [0.01, 0.011], [True, True]), 0.003) is None


def test_decisions_against_the_drive_beyond_the_band():
    band = quadrature.BAND
    assert quadrature.against_drive(decided(2, [-0.0031, -0.0038], [True, True]), band) is None
    assert quadrature.against_drive(decided(2, [0.0049, 0.0012], [False, True]), band) is None
    assert quadrature.against_drive(decided(5, [-0.0061, -0.0052], [False, True]), band) == (pytest.approx(-0.0052), 5, True)
    assert quadrature.against_drive({**decided(1, [0.002, 0.001], [True, True]),
                                     **decided(-3, [0.0072, 0.0065], [True, False])}, band) == (pytest.approx(0.0065), -3, False)


def test_implied_decisions_follow_the_drive_means():
    # sense 1 reads as a step up where the error falls with the code
    assert quadrature.implied(7, 0.009, 2, -0.37)["step"] == 1
    assert quadrature.implied(-9, -0.012, 2, -0.37)["step"] == -1
    assert quadrature.implied(-9, -0.012, 2, 0.4)["step"] == 1


class FakeDecisions:
    """Comparator decisions on the settled difference that the drive means give, with a threshold."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.results = {}
        self.codes = []

    def run(self, code, states, slope, per_code, setting=None, trim="alpha"):
        wanted = (states[0][0] + states[1][0]) / 2 - (states[0][1] + states[1][1]) / 2
        senses = [wanted > self.threshold] * 2
        ones = sum(senses)
        result = {"code": code, "ones": ones, "count": 2, "held": [wanted] * 2, "senses": senses, "wanted": wanted,
                  "tolerance": 0.001, "step": quadrature.direction(ones, 2, slope), "attempts": 1}
        self.results[code] = result
        self.codes.append(code)
        return result


def pair_records(per_code, zero, codes=(-1, 2), slope=-0.37):
    """Drive means falling per_code a code with their zero at code zero, and skews 0.37 degree a code apart."""
    records = {}
    for code in codes:
        difference = -per_code * (code - zero)
        records[code] = {"errors": {"i": slope * (code - zero)}, "detector": difference,
                         "states": {0: {"drive": (1.0 + difference / 2 + 0.003, 1.0 - difference / 2)},
                                    1: {"drive": (1.0 + difference / 2 - 0.003, 1.0 - difference / 2)}}}
    return records


def test_trim_loop_runs_the_comparator_near_the_zero_only():
    decisions = FakeDecisions(0.0)
    loop = quadrature.trim_loop("i", pair_records(0.002, 0.4), decisions, {}, -0.37)
    assert loop["visited"] == [0, 1]
    assert sorted(decisions.codes) == [0, 1]
    assert loop["implied"] == {}


def test_trim_loop_walks_to_a_comparator_off_its_zero():
    # a comparator 4 mV off walks the loop four codes, every one of them decided by the comparator
    decisions = FakeDecisions(-0.0042)
    loop = quadrature.trim_loop("i", pair_records(0.0011, 0.2), decisions, {}, -0.37)
    assert loop["visited"] == [4, 5]
    assert decisions.codes == [0, 1, 2, 3, 4, 5]
    assert loop["trip"] == pytest.approx(-0.0011 * (4.5 - 0.2))


def test_trim_loop_starts_at_the_expected_threshold():
    decisions = FakeDecisions(-0.0042)
    loop = quadrature.trim_loop("i", pair_records(0.0011, 0.2), decisions, {}, -0.37, trip=-0.0045)
    assert loop["visited"] == [4, 5]
    assert sorted(decisions.codes) == [4, 5]


def test_trim_loop_reads_the_far_codes_from_the_drive_means():
    # the walk outward reaches codes beyond the band, which the drive means decide until the pair shows
    decisions = FakeDecisions(0.0)
    loop = quadrature.trim_loop("i", pair_records(0.004, 0.4), decisions, {}, -0.37, trip=-0.012)
    assert loop["visited"] == [0, 1]
    assert 3 in loop["implied"]
    assert 3 not in decisions.codes


def test_trim_loop_decides_a_pair_end_that_the_drive_means_first_gave():
    decisions = FakeDecisions(-0.0045)
    records = pair_records(0.0030, 0.0)
    loop = quadrature.trim_loop("i", records, decisions, {}, -0.37)
    assert loop["visited"] == [1, 2]
    # code 2 stands 6 mV from zero, outside the band, yet as an end of the pair it is run on the comparator
    assert 2 in decisions.codes
    assert 2 not in loop["implied"]


def test_trim_loop_fails_on_a_decision_against_the_drive_means():
    decisions = FakeDecisions(-0.0080)
    records = pair_records(0.0030, 0.0)
    with pytest.raises(ValueError, match="against the drive means"):
        quadrature.trim_loop("i", records, decisions, {}, -0.37)


def test_attached_null_uses_the_slope_of_the_range_ends():
    records = {-1: {"errors": {"i": 0.52}}, 2: {"errors": {"i": -0.59}}}
    # -1 + 0.52 / 0.37 and 2 - 0.59 / 0.37, averaged
    assert quadrature.attached_null(records, "i", -0.37) == pytest.approx((0.4054 + 0.4054) / 2, abs=1e-3)
    assert quadrature.attached_null({3: {"errors": {"alpha": 0.8}}}, "alpha", -0.4) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        quadrature.attached_null({}, "i", -0.37)


def test_start_level_by_corner_or_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert quadrature.start_level({"corner": "ss"}) == quadrature.sensor.LEVEL["ss"]
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert quadrature.start_level({"corner": "ff_hot_low"}) == quadrature.sensor.LEVEL["ff"]
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(ValueError):
        quadrature.start_level({"corner": "nokit"})


def test_finite_refuses_a_missing_figure():
    assert quadrature.finite("spacing", 0.4) == 0.4
    with pytest.raises(ValueError):
        quadrature.finite("spacing", float("nan"))


def test_other_state_from_the_second_state():
    reference = {"states": {0: {"drive": (1.0, 0.9)}, 1: {"drive": (0.95, 0.97)}}}
    assert quadrature.other_state(reference, (1.05, 0.87), 1) == pytest.approx((1.1, 0.8))
    with pytest.raises(ValueError):
        quadrature.other_state(reference, (1.05, 0.87), 2)


def test_unloaded_takes_the_drives_back_to_the_settled_averages():
    # a quarter share: 2.5 mV of drive above a clamp at 0.95 V is 10 mV of settled average above it
    assert quadrature.unloaded((0.9525, 0.9490), (0.95, 0.95), (0.25, 0.2)) == pytest.approx((0.96, 0.945))
    records = {0: {"states": {0: {"drive": (0.9525, 0.9490)}, 1: {"drive": (0.9500, 0.9510)}}}}
    quadrature.unload(records, (0.95, 0.95), (0.25, 0.25))
    assert records[0]["detector"] == pytest.approx((0.0140 + -0.0040) / 2)



def test_clamp_sets_both_levels_or_opens():
    assert quadrature.clamp((0.91, 0.905)) == ["alter vpreset_p dc = 0.910000", "alter vpreset_n dc = 0.905000",
                                                "alter rpreset_p = 10", "alter rpreset_n = 10"]
    assert quadrature.clamp(None) == ["alter rpreset_p = 1e+12", "alter rpreset_n = 1e+12"]


def test_trim_loop_past_the_range_end_stands_at_the_end(capsys):
    # a null at code +17 leaves the loop at +15, decided by the comparator, and reported there
    decisions = FakeDecisions(0.0)
    records = pair_records(0.0004, 17.0, codes=(12, 15))
    for record in records.values():
        for part in record["states"].values():
            part["span"] = (0.0, 1e-9)
    loop = quadrature.trim_loop("i", records, decisions, {}, -0.37)
    assert loop["visited"] == [15]
    assert 15 in decisions.codes
    offset = quadrature.report_loop("i", loop, -0.37)
    assert offset == pytest.approx(0.74)
    assert "stands at code +15 with its flag raised" in capsys.readouterr().out
