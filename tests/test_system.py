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
# 4.301 us with code3 high, the winner. Compete spans 2.801 to 4.401 us with 50 uA then
# 30 uA. Power-down starts at 4.401 us and reads 66 nA, then 60 nA after 12.901 us.
WAKE_US = 3.300
ACTIVE_UA = 40.0
DOWN_NA = 66.0
DECIDE_US = 0.600   # hot2 leaves at 3.401 us, 0.600 us after compete


def good():
    return read_wrdata(CASES / "system_good.txt")


def rows(waves, start_us, stop_us=None):
    t = waves["time"] * 1e6
    stop_us = t[-1] if stop_us is None else stop_us
    return (t > start_us - 1e-6) & (t < stop_us + 1e-6)


# THE GOOD CASE
def test_good_case_figures():
    result = system.figures(good(), VDD)
    assert result["correct"] == 1
    assert result["t_wake_us"] == pytest.approx(WAKE_US, abs=1e-4)
    assert result["i_active_ua"] == pytest.approx(ACTIVE_UA, abs=1e-3)
    assert result["i_down_na"] == pytest.approx(DOWN_NA, abs=0.01)
    assert result["t_decide_us"] == pytest.approx(DECIDE_US, abs=1e-3)


@pytest.mark.parametrize("rise, fall, expected", [(3.3, 3.4, 0.600), (3.5, 3.1, 0.700)])
def test_decision_time_is_the_later_of_the_last_edges(rise, fall, expected):
    waves = good()
    t = waves["time"] * 1e6
    waves["v(hot3)"] = np.interp(t, [0, rise, rise + 0.002, 4.4, 4.402, 13.5], [0, 0, HIGH, HIGH, 0, 0])
    waves["v(hot2)"] = np.interp(t, [0, 2.9, 2.902, fall, fall + 0.002, 13.5], [0, 0, HIGH, HIGH, 0, 0])
    assert system.figures(waves, VDD)["t_decide_us"] == pytest.approx(expected, abs=2e-3)


def test_command_prints_every_figure(capsys):
    assert main(["system", str(CASES / "system_good.txt"), "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "correct = 1", "code = 8", "t_wake_us = 3.3000", "t_decide_us = 0.6000", "i_active_ua = 40.0000",
        "i_down_na = 65.9970"]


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
    assert system.figures(waves, VDD)["i_active_ua"] == pytest.approx(-ACTIVE_UA, abs=1e-3)


def test_no_compete_fails():
    waves = good()
    waves["v(core_compete)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        system.figures(waves, VDD)


@pytest.mark.parametrize("early, late", [(66e-9, 60e-9), (60e-9, 66e-9)])
def test_down_current_gives_the_larger_window(early, late):
    waves = good()
    waves["i(vdda)"][rows(waves, 4.415, 12.9)] = -early
    waves["i(vdda)"][rows(waves, 12.902)] = -late
    assert system.figures(waves, VDD)["i_down_na"] == pytest.approx(DOWN_NA, abs=0.01)


@pytest.mark.parametrize("early, late", [(66e-9, 50e-9), (50e-9, 66e-9)])
def test_unsettled_down_current_gives_no_figure(early, late):
    waves = good()
    waves["i(vdda)"][rows(waves, 4.415, 12.9)] = -early
    waves["i(vdda)"][rows(waves, 12.902)] = -late
    result = system.figures(waves, VDD)
    assert "i_down_na" not in result
    assert result["correct"] == 1


def test_short_power_down_gives_no_figure():
    waves = good()
    keep = rows(waves, 0, 12.9)
    waves = {name: wave[keep] for name, wave in waves.items()}
    assert "i_down_na" not in system.figures(waves, VDD)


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
