from pathlib import Path

import numpy as np
import pytest

from measure import decide, system
from measure.__main__ import CASCADE_SUPPLIES, main
from measure.waves import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
HIGH = 1.8
WINNER = 11
RUNNER_UP = 3

# Known answers of the files written by cases/make_cascade_cases.py. In the system runs
# the cores are powered from 1.301 to 4.401 us and each step of a supply current ramps
# over 2 ns, half of it inside each phase that it bounds.
WAKE_US = 3.300
DECIDE_US = 0.600
EDGE_US = 0.001
PHASE_US = {"boost": 0.4, "settle": 0.6, "sample": 0.4, "hold": 0.1, "compete": 1.6}


def with_edges(level, length_us, *neighbours):
    return level + sum(neighbour - level for neighbour in neighbours) * EDGE_US / 4 / length_us


PHASE_A_UA = {"boost": with_edges(20, 0.4, 0.001, 28), "settle": with_edges(28, 0.6, 20, 26),
              "sample": with_edges(26, 0.4, 28, 46), "hold": with_edges(46, 0.1, 26, 57),
              "compete": with_edges(57, 1.6, 46, 0.002)}
PHASE_B_UA = {"boost": with_edges(25, 0.4, 0.001, 30), "settle": with_edges(30, 0.6, 25, 27),
              "sample": with_edges(27, 0.4, 30, 50), "hold": with_edges(50, 0.1, 27, 45),
              "compete": with_edges(45, 1.6, 50, 0.003)}


def active(phases):
    return sum(phases[name] * PHASE_US[name] for name in phases) / 3.1


def good(name="cascade_good.txt"):
    return read_wrdata(CASES / name)


def cascade(waves):
    return system.figures(waves, VDD, CASCADE_SUPPLIES)


def rows(waves, start_us, stop_us=None):
    t = waves["time"] * 1e6
    stop_us = t[-1] if stop_us is None else stop_us
    return (t > start_us - 1e-6) & (t < stop_us + 1e-6)


def refined(waves, corners_us):
    """The waves on a grid that also holds each corner of a waveform about to be replaced."""
    t = waves["time"] * 1e6
    grid = np.union1d(t, corners_us)
    result = {"time": grid * 1e-6}
    result.update({name: np.interp(grid, t, wave) for name, wave in waves.items() if name != "time"})
    return result


def swapped(waves, prefix, first, second):
    waves[f"v({prefix}{first})"], waves[f"v({prefix}{second})"] = waves[f"v({prefix}{second})"], waves[f"v({prefix}{first})"]
    return waves


def written(tmp_path, waves, name="cascade.txt"):
    lines = [" ".join(waves)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*waves.values())]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    return str(tmp_path / name)


# CHANNEL COUNT
def test_channel_count_follows_the_columns():
    assert decide.channel_count(good()) == 16
    assert decide.channel_count(good(), ("code", "hot", "score")) == 16
    assert decide.channel_count(read_wrdata(CASES / "system_good.txt"), ("code", "hot", "score")) == 8


@pytest.mark.parametrize("damage", ["gap in hot", "extra score", "short code"])
def test_channel_columns_that_disagree_fail(damage):
    waves = good()
    if damage == "gap in hot":
        del waves["v(hot12)"]
    elif damage == "extra score":
        waves["v(score16)"] = waves["v(score0)"]
    else:
        del waves["v(code15)"]
    with pytest.raises(MeasureError):
        system.figures(waves, VDD, CASCADE_SUPPLIES)


# SYSTEM RUN OF A CASCADE
def test_winner_in_the_upper_core():
    result = cascade(good())
    assert result["correct"] == 1
    assert result["code"] == 1 << WINNER
    assert result["t_wake_us"] == pytest.approx(WAKE_US, abs=1e-4)
    assert result["t_decide_us"] == pytest.approx(DECIDE_US, abs=1e-3)


def test_each_core_has_its_own_currents():
    result = cascade(good())
    assert result["i_active_a_ua"] == pytest.approx(active(PHASE_A_UA), abs=1e-4)
    assert result["i_active_b_ua"] == pytest.approx(active(PHASE_B_UA), abs=1e-4)
    for name in PHASE_US:
        assert result[f"i_{name}_a_ua"] == pytest.approx(PHASE_A_UA[name], abs=1e-4), name
        assert result[f"i_{name}_b_ua"] == pytest.approx(PHASE_B_UA[name], abs=1e-4), name
    assert result["i_down_end_a_na"] == pytest.approx(2.0, abs=1e-6)
    assert result["i_down_end_b_na"] == pytest.approx(3.0, abs=1e-6)
    assert "i_active_ua" not in result and "i_down_a_na" not in result


def test_energy_is_both_cores_together():
    result = cascade(good())
    total = active(PHASE_A_UA) + active(PHASE_B_UA)
    assert result["e_decision_pj"] == pytest.approx(total * VDD * 3.1, abs=1e-3)


