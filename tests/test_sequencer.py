from pathlib import Path

import numpy as np
import pytest

from benches import sequencer
from measure.waves import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
THRESHOLD = 0.9
HIGH = 1.8

# Known answers of sequencer_good1.txt and sequencer_good2.txt: a correct sequencer with
# pu rising 30 ns after a clock edge, done 3.27 us later and power-down 0.1 us after done.
# Each decision has 10 checks, and an aborted one 9.
TABLE = {1: [8, 80, 0], 2: [1, 10, 0], 3: [1, 10, 0], 4: [2, 18, 0], 5: [3, 28, 0], 6: [2, 20, 0]}
DONE_US = 3.27


def good():
    return [read_wrdata(CASES / f"sequencer_good{index}.txt") for index in (1, 2)]


def find(runs, label):
    for run_index, decisions in enumerate(runs):
        for decision in decisions:
            if decision.label == label:
                return run_index, decision
    raise KeyError(label)


def during(waves, start, stop):
    """Rows from start to stop in seconds, with rows added at both ends so edits stay inside."""
    t = waves["time"]
    grid = np.union1d(t, [start - 1e-12, start, stop, stop + 1e-12])
    for name in list(waves):
        if name != "time":
            waves[name] = np.interp(grid, t, waves[name])
    waves["time"] = grid
    return (grid >= start) & (grid <= stop)


def failures_after(edit):
    runs = sequencer.plan()
    waves = good()
    edit(runs, waves)
    failures, _ = sequencer.check(waves, runs, THRESHOLD)
    return failures


# THE GOOD RUNS
def test_good_runs_pass_every_check():
    failures, table = sequencer.check(good(), sequencer.plan(), THRESHOLD)
    assert failures == []
    assert table == TABLE


def test_report_prints_the_figures():
    lines = sequencer.report(["FAIL case 2 (exact tie), x: y"], {case: list(row) for case, row in TABLE.items()})
    assert lines[0] == "FAIL case 2 (exact tie), x: y"
    assert lines[-2:] == ["checks = 166", "failures = 1"]
    assert all("=" not in line for line in lines[:-2])


# WRONG RESULTS
@pytest.mark.parametrize("winner, wrong", [(3, 4), (4, 3)])
def test_swapped_code_fails_its_own_decision(winner, wrong):
    def swap(runs, waves):
        run, decision = find(runs, f"winner {winner}")
        inside = during(waves[run], decision.rise + DONE_US * 1e-6, decision.next_rise)
        waves[run][f"v(code{winner})"][inside] = 0.0
        waves[run][f"v(code{wrong})"][inside] = HIGH
    assert failures_after(swap) == [
        f"FAIL case 1 (staggered), winner {winner}: code {1 << wrong:08b} tie 0, expected code {1 << winner:08b} tie 0"]


@pytest.mark.parametrize("late_us, failures", [(0.05, 0), (0.2, 1)])
def test_late_done_fails_its_own_decision(late_us, failures):
    def delay(runs, waves):
        run, decision = find(runs, "winner moved")
        start = decision.rise + DONE_US * 1e-6
        inside = during(waves[run], start - 1e-9, start + late_us * 1e-6)
        waves[run]["v(done)"][inside] = 0.0
    found = failures_after(delay)
    assert len(found) == failures
    assert all(line == "FAIL case 6 (back to back), winner moved: done not high 3.4 us after pu rose"
               for line in found)


def test_done_that_outlives_pu_shows_in_both_decisions():
    def hold(runs, waves):
        run, first = find(runs, "first winner")
        _, second = find(runs, "winner moved")
        inside = during(waves[run], first.fall, second.rise + 0.5e-6)
        waves[run]["v(done)"][inside] = HIGH
    assert failures_after(hold) == [
        "FAIL case 6 (back to back), first winner: done high 20 ns after pu fell",
        "FAIL case 6 (back to back), winner moved: done high within 3.0 us of pu rising"]


