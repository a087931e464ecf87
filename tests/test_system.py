from pathlib import Path

import numpy as np
import pytest

from measure import system
from measure.__main__ import main
from measure.waves import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
HIGH = 1.8

# Known answers of system_good.txt: pu rises through 0.9 V at 1.001 us and done at
# 4.301 us with code3 high, the winner. Each control edge crosses 1 ns after its listed
# start, and so does each step of the supply current, which ramps over the same 2 ns.
# The core is powered from 1.301 to 4.401 us: boost to 1.701, settle to 2.301, sample
# to 2.701, hold to 2.801 and compete to 4.401 with 50 uA then 30 uA. Power-down reads
# 66 nA from 9.401 us, then 60 nA from 9.901 us and 55 nA from 12.001 us to the end.
WAKE_US = 3.300
DECIDE_US = 0.600   # hot2 leaves at 3.401 us, 0.600 us after compete
DOWN_NA = 66.0
DOWN_END_NA = 55.0
EDGE_US = 0.001     # half of each current ramp lies inside a phase


def with_edges(level, length_us, *neighbours):
    """A phase's mean current with the halves of its edge ramps that fall inside it."""
    return level + sum(neighbour - level for neighbour in neighbours) * EDGE_US / 4 / length_us


PHASE_UA = {"boost": with_edges(45, 0.4, 0.06, 30), "settle": with_edges(30, 0.6, 45, 35),
            "sample": with_edges(35, 0.4, 30, 25), "hold": with_edges(25, 0.1, 35, 50),
            "compete": with_edges(40, 1.6, 25, 0.066)}
PHASE_US = {"boost": 0.4, "settle": 0.6, "sample": 0.4, "hold": 0.1, "compete": 1.6}
ACTIVE_UA = sum(PHASE_UA[name] * PHASE_US[name] for name in PHASE_UA) / 3.1


def good():
    return read_wrdata(CASES / "system_good.txt")


def rows(waves, start_us, stop_us=None):
    t = waves["time"] * 1e6
    stop_us = t[-1] if stop_us is None else stop_us
    return (t > start_us - 1e-6) & (t < stop_us + 1e-6)


def with_supply(waves, points):
    """The waves on a grid that keeps every corner of a supply current given as 2 ns steps."""
    times, values = [], []
    for when, value in points:
        times += [when, when + 0.002]
        values += [values[-1] if values else value, value]
    t = waves["time"] * 1e6
    grid = np.union1d(t, times)
    result = {"time": grid * 1e-6}
    result.update({name: np.interp(grid, t, wave) for name, wave in waves.items() if name != "time"})
    result["i(vdda)"] = -np.interp(grid, times, values)
    return result


def cut_at(waves, stop_us):
    keep = rows(waves, 0, stop_us)
    return {name: wave[keep] for name, wave in waves.items()}


# THE GOOD CASE
def test_good_case_figures():
    result = system.figures(good(), VDD)
    assert result["correct"] == 1
    assert result["t_wake_us"] == pytest.approx(WAKE_US, abs=1e-4)
    assert result["t_decide_us"] == pytest.approx(DECIDE_US, abs=1e-3)
    assert result["i_down_na"] == pytest.approx(DOWN_NA, abs=0.01)
    assert result["i_down_end_na"] == pytest.approx(DOWN_END_NA, abs=1e-3)


def test_phase_currents():
    result = system.figures(good(), VDD)
    for name, expected in PHASE_UA.items():
        assert result[f"i_{name}_ua"] == pytest.approx(expected, abs=1e-4), name
    assert result["i_phase_max_ua"] == pytest.approx(PHASE_UA["boost"], abs=1e-4)


def test_active_current_spans_power_up_to_power_down():
    assert ACTIVE_UA == pytest.approx(37.575, abs=1e-3)
    assert system.figures(good(), VDD)["i_active_ua"] == pytest.approx(ACTIVE_UA, abs=1e-4)