def test_largest_phase_of_each_core():
    result = cascade(good())
    assert result["i_phase_max_a_ua"] == pytest.approx(PHASE_A_UA["compete"], abs=1e-4)
    assert result["i_phase_max_b_ua"] == pytest.approx(PHASE_B_UA["hold"], abs=1e-4)


@pytest.mark.parametrize("boost, compete, expected", [(50e-6, 40e-6, "boost"), (40e-6, 50e-6, "compete")])
def test_largest_phase_in_either_order(boost, compete, expected):
    levels = [(0, 1e-9), (1.3, boost), (1.7, 20e-6), (2.8, compete), (4.4, 3e-9)]
    corners = sorted(when + offset for when, _ in levels for offset in (0, 0.002))
    waves = refined(good(), corners)
    t = waves["time"] * 1e6
    times = [point for when, _ in levels for point in (when, when + 0.002)]
    values = [value for i, (_, value) in enumerate(levels) for value in (levels[i - 1][1] if i else value, value)]
    waves["i(vdda_b)"] = -np.interp(t, times, values)
    result = cascade(waves)
    assert result["i_phase_max_b_ua"] == pytest.approx(50, abs=0.05)
    assert result[f"i_{expected}_b_ua"] == result["i_phase_max_b_ua"]
    assert result["i_phase_max_a_ua"] == pytest.approx(PHASE_A_UA["compete"], abs=1e-4)


@pytest.mark.parametrize("code_pair", [(WINNER, RUNNER_UP), (WINNER, 12), (RUNNER_UP, 12)])
def test_swapped_code_bits(code_pair):
    result = cascade(swapped(good(), "code", *code_pair))
    expected = 1 << WINNER if WINNER not in code_pair else 1 << (sum(code_pair) - WINNER)
    assert result["code"] == expected
    assert result["correct"] == int(expected == 1 << WINNER)
    if not result["correct"]:
        assert "t_wake_us" not in result and "t_decide_us" not in result


def test_swapped_scores_move_the_right_code():
    result = cascade(swapped(good(), "score", WINNER, RUNNER_UP))
    assert result["correct"] == 0
    assert result["code"] == 1 << WINNER


@pytest.mark.parametrize("rise, fall, expected", [(3.3, 3.4, 0.600), (3.5, 3.1, 0.700)])
def test_decision_time_is_the_later_of_the_last_edges(rise, fall, expected):
    waves = refined(good(), [rise, rise + 0.002, fall, fall + 0.002])
    t = waves["time"] * 1e6
    waves[f"v(hot{WINNER})"] = np.interp(t, [0, rise, rise + 0.002, 4.4, 4.402, 5], [0, 0, HIGH, HIGH, 0, 0])
    waves[f"v(hot{RUNNER_UP})"] = np.interp(t, [0, 2.9, 2.902, fall, fall + 0.002, 5], [0, 0, HIGH, HIGH, 0, 0])
    assert cascade(waves)["t_decide_us"] == pytest.approx(expected, abs=2e-3)


def test_two_codes_at_done_are_not_correct():
    waves = good()
    waves[f"v(code{RUNNER_UP})"] = waves[f"v(code{WINNER})"].copy()
    result = cascade(waves)
    assert result["correct"] == 0
    assert result["code"] == 1 << WINNER | 1 << RUNNER_UP