def test_zero_code_without_tie_fails_the_near_tie():
    def clear(runs, waves):
        run, decision = find(runs, "channel 5 2 mV below 6")
        inside = during(waves[run], decision.rise + DONE_US * 1e-6, decision.next_rise)
        for name in ("v(code5)", "v(code6)", "v(tie)"):
            waves[run][name][inside] = 0.0
    failures = failures_after(clear)
    assert len(failures) == 1
    assert failures[0].startswith("FAIL case 3 (near tie), channel 5 2 mV below 6: code 00000000 tie 0, expected")


@pytest.mark.parametrize("code, tie, failures", [(0b0110_0000, 1, 0), (0b0100_0000, 0, 0), (0b0010_0000, 0, 0),
                                                 (0, 1, 0), (0b0100_0000, 1, 1), (0b1000_0000, 0, 1)])
def test_near_tie_accepts_either_winner_or_a_tie(code, tie, failures):
    def latch(runs, waves):
        run, decision = find(runs, "channel 5 2 mV below 6")
        inside = during(waves[run], decision.rise + DONE_US * 1e-6, decision.next_rise)
        for bit in range(8):
            waves[run][f"v(code{bit})"][inside] = HIGH * (code >> bit & 1)
        waves[run]["v(tie)"][inside] = HIGH * tie
    assert len(failures_after(latch)) == failures


def test_one_hot_exact_tie_fails():
    def pick(runs, waves):
        run, decision = find(runs, "channels 2 and 5 equal")
        inside = during(waves[run], decision.rise + DONE_US * 1e-6, decision.next_rise)
        waves[run]["v(code2)"][inside] = 0.0
        waves[run]["v(tie)"][inside] = 0.0
    assert failures_after(pick) == [
        "FAIL case 2 (exact tie), channels 2 and 5 equal: code 00100000 tie 0, "
        "expected code 00100100 tie 1 or code 00000000 tie 1"]


# ABORTED DECISIONS
def test_abort_that_changes_code_fails():
    def finish(runs, waves):
        run, decision = find(runs, "pu falls in compete")
        inside = during(waves[run], decision.rise + DONE_US * 1e-6, decision.next_rise)
        waves[run]["v(code4)"][inside] = 0.0
        waves[run]["v(code0)"][inside] = HIGH
    assert failures_after(finish) == [
        "FAIL case 4 (pu falls in compete), pu falls in compete: code 00000001 tie 0 after the abort, "
        "code 00010000 tie 0 before it"]


def test_controls_left_on_with_the_clock_stopped_fail():
    def ungate(runs, waves):
        run, decision = find(runs, "clock stops in compete")
        inside = during(waves[run], decision.fall, decision.clock_stop[1] + 50e-9)
        for name in ("v(ana_pu)", "v(ana_compete)"):
            waves[run][name][inside] = HIGH
    assert failures_after(ungate) == [
        "FAIL case 5 (clock stopped), clock stops in compete: ana_pu high 20 ns after pu fell",
        "FAIL case 5 (clock stopped), clock stops in compete: ana_compete high 20 ns after pu fell"]


def test_control_that_rises_while_pu_is_low_fails():
    def pulse(runs, waves):
        run, decision = find(runs, "clock stops in compete")
        inside = during(waves[run], decision.fall + 0.5e-6, decision.fall + 0.6e-6)
        waves[run]["v(ana_sample)"][inside] = HIGH
    assert failures_after(pulse) == [
        "FAIL case 5 (clock stopped), clock stops in compete: ana_sample rose while pu was low"]


def test_pu_that_falls_outside_compete_fails():
    def early(runs, waves):
        run, decision = find(runs, "pu falls in compete")
        inside = during(waves[run], decision.rise, decision.fall)
        waves[run]["v(ana_compete)"][inside] = 0.0
    assert failures_after(early) == [
        "FAIL case 4 (pu falls in compete), pu falls in compete: pu did not fall in compete"]


def test_done_after_stopped_clock_must_clear():
    def stuck(runs, waves):
        run, decision = find(runs, "clock stops after done")
        inside = during(waves[run], decision.fall, decision.clock_stop[1])
        waves[run]["v(done)"][inside] = HIGH
    assert failures_after(stuck) == [
        "FAIL case 5 (clock stopped), clock stops after done: done high 20 ns after pu fell"]