@pytest.mark.parametrize("boost, compete, expected", [(50e-6, 40e-6, "boost"), (40e-6, 50e-6, "compete")])
def test_phase_maximum_in_either_order(boost, compete, expected):
    waves = with_supply(good(), [(0, 60e-9), (1.3, boost), (1.7, 20e-6), (2.8, compete), (4.4, 60e-9)])
    result = system.figures(waves, VDD)
    assert result["i_phase_max_ua"] == pytest.approx(50, abs=0.05)
    assert result[f"i_{expected}_ua"] == result["i_phase_max_ua"]


def test_sample_phase_is_the_last_four_clocks_before_the_gates_open():
    waves = with_supply(good(), [(0, 60e-9), (1.3, 10e-6), (2.5, 70e-6), (2.7, 10e-6), (4.4, 60e-9)])
    result = system.figures(waves, VDD)
    assert result["i_sample_ua"] == pytest.approx(40, abs=0.05)
    assert result["i_settle_ua"] == pytest.approx(10, abs=0.05)
    assert result["i_hold_ua"] == pytest.approx(with_edges(10, 0.1, 70), abs=1e-3)


@pytest.mark.parametrize("rise, fall, expected", [(3.3, 3.4, 0.600), (3.5, 3.1, 0.700)])
def test_decision_time_is_the_later_of_the_last_edges(rise, fall, expected):
    waves = good()
    t = waves["time"] * 1e6
    waves["v(hot3)"] = np.interp(t, [0, rise, rise + 0.002, 4.4, 4.402, 14], [0, 0, HIGH, HIGH, 0, 0])
    waves["v(hot2)"] = np.interp(t, [0, 2.9, 2.902, fall, fall + 0.002, 14], [0, 0, HIGH, HIGH, 0, 0])
    assert system.figures(waves, VDD)["t_decide_us"] == pytest.approx(expected, abs=2e-3)