def test_command_prints_every_cascade_figure(capsys):
    assert main(["cascade", str(CASES / "cascade_good.txt"), "--vdd", "1.8"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    phases = [f"i_{name}_{core}_ua" for core in "ab" for name in ["phase_max"] + list(PHASE_US)]
    assert names == (["correct", "code", "t_wake_us", "t_decide_us", "i_active_a_ua", "i_active_b_ua", "e_decision_pj"]
                     + phases + ["i_down_end_a_na", "i_down_end_b_na"])


# ABORT IN COMPETE
def test_abort_keeps_the_first_code():
    result = cascade(good("cascade_abort.txt"))
    assert result["correct"] == 1
    assert result["code_kept"] == 1
    assert result["code_after"] == 1 << WINNER
    assert result["vcom_down_mv"] == pytest.approx(20.0, abs=1e-6)
    assert result["i_down_end_a_na"] == pytest.approx(4.0, abs=1e-6)
    assert result["i_down_end_b_na"] == pytest.approx(5.0, abs=1e-6)
    assert result["i_active_a_ua"] == pytest.approx(active(PHASE_A_UA), abs=1e-4)


def test_abort_that_latches_a_new_code_is_caught():
    waves = good("cascade_abort.txt")
    later = rows(waves, 7.0)
    waves[f"v(code{WINNER})"][later] = 0.0
    waves[f"v(code{RUNNER_UP})"][later] = HIGH
    result = cascade(waves)
    assert result["code_kept"] == 0
    assert result["code_after"] == 1 << RUNNER_UP


def test_done_after_an_abort_is_caught():
    waves = good("cascade_abort.txt")
    waves["v(done)"][rows(waves, 7.0)] = HIGH
    assert cascade(waves)["code_kept"] == 0


def test_abort_outside_compete_fails():
    waves = good("cascade_abort.txt")
    waves["v(core_compete)"][rows(waves, 6.8)] = 0.0
    with pytest.raises(MeasureError):
        cascade(waves)


def test_abort_without_vcom_fails():
    waves = good("cascade_abort.txt")
    del waves["v(vcom)"]
    with pytest.raises(MeasureError):
        cascade(waves)


def test_one_decision_has_no_abort_figures():
    assert "code_kept" not in cascade(good())


# BAD SYSTEM INPUT
@pytest.mark.parametrize("column", ["i(vdda_b)", "i(vdda_a)", "v(core_pu)"])
def test_missing_column_fails(column):
    waves = good()
    del waves[column]
    with pytest.raises(MeasureError):
        cascade(waves)


def test_single_supply_name_is_not_read_from_a_cascade():
    with pytest.raises(MeasureError):
        system.figures(good(), VDD)


def test_garbled_or_missing_cascade_file_fails(tmp_path):
    assert main(["cascade", str(CASES / "cascade_garbled.txt"), "--vdd", "1.8"]) == 1
    assert main(["cascade", str(tmp_path / "cascade.txt"), "--vdd", "1.8"]) == 1


# DECIDE RUN OF A CASCADE
DECIDE_CURRENTS = {"i_active_a_ua": (1.5 * 40 + 1.6 * 60) / 3.1, "i_compete_a_ua": 60.0,
                   "i_active_b_ua": (1.5 * 30 + 1.6 * 20) / 3.1, "i_compete_b_ua": 20.0}


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_cascade_decide_figures(capsys):
    assert main(["cascade_decide", str(CASES / "cascade_decide_good.txt"), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = printed("\n".join(lines))
    assert [line.split(" = ")[0] for line in lines[:4]] == list(DECIDE_CURRENTS)
    for name, expected in DECIDE_CURRENTS.items():
        assert float(values[name]) == pytest.approx(expected, abs=0.005), name
    assert lines[4:] == ["correct = 1", "t_decide_us = 0.5000", "t_resolve_us = 0.5000", "vcom_overshoot_pct = 20.00"]


def test_cascade_decide_winner_in_the_upper_core():
    waves = good("cascade_decide_good.txt")
    correct, t_decide = decide.from_waves(waves, VDD)
    assert correct and t_decide == pytest.approx(0.5e-6, abs=2e-9)
    assert decide.channel_count(waves) == 16


@pytest.mark.parametrize("first, second", [(WINNER, RUNNER_UP), (WINNER, 12)])
def test_cascade_decide_swapped_hot_bits_are_not_correct(first, second):
    waves = swapped(good("cascade_decide_good.txt"), "hot", first, second)
    assert decide.from_waves(waves, VDD) == (False, None)


@pytest.mark.parametrize("rise, fall, expected", [(2.0, 2.1, 0.5), (2.2, 2.1, 0.6)])
def test_cascade_decide_time_in_either_order(rise, fall, expected):
    waves = refined(good("cascade_decide_good.txt"), [rise, rise + 0.002, fall, fall + 0.002])
    t = waves["time"] * 1e6
    waves[f"v(hot{WINNER})"] = np.interp(t, [0, rise, rise + 0.002, 4], [0, 0, HIGH, HIGH])
    waves[f"v(hot{RUNNER_UP})"] = np.interp(t, [0, 1.8, 1.802, fall, fall + 0.002, 4], [0, 0, HIGH, HIGH, 0, 0])
    correct, t_decide = decide.from_waves(waves, VDD)
    assert correct and t_decide == pytest.approx(expected * 1e-6, abs=2e-9)


def test_cascade_decide_tie_reads_only_the_currents(tmp_path, capsys):
    waves = good("cascade_decide_good.txt")
    waves[f"v(score{RUNNER_UP})"] = waves[f"v(score{WINNER})"].copy()
    assert main(["cascade_decide", written(tmp_path, waves), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert list(printed(captured.out)) == list(DECIDE_CURRENTS)
    assert "no winner is judged" in captured.err


@pytest.mark.parametrize("column", ["i(vdda_b)", "v(sample)", "v(hot15)", "v(score8)"])
def test_cascade_decide_without_a_column_fails(tmp_path, capsys, column):
    waves = good("cascade_decide_good.txt")
    del waves[column]
    assert main(["cascade_decide", written(tmp_path, waves), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""


def test_cascade_decide_garbled_or_missing_file_fails(tmp_path):
    lines = (CASES / "cascade_decide_good.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 2)
    (tmp_path / "cascade_decide.txt").write_text("\n".join(lines) + "\n")
    assert main(["cascade_decide", str(tmp_path / "cascade_decide.txt"), "--vdd", "1.8"]) == 1
    assert main(["cascade_decide", str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1


def test_single_decide_reads_no_cascade_supplies():
    with pytest.raises(MeasureError):
        decide.supply_inputs(good("cascade_decide_good.txt"))