# BAD INPUT
def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "sequencer_garbled.txt")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "sequencer.txt")


@pytest.mark.parametrize("name", ["v(tie)", "v(code7)", "v(ana_boost)", "v(pu)", "time"])
def test_missing_column_fails(name):
    waves = good()
    del waves[1][name]
    with pytest.raises(MeasureError):
        sequencer.check(waves, sequencer.plan(), THRESHOLD)


def test_short_run_fails():
    waves = good()
    keep = waves[0]["time"] < 20e-6
    waves[0] = {name: wave[keep] for name, wave in waves[0].items()}
    with pytest.raises(MeasureError):
        sequencer.check(waves, sequencer.plan(), THRESHOLD)


def test_missing_run_fails():
    with pytest.raises(ValueError):
        sequencer.check(good()[:1], sequencer.plan(), THRESHOLD)


def test_pu_off_the_plan_fails():
    waves = good()
    waves[1]["v(pu)"] = np.zeros_like(waves[1]["time"])
    with pytest.raises(MeasureError):
        sequencer.check(waves, sequencer.plan(), THRESHOLD)


@pytest.mark.parametrize("returncode, log, failed", [
    (0, "No. of Data Rows : 15618\n", False),
    (1, "No. of Data Rows : 15618\n", True),
    (0, "build/rtl/missing.vvp: Unable to open input file.\n", True),
    (0, "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/0.\n", True),
    (0, "Error: no such vector v(done)\n", True)])
def test_failed_simulation_is_caught(returncode, log, failed):
    assert sequencer.failed(returncode, log) == failed


# STIMULUS
def clock_rises(text):
    body = text.split("vclk clk_source 0 PWL(")[1].split(")")[0]
    words = [word for line in body.splitlines() for word in line.lstrip("+").split()]
    points = list(zip(map(float, words[0::2]), words[1::2]))
    return [when for (when, value), (_, after) in zip(points, points[1:]) if value == "0" and after == "{vddd}"]


def test_clock_stops_only_where_planned():
    for decisions in sequencer.plan():
        rises = np.array(clock_rises(sequencer.stimulus(decisions)))
        gaps = [(start, stop) for start, stop in zip(rises, rises[1:]) if stop - start > 0.15e-6]
        stops = [decision.clock_stop for decision in decisions if decision.clock_stop]
        assert len(gaps) == len(stops)
        for (start, stop), (halt, restart) in zip(gaps, stops):
            assert start < halt - 50e-9 < start + 0.1e-6 and restart <= stop < restart + 0.1e-6
        for decision in decisions:
            before = rises[rises < decision.rise][-1]
            assert decision.rise - before == pytest.approx(30e-9, abs=1e-12)


def test_clock_is_stopped_when_pu_falls_in_case_5():
    _, stopped = find(sequencer.plan(), "clock stops in compete")
    halt, restart = stopped.clock_stop
    assert halt < stopped.fall - 0.1e-6 and restart > stopped.fall + 0.5e-6


def test_scores_of_each_case():
    runs = sequencer.plan()
    _, tie = find(runs, "channels 2 and 5 equal")
    assert tie.scores[2] == tie.scores[5] == max(tie.scores)
    _, near = find(runs, "channel 5 2 mV below 6")
    assert near.scores[6] - near.scores[5] == pytest.approx(0.002, abs=1e-9)
    assert sorted(near.scores)[-3] == pytest.approx(near.scores[6] - 0.06, abs=1e-9)
    for winner in range(8):
        _, decision = find(runs, f"winner {winner}")
        levels = sorted(decision.scores, reverse=True)
        assert decision.scores.index(levels[0]) == winner
        assert np.allclose(np.diff(levels), -0.03)
    _, before = find(runs, "first winner")
    _, after = find(runs, "winner moved")
    assert np.argmax(before.scores) != np.argmax(after.scores)
    assert after.rise - before.fall == pytest.approx(0.1e-6, abs=1e-12)


# SIXTEEN CHANNELS
# Known answers of sequencer16_good1.txt to sequencer16_good3.txt, made by the same
# generator for the cascade's plan: winners 0-7, winners 8-15, then the other cases.
TABLE16 = {1: [16, 160, 0], 2: [1, 10, 0], 3: [1, 10, 0], 4: [2, 18, 0], 5: [3, 28, 0], 6: [2, 20, 0]}