def test_command_prints_every_figure(capsys):
    assert main(["system", str(CASES / "system_good.txt"), "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "correct = 1", "code = 8", "t_wake_us = 3.3000", "t_decide_us = 0.6000", "i_active_ua = 37.5746",
        "e_decision_pj = 209.6663", "i_phase_max_ua = 44.9625", "i_boost_ua = 44.9625", "i_settle_ua = 30.0083",
        "i_sample_ua = 34.9906", "i_hold_ua = 25.0875", "i_compete_ua = 39.9914", "i_down_na = 65.9970",
        "i_down_end_na = 55.0000"]


# ENERGY OF ONE DECISION
def test_energy_is_the_active_current_times_vdda_and_the_powered_time():
    assert ACTIVE_UA * VDD * 3.1 == pytest.approx(209.666, abs=1e-3)
    assert system.figures(good(), VDD)["e_decision_pj"] == pytest.approx(ACTIVE_UA * VDD * 3.1, abs=1e-3)


@pytest.mark.parametrize("fall_us, powered_us", [(4.4, 3.1), (5.4, 4.1)])
def test_energy_counts_the_whole_powered_window(fall_us, powered_us):
    waves = with_supply(good(), [(0, 30e-6), (fall_us, 30e-6)])
    t = waves["time"] * 1e6
    waves["v(core_pu)"] = np.interp(t, [0, 1.3, 1.302, fall_us, fall_us + 0.002, 14], [0, 0, HIGH, HIGH, 0, 0])
    result = system.figures(waves, VDD)
    assert result["i_active_ua"] == pytest.approx(30, abs=1e-6)
    assert result["e_decision_pj"] == pytest.approx(30 * VDD * powered_us, abs=1e-3)


@pytest.mark.parametrize("vdda", [1.7, 1.9])
def test_energy_follows_vdda(vdda):
    result = system.figures(good(), vdda)
    assert result["e_decision_pj"] == pytest.approx(result["i_active_ua"] * vdda * 3.1, rel=1e-3)
    assert result["e_decision_pj"] == pytest.approx(ACTIVE_UA * vdda * 3.1, rel=1e-3)


def test_energy_without_power_down_fails():
    waves = good()
    t = waves["time"] * 1e6
    waves["v(core_pu)"] = np.interp(t, [0, 1.3, 1.302, 14], [0, 0, HIGH, HIGH])
    with pytest.raises(MeasureError):
        system.figures(waves, VDD)
    with pytest.raises(MeasureError):
        system.decision_energy(waves["time"], -waves["i(vdda)"], (4.4e-6, 4.4e-6), VDD)


# EXACT TIE
def tied(waves, code_channels):
    """The waves with channel 2's score equal to the winner's and code on code_channels."""
    waves["v(score2)"] = waves["v(score3)"].copy()
    for channel in (2, 3):
        waves[f"v(code{channel})"] = waves["v(code3)"].copy() if channel in code_channels else 0 * waves["time"]
    return waves


@pytest.mark.parametrize("code_channels, code", [((2, 3), 12), ((3,), 8), ((), 0)])
def test_exact_tie_is_not_correct_and_keeps_every_current(code_channels, code):
    result = system.figures(tied(good(), code_channels), VDD)
    assert result["correct"] == 0
    assert result["code"] == code
    assert "t_wake_us" not in result and "t_decide_us" not in result
    assert result["i_active_ua"] == pytest.approx(ACTIVE_UA, abs=1e-4)
    assert result["e_decision_pj"] == pytest.approx(ACTIVE_UA * VDD * 3.1, abs=1e-3)
    assert result["i_compete_ua"] == pytest.approx(PHASE_UA["compete"], abs=1e-4)
    assert result["i_phase_max_ua"] == pytest.approx(PHASE_UA["boost"], abs=1e-4)
    assert result["i_down_na"] == pytest.approx(DOWN_NA, abs=0.01)


def test_command_prints_the_currents_of_a_tie(tmp_path, capsys):
    waves = tied(good(), (2, 3))
    lines = [" ".join(waves)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*waves.values())]
    (tmp_path / "system.txt").write_text("\n".join(lines) + "\n")
    assert main(["system", str(tmp_path / "system.txt"), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["correct"] == "0" and printed["code"] == "12"
    assert "t_wake_us" not in printed
    assert printed["i_compete_ua"] == "39.9914" and printed["e_decision_pj"] == "209.6663"


# CODE AT DONE
def test_wrong_winner_gives_no_wake_time():
    waves = good()
    waves["v(code2)"], waves["v(code3)"] = waves["v(code3)"], waves["v(code2)"]
    result = system.figures(waves, VDD)
    assert result["correct"] == 0
    assert "t_wake_us" not in result


def test_tie_is_not_correct():
    waves = good()
    waves["v(code2)"] = waves["v(code3)"].copy()
    assert system.figures(waves, VDD)["correct"] == 0


def test_no_done_is_not_correct():
    waves = good()
    waves["v(done)"] = np.zeros_like(waves["time"])
    result = system.figures(waves, VDD)
    assert result["correct"] == 0
    assert "t_wake_us" not in result


@pytest.mark.parametrize("first, second, correct", [(3, 5, 1), (5, 3, 0)])
def test_code_is_read_at_the_first_done(first, second, correct):
    waves = good()
    later = rows(waves, 5.002)
    waves["v(done)"][rows(waves, 6.002)] = HIGH
    for channel in (3, 5):
        waves[f"v(code{channel})"][rows(waves, 4.302)] = 0.0
    waves[f"v(code{first})"][rows(waves, 4.302, 5.0)] = HIGH
    waves[f"v(code{second})"][later] = HIGH
    result = system.figures(waves, VDD)
    assert result["correct"] == correct
    if correct:
        assert result["t_wake_us"] == pytest.approx(WAKE_US, abs=1e-4)


# WAKE TIME
def test_wake_time_starts_at_the_last_pu_rise():
    waves = good()
    waves["v(pu)"][rows(waves, 0.502, 0.6)] = HIGH
    assert system.figures(waves, VDD)["t_wake_us"] == pytest.approx(WAKE_US, abs=1e-4)


def test_wake_time_counts_from_the_rising_edge():
    waves = good()
    t = waves["time"]
    pu = waves["v(pu)"]
    assert system.wake_time(t, pu, 4.301e-6, VDD / 2) == pytest.approx(WAKE_US * 1e-6, abs=1e-10)
    with pytest.raises(MeasureError):
        system.wake_time(t, pu, 0.9e-6, VDD / 2)


# SUPPLY CURRENT
def test_active_current_keeps_its_sign():
    waves = good()
    waves["i(vdda)"] = -waves["i(vdda)"]
    assert system.figures(waves, VDD)["i_active_ua"] == pytest.approx(-ACTIVE_UA, abs=1e-4)


@pytest.mark.parametrize("control", ["v(core_compete)", "v(core_boost)", "v(core_sample)", "v(core_pu)"])
def test_missing_control_edge_fails(control):
    waves = good()
    waves[control] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        system.figures(waves, VDD)


def test_sampling_that_starts_inside_boost_fails():
    waves = good()
    t = waves["time"] * 1e6
    waves["v(core_sample)"] = np.interp(t, [0, 1.3, 1.302, 2.0, 2.002, 14], [0, 0, HIGH, HIGH, 0, 0])
    with pytest.raises(MeasureError):
        system.figures(waves, VDD)


@pytest.mark.parametrize("early, late", [(66e-9, 60e-9), (60e-9, 66e-9)])
def test_down_current_gives_the_larger_window(early, late):
    waves = good()
    waves["i(vdda)"][rows(waves, 4.415, 9.9)] = -early
    waves["i(vdda)"][rows(waves, 9.902)] = -late
    assert system.figures(waves, VDD)["i_down_na"] == pytest.approx(DOWN_NA, abs=0.01)


@pytest.mark.parametrize("early, late", [(66e-9, 50e-9), (50e-9, 66e-9)])
def test_unsettled_down_current_gives_no_figure(early, late):
    waves = good()
    waves["i(vdda)"][rows(waves, 4.415, 9.9)] = -early
    waves["i(vdda)"][rows(waves, 9.902)] = -late
    result = system.figures(waves, VDD)
    assert "i_down_na" not in result
    assert result["correct"] == 1


def test_down_current_waits_five_microseconds():
    waves = with_supply(good(), [(0, 60e-9), (1.3, 30e-6), (4.4, 500e-9), (9.3, 66e-9)])
    assert system.figures(waves, VDD)["i_down_na"] == pytest.approx(DOWN_NA, abs=0.01)


def test_short_power_down_gives_no_figure():
    waves = cut_at(good(), 10.0)
    result = system.figures(waves, VDD)
    assert "i_down_na" not in result
    assert result["i_down_end_na"] == pytest.approx(DOWN_NA, abs=0.02)


def test_end_window_must_lie_in_power_down():
    waves = cut_at(good(), 4.6)
    result = system.figures(waves, VDD)
    assert "i_down_end_na" not in result
    assert "i_down_na" not in result


# BAD INPUT
def test_missing_column_fails():
    waves = good()
    del waves["i(vdda)"]
    with pytest.raises(MeasureError):
        system.figures(waves, VDD)


def test_garbled_or_missing_file_fails(tmp_path):
    assert main(["system", str(CASES / "system_garbled.txt"), "--vdd", "1.8"]) == 1
    assert main(["system", str(tmp_path / "system.txt"), "--vdd", "1.8"]) == 1


def test_command_needs_vdd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["system", str(CASES / "system_good.txt")]) == 1