def good16():
    return [read_wrdata(CASES / f"sequencer16_good{index}.txt") for index in (1, 2, 3)]


def failures16_after(edit):
    runs = sequencer.plan(16)
    waves = good16()
    edit(runs, waves)
    failures, _ = sequencer.check(waves, runs, THRESHOLD)
    return failures


def latch16(label, code, tie):
    """An edit that shows code and tie from the first done of the decision label onwards."""
    def edit(runs, waves):
        run, decision = find(runs, label)
        inside = during(waves[run], decision.rise + DONE_US * 1e-6, decision.next_rise)
        for bit in range(16):
            waves[run][f"v(code{bit})"][inside] = HIGH * (code >> bit & 1)
        waves[run]["v(tie)"][inside] = HIGH * tie
    return edit


def test_good_cascade_runs_pass_every_check():
    failures, table = sequencer.check(good16(), sequencer.plan(16), THRESHOLD)
    assert failures == []
    assert table == TABLE16
    assert sequencer.report(failures, table)[-2:] == ["checks = 246", "failures = 0"]


@pytest.mark.parametrize("winner, wrong", [(11, 3), (3, 11), (12, 13), (7, 8), (8, 7), (15, 7)])
def test_cascade_code_on_a_wrong_bit_or_half_fails(winner, wrong):
    assert failures16_after(latch16(f"winner {winner}", 1 << wrong, 0)) == [
        f"FAIL case 1 (staggered), winner {winner}: code {1 << wrong:016b} tie 0, expected code {1 << winner:016b} tie 0"]


@pytest.mark.parametrize("winner", [8, 15])
def test_upper_winner_read_as_no_hot_bit_fails(winner):
    assert failures16_after(latch16(f"winner {winner}", 0, 1)) == [
        f"FAIL case 1 (staggered), winner {winner}: code {0:016b} tie 1, expected code {1 << winner:016b} tie 0"]


@pytest.mark.parametrize("code, tie, failures", [(1 << 3 | 1 << 12, 1, 0), (0, 1, 0), (1 << 3, 0, 1), (1 << 12, 0, 1),
                                                 (1 << 3, 1, 1), (1 << 3 | 1 << 4, 1, 1)])
def test_cascade_exact_tie_needs_both_cores(code, tie, failures):
    assert len(failures16_after(latch16("channels 3 and 12 equal", code, tie))) == failures


def test_cascade_exact_tie_message_names_both_halves():
    assert failures16_after(latch16("channels 3 and 12 equal", 1 << 3, 0)) == [
        "FAIL case 2 (exact tie), channels 3 and 12 equal: code 0000000000001000 tie 0, "
        "expected code 0001000000001000 tie 1 or code 0000000000000000 tie 1"]


@pytest.mark.parametrize("code, tie, failures", [(1 << 9, 0, 0), (1 << 6, 0, 0), (1 << 6 | 1 << 9, 1, 0), (0, 1, 0),
                                                 (0, 0, 1), (1 << 1, 0, 1), (1 << 9, 1, 1), (1 << 8, 0, 1)])
def test_cascade_near_tie_accepts_either_core_or_a_tie(code, tie, failures):
    assert len(failures16_after(latch16("channel 6 2 mV below 9", code, tie))) == failures


def test_winner_that_stays_in_the_first_core_fails():
    assert failures16_after(latch16("winner moved", 1 << 5, 0)) == [
        "FAIL case 6 (back to back), winner moved: code 0000000000100000 tie 0, expected code 0010000000000000 tie 0"]


def test_cascade_abort_that_moves_code_to_the_other_core_fails():
    def finish(runs, waves):
        run, decision = find(runs, "pu falls in compete")
        inside = during(waves[run], decision.rise + DONE_US * 1e-6, decision.next_rise)
        waves[run]["v(code12)"][inside] = 0.0
        waves[run]["v(code0)"][inside] = HIGH
    assert failures16_after(finish) == [
        "FAIL case 4 (pu falls in compete), pu falls in compete: code 0000000000000001 tie 0 after the abort, "
        "code 0001000000000000 tie 0 before it"]


@pytest.mark.parametrize("name", ["v(code15)", "v(code8)", "v(tie)"])
def test_cascade_missing_column_fails(name):
    waves = good16()
    del waves[2][name]
    with pytest.raises(MeasureError):
        sequencer.check(waves, sequencer.plan(16), THRESHOLD)


def test_eight_channel_runs_fail_the_cascade_plan():
    waves = good() + good()[:1]
    with pytest.raises(MeasureError):
        sequencer.check(waves, sequencer.plan(16), THRESHOLD)


def test_cascade_missing_run_fails():
    with pytest.raises(ValueError):
        sequencer.check(good16()[:2], sequencer.plan(16), THRESHOLD)


def test_garbled_cascade_file_fails(tmp_path):
    lines = (CASES / "sequencer16_good2.txt").read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path = tmp_path / "sequencer.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_cascade_scores_of_each_case():
    runs = sequencer.plan(16)
    assert [len(decisions) for decisions in runs] == [8, 8, 9]
    for winner in range(16):
        _, decision = find(runs, f"winner {winner}")
        levels = sorted(decision.scores, reverse=True)
        assert decision.scores.index(levels[0]) == winner
        assert decision.scores[(winner - 1) % 16] == pytest.approx(levels[0] - 0.03, abs=1e-9)
        assert levels[1] == pytest.approx(levels[0] - 0.03, abs=1e-9) and levels[2] < levels[1]
        assert min(decision.scores) >= 0.9
    _, tie = find(runs, "channels 3 and 12 equal")
    assert tie.scores[3] == tie.scores[12] == max(tie.scores)
    assert sorted(tie.scores)[-3] < max(tie.scores)
    _, near = find(runs, "channel 6 2 mV below 9")
    assert near.scores[9] - near.scores[6] == pytest.approx(0.002, abs=1e-9)
    assert np.argmax(near.scores) == 9
    _, before = find(runs, "first winner")
    _, after = find(runs, "winner moved")
    assert np.argmax(before.scores) < 8 <= np.argmax(after.scores)
    assert after.rise - before.fall == pytest.approx(0.1e-6, abs=1e-12)
    _, kept = find(runs, "decision before the abort")
    _, aborted = find(runs, "pu falls in compete")
    assert (np.argmax(kept.scores) < 8) != (np.argmax(aborted.scores) < 8)


def test_cascade_stimulus_drives_sixteen_scores():
    for decisions in sequencer.plan(16):
        text = sequencer.stimulus(decisions)
        assert [f"vscore{channel} score{channel} 0 PWL(" in text for channel in range(16)] == [True] * 16
        assert "vscore16 " not in text


def test_cascade_deck_wires_each_core_to_its_own_half():
    text = sequencer.WIDTHS[16].deck.read_text()
    lines = text.replace("\n+ ", " ").splitlines()
    cores = {line.split()[0]: line.split() for line in lines if line.startswith("ncore_")}
    assert cores["ncore_a"][3:11] == [f"vin{k}" for k in range(8)]
    assert cores["ncore_b"][3:11] == [f"vin{k}" for k in range(8, 16)]
    assert cores["ncore_a"][16:24] == [f"hot{k}" for k in range(8)]
    assert cores["ncore_b"][16:24] == [f"hot{k}" for k in range(8, 16)]
    assert cores["ncore_a"][24] == cores["ncore_b"][24] == "vcom"
    sequencer_line = next(line for line in lines if line.startswith("aseq "))
    assert f"dpu {' '.join(f'dhot{k}' for k in reversed(range(16)))}]" in sequencer_line
    assert f"dana_compete {' '.join(f'dcode{k}' for k in reversed(range(16)))} ddone dtie]" in sequencer_line
    assert 'sim_args=["./bagwin_seq16.vvp"]' in text


def test_unknown_channel_count_is_refused(monkeypatch):
    monkeypatch.setattr("sys.argv", ["sequencer", "--channels", "12"])
    with pytest.raises(SystemExit):
        sequencer.main()
