from pathlib import Path

import numpy as np
import pytest

from measure import decide, loop, offset
from measure.__main__ import main
from measure.waves import MeasureError, crossings, first_crossing, read_wrdata
from measure.windows import mean_between, settled_mean

CASES = Path(__file__).parent / "cases"
VDD = 1.8
US = 1e-6


# WAVEFORM FILES
def test_reads_columns_by_name():
    waves = read_wrdata(CASES / "waves_good.txt")
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(a)"][2] == 2.0
    assert waves["v(b)"][0] == 1.8


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_ragged.txt", "waves_headless.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_crossings_interpolate_and_keep_direction():
    waves = read_wrdata(CASES / "waves_good.txt")
    t = waves["time"]
    assert crossings(t, waves["v(a)"], 0.5, +1) == pytest.approx([0.5 * US])
    assert crossings(t, waves["v(a)"], 0.5, -1) == []
    assert crossings(t, waves["v(b)"], 0.9, -1) == pytest.approx([1.5 * US])
    with pytest.raises(MeasureError):
        first_crossing(t, waves["v(b)"], 0.9, +1)


# WINDOWS
def test_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 10, 11)
    assert mean_between(t, 2 * t, 2.5, 6.5) == pytest.approx(9.0)


def test_window_outside_the_waveform_fails():
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        mean_between(t, t, 5, 11)
    with pytest.raises(MeasureError):
        mean_between(t, t, 5, 5)


@pytest.mark.parametrize("levels", [(100e-9, 95e-9), (95e-9, 100e-9)])
def test_settled_mean_gives_the_larger_window(levels):
    t = np.linspace(0, 20e-6, 201)
    y = np.where(t < 10e-6, levels[0], levels[1])
    assert settled_mean(t, y, [(5e-6, 9e-6), (11e-6, 15e-6)]) == pytest.approx(100e-9)


@pytest.mark.parametrize("levels", [(100e-9, 80e-9), (80e-9, 100e-9)])
def test_unsettled_current_fails(levels):
    t = np.linspace(0, 20e-6, 201)
    y = np.where(t < 10e-6, levels[0], levels[1])
    with pytest.raises(MeasureError):
        settled_mean(t, y, [(5e-6, 9e-6), (11e-6, 15e-6)])


# DECISION
def edge(t, when, rising, width=10e-9):
    level = np.clip((t - when) / width + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def decision_case(events, winner=3):
    """events: {channel: [(time_us, rising), ...]} on hot outputs that start low."""
    t = np.linspace(0, 4 * US, 4001)
    hots = []
    for channel in range(8):
        hot = np.zeros_like(t)
        for when, rising in events.get(channel, []):
            hot = edge(t, when * US, True) if rising else np.minimum(hot, edge(t, when * US, False))
        hots.append(hot)
    compete = edge(t, 1 * US, True)
    sources = [np.full_like(t, 1.4 - 0.03 * abs(channel - winner) - 0.001 * channel) for channel in range(8)]
    return t, hots, compete, sources


def test_decision_time_is_the_last_entry_into_the_final_code():
    t, hots, compete, sources = decision_case({3: [(1.3, True)], 2: [(1.1, True), (1.6, False)]})
    correct, t_decide = decide.decision(t, hots, compete, sources, VDD)
    assert correct
    assert t_decide == pytest.approx(0.6 * US, abs=2e-9)


def test_decision_time_follows_the_later_edge_in_either_order():
    t, hots, compete, sources = decision_case({3: [(1.5, True)], 2: [(1.1, True), (1.2, False)]})
    correct, t_decide = decide.decision(t, hots, compete, sources, VDD)
    assert correct
    assert t_decide == pytest.approx(0.5 * US, abs=2e-9)


def test_late_decision_after_the_window_gives_no_figure():
    t, hots, compete, sources = decision_case({3: [(1.3, True)], 2: [(1.1, True), (2.5, False)]})
    assert decide.decision(t, hots, compete, sources, VDD) == (False, None)


def test_wrong_winner_is_not_correct():
    t, hots, compete, sources = decision_case({2: [(1.3, True)]})
    assert decide.decision(t, hots, compete, sources, VDD) == (False, None)


def test_no_compete_edge_fails():
    t, hots, compete, sources = decision_case({3: [(1.3, True)]})
    with pytest.raises(MeasureError):
        decide.decision(t, hots, np.zeros_like(t), sources, VDD)


# RESOLUTION AFTER THE WINDOW
def sampling(t, again_us=3.0):
    """The sample control: the gates close from 0.1 to 0.9 us and again from again_us."""
    first = np.minimum(edge(t, 0.1 * US, True), edge(t, 0.9 * US, False))
    return np.maximum(first, edge(t, again_us * US, True))


@pytest.mark.parametrize("events, expected", [
    ({3: [(1.3, True)], 2: [(1.1, True), (1.6, False)]}, 0.6),
    ({3: [(1.5, True)], 2: [(1.1, True), (1.2, False)]}, 0.5),
    ({2: [(1.3, True)]}, 0.3),
])
def test_resolution_inside_the_window_is_the_last_entry(events, expected):
    t, hots, compete, _ = decision_case(events)
    assert decide.resolution(t, hots, compete, sampling(t), VDD) == pytest.approx(expected * US, abs=2e-9)


@pytest.mark.parametrize("fall, expected", [(2.5, 1.5), (2.93, 1.93), (2.97, None)])
def test_resolution_after_the_window_up_to_50_ns_before_sampling(fall, expected):
    t, hots, compete, sources = decision_case({3: [(1.3, True)], 2: [(1.1, True), (fall, False)]})
    assert decide.decision(t, hots, compete, sources, VDD) == (False, None)
    result = decide.resolution(t, hots, compete, sampling(t), VDD)
    if expected is None:
        assert result is None
    else:
        assert result == pytest.approx(expected * US, abs=2e-9)


def test_resolution_follows_the_sampling_edge():
    t, hots, compete, _ = decision_case({3: [(1.3, True)], 2: [(1.1, True), (3.2, False)]})
    assert decide.resolution(t, hots, compete, sampling(t), VDD) is None
    assert decide.resolution(t, hots, compete, sampling(t, 3.6), VDD) == pytest.approx(2.2 * US, abs=2e-9)


@pytest.mark.parametrize("events", [{}, {3: [(1.3, True)], 2: [(1.1, True)]},
                                    {3: [(1.3, True)], 2: [(1.1, True), (1.6, False), (2.0, True)]}])
def test_no_onehot_code_before_sampling_gives_no_resolution(events):
    t, hots, compete, _ = decision_case(events)
    assert decide.resolution(t, hots, compete, sampling(t), VDD) is None


@pytest.mark.parametrize("damage", ["no sampling edge", "sampling at compete", "no compete edge"])
def test_resolution_without_its_edges_fails(damage):
    t, hots, compete, _ = decision_case({3: [(1.3, True)]})
    sample = {"no sampling edge": sampling(t, 5.0), "sampling at compete": sampling(t, 1.02)}.get(damage, sampling(t))
    if damage == "no compete edge":
        compete = np.zeros_like(t)
    with pytest.raises(MeasureError):
        decide.resolution(t, hots, compete, sample, VDD)


def test_onehot():
    assert decide.is_onehot(8)
    assert not decide.is_onehot(0)
    assert not decide.is_onehot(12)


# SUPPLY CURRENT
def supply_case(pulse_us=None, pulse_ua=100.0):
    """pu at 0.5 us and compete at 2.0 us; 30 uA powered, 80 uA from compete to the latch's
    end at 3.6 us, 1 uA in power-down, and a 20 ns pulse at pulse_us."""
    t = np.linspace(0, 5 * US, 50001)
    pu = edge(t, 0.5 * US, True, width=2e-9)
    compete = edge(t, 2.0 * US, True, width=2e-9)
    current = np.where(t < 0.5 * US, 1.0, np.where(t < 2.0 * US, 30.0, np.where(t < 3.6 * US, 80.0, 1.0)))
    if pulse_us is not None:
        current = current + pulse_ua * ((t >= pulse_us * US) & (t < pulse_us * US + 20e-9))
    return t, current * 1e-6, pu, compete


def test_supply_means_of_known_levels():
    i_active, i_compete = decide.supply_means(*supply_case(), VDD)
    assert i_active == pytest.approx((1.5 * 30 + 1.6 * 80) / 3.1 * 1e-6, rel=1e-3)
    assert i_compete == pytest.approx(80e-6, rel=1e-3)


@pytest.mark.parametrize("pulse_us, inside", [(0.47, False), (0.51, True), (3.57, True), (3.61, False)])
def test_supply_means_count_pulses_between_power_up_and_the_latch_end(pulse_us, inside):
    base, _ = decide.supply_means(*supply_case(), VDD)
    with_pulse, _ = decide.supply_means(*supply_case(pulse_us), VDD)
    expected = 100e-6 * 20e-9 / 3.1e-6 if inside else 0
    assert with_pulse - base == pytest.approx(expected, abs=0.02 * 100e-6 * 20e-9 / 3.1e-6)


def test_supply_means_need_both_edges():
    t, current, pu, compete = supply_case()
    with pytest.raises(MeasureError):
        decide.supply_means(t, current, np.zeros_like(t), compete, VDD)
    with pytest.raises(MeasureError):
        decide.supply_means(t, current, pu, np.zeros_like(t), VDD)
    with pytest.raises(MeasureError):
        decide.supply_means(t[t < 3.0 * US], current[t < 3.0 * US], pu[t < 3.0 * US], compete[t < 3.0 * US], VDD)


# VCOM OVERSHOOT
ZETA = 0.5
OVERSHOOT_PCT = 100 * np.exp(-np.pi * ZETA / np.sqrt(1 - ZETA**2))   # 16.30 %


def overshoot_case(response, winner=0, lift=5e-3, follow=0.8):
    """Compete 1.6 to 3.9 us, the winner's score up by lift at 3.3 us, vcom following."""
    t = np.linspace(0, 4 * US, 8001)
    compete = edge(t, 1.6 * US, True) * (t < 3.0 * US) + edge(t, 3.9 * US, False) * (t >= 3.0 * US)
    sources = [np.full_like(t, 0.9 - 0.03 * abs(channel - winner)) for channel in range(8)]
    sources[winner] = sources[winner] + lift * np.clip((t - 3.3 * US) / 10e-9, 0, 1)
    vcom = 0.5 + follow * lift * response(np.maximum(t - 3.301 * US, 0))
    return t, vcom, compete, sources


def second_order(elapsed):
    omega = 2 * np.pi * 10e6
    damped = omega * np.sqrt(1 - ZETA**2)
    decay = np.exp(-ZETA * omega * elapsed)
    return 1 - decay * (np.cos(damped * elapsed) + ZETA / np.sqrt(1 - ZETA**2) * np.sin(damped * elapsed))


def first_order(elapsed):
    return 1 - np.exp(-elapsed / 30e-9)


@pytest.mark.parametrize("winner", [0, 3])
def test_overshoot_of_a_second_order_step(winner):
    assert OVERSHOOT_PCT == pytest.approx(16.30, abs=0.01)
    t, vcom, compete, sources = overshoot_case(second_order, winner)
    assert decide.vcom_overshoot(t, vcom, compete, sources, VDD) == pytest.approx(OVERSHOOT_PCT, abs=0.1)


def test_monotonic_step_has_no_overshoot():
    t, vcom, compete, sources = overshoot_case(first_order)
    assert decide.vcom_overshoot(t, vcom, compete, sources, VDD) == 0


def test_overshoot_follows_the_winner_of_the_judged_window():
    t, vcom, compete, sources = overshoot_case(second_order, winner=3)
    sources[5] = sources[5] + 100e-3 * np.clip((t - 3.3 * US) / 10e-9, 0, 1)
    assert decide.vcom_overshoot(t, vcom, compete, sources, VDD) == pytest.approx(OVERSHOOT_PCT, abs=0.1)


@pytest.mark.parametrize("case", ["no step", "vcom still", "vcom falls", "compete stays high"])
def test_unreadable_overshoot_fails(case):
    t, vcom, compete, sources = overshoot_case(second_order, lift=0 if case == "no step" else 5e-3,
                                               follow={"vcom still": 0, "vcom falls": -0.8}.get(case, 0.8))
    if case == "compete stays high":
        compete = edge(t, 1.6 * US, True)
    with pytest.raises(MeasureError):
        decide.vcom_overshoot(t, vcom, compete, sources, VDD)


# OFFSET
def sweep_case(trip):
    sweep = np.linspace(0.8, 1.0, 401)
    return sweep, VDD / (1 + np.exp(-(sweep - trip) / 0.5e-3))


@pytest.mark.parametrize("trip, expected", [(0.905, 5.0), (0.893, -7.0)])
def test_offset_has_its_sign(trip, expected):
    sweep, out = sweep_case(trip)
    assert offset.offset_mv(sweep, out, 0.9, VDD / 2) == pytest.approx(expected, abs=0.05)


def test_offset_needs_one_rising_trip():
    sweep, out = sweep_case(0.9)
    with pytest.raises(MeasureError):
        offset.trip_point(sweep, VDD - out, VDD / 2)
    with pytest.raises(MeasureError):
        offset.trip_point(sweep, np.concatenate((out[:200], out[200:] * 0 + 0.1)), VDD / 2)


# LOOP
def two_pole(freq, gain, pole1, pole2, sign=1):
    s = 1j * freq
    value = sign * gain / ((1 + s / pole1) * (1 + s / pole2))
    return value.real, value.imag


def test_phase_margin_of_two_poles():
    freq = np.logspace(2, 9, 701)
    margin, f_unity = loop.phase_margin(freq, *two_pole(freq, 1000, 1e3, 2e6))
    fine = np.logspace(5, 8, 300001)
    exact = fine[np.argmin(abs(np.abs(1000 / ((1 + 1j * fine / 1e3) * (1 + 1j * fine / 2e6))) - 1))]
    assert f_unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 2e6)), abs=0.3)


def test_swapped_sign_fails():
    freq = np.logspace(2, 9, 701)
    with pytest.raises(MeasureError):
        loop.phase_margin(freq, *two_pole(freq, 1000, 1e3, 2e6, sign=-1))


def test_gain_below_one_fails():
    freq = np.logspace(2, 9, 701)
    with pytest.raises(MeasureError):
        loop.phase_margin(freq, *two_pole(freq, 0.5, 1e3, 2e6))


@pytest.mark.parametrize("phases", [(-120, -150), (-150, -120)])
def test_least_margin_of_several_crossings(phases):
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    gain = np.array([10, 10, 0.1, 10, 0.1, 0.01])
    phase = np.radians([0, phases[0], phases[0], phases[1], phases[1], phases[1]])
    margin, _ = loop.phase_margin(freq, gain * np.cos(phase), gain * np.sin(phase))
    assert margin == pytest.approx(30, abs=1e-6)


# COMMAND LINE
def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_command_prints_offset(tmp_path, capsys):
    sweep, out = sweep_case(0.905)
    write(tmp_path / "offset.txt", ["step", "score0", "hot0"], [sweep - 0.9, sweep, out])
    assert main(["offset", str(tmp_path / "offset.txt"), "--vdd", "1.8", "--vrest", "0.9"]) == 0
    assert capsys.readouterr().out.strip() == "vos_mv = 5.000"


def decide_file(path, vcom=True, sample=True, supply=True, tie=False, response=second_order,
                runner_up_falls_us=None):
    """pu from 0.1 us, compete from 1.6 us, hot0 from 2.0 us and hot1 from 1.8 us until
    runner_up_falls_us; the core draws 40 uA before compete and 60 uA after it."""
    t, vcom_wave, compete, sources = overshoot_case(response)
    if tie:
        sources = [sources[0]] * 8
    hot0 = edge(t, 2.0 * US, True)
    hot1 = np.zeros_like(t)
    if runner_up_falls_us is not None:
        hot1 = np.minimum(edge(t, 1.8 * US, True), edge(t, runner_up_falls_us * US, False))
    names = ["time", "v(pu)", "v(compete)"] + [f"v(hot{k})" for k in range(8)] + [f"v(score{k})" for k in range(8)]
    columns = [t, edge(t, 0.1 * US, True), compete, hot0, hot1] + [np.zeros_like(t)] * 6 + sources
    if supply:
        names.append("i(vdda)")
        columns.append(-np.where(t < 1.6 * US, 40e-6, 60e-6))
    if sample:
        names.append("v(sample)")
        columns.append(sampling(t, 3.5))
    if vcom:
        names.append("v(vcom)")
        columns.append(vcom_wave)
    write(path, names, columns)


# Mean of 40 uA from 0.1 to 1.6 us and 60 uA from 1.6 to 3.2 us, where latch ends. The
# step in the current falls between samples, so the last digit may differ.
CURRENTS = {"i_active_ua": (1.5 * 40 + 1.6 * 60) / 3.1, "i_compete_ua": 60.0}


def split_currents(lines):
    """The two current lines checked against CURRENTS, and the lines after them."""
    for line, (name, value) in zip(lines, CURRENTS.items()):
        printed_name, printed_value = line.split(" = ")
        assert printed_name == name and float(printed_value) == pytest.approx(value, abs=0.005)
    return lines[len(CURRENTS):]


def test_command_prints_decision_and_overshoot(tmp_path, capsys):
    decide_file(tmp_path / "decide.txt")
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 0
    assert split_currents(capsys.readouterr().out.splitlines()) == [
        "correct = 1", "t_decide_us = 0.4000", "t_resolve_us = 0.4000", "vcom_overshoot_pct = 16.30"]


def test_command_prints_a_resolution_after_the_window(tmp_path, capsys):
    decide_file(tmp_path / "decide.txt", runner_up_falls_us=3.2)
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 0
    assert split_currents(capsys.readouterr().out.splitlines())[:2] == ["correct = 0", "t_resolve_us = 1.6000"]


def test_command_prints_no_resolution_before_sampling(tmp_path, capsys):
    decide_file(tmp_path / "decide.txt", runner_up_falls_us=3.47)
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 0
    output = capsys.readouterr().out
    assert output.splitlines()[2] == "correct = 0"
    assert "t_resolve_us" not in output and "t_decide_us" not in output


def test_command_keeps_the_decision_without_a_step(tmp_path, capsys):
    decide_file(tmp_path / "decide.txt", response=lambda elapsed: 0 * elapsed)
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert split_currents(captured.out.splitlines()) == ["correct = 1", "t_decide_us = 0.4000", "t_resolve_us = 0.4000"]
    assert "no vcom_overshoot_pct" in captured.err


def test_command_fails_without_vcom(tmp_path):
    decide_file(tmp_path / "decide.txt", vcom=False)
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 1


def test_command_fails_without_the_sample_control(tmp_path, capsys):
    decide_file(tmp_path / "decide.txt", sample=False)
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_on_a_garbled_decide_file(tmp_path):
    decide_file(tmp_path / "decide.txt")
    lines = (tmp_path / "decide.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 3)
    (tmp_path / "decide.txt").write_text("\n".join(lines) + "\n")
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 1


def test_command_fails_on_a_missing_file(tmp_path):
    assert main(["loop", str(tmp_path / "absent.txt")]) == 1


def test_command_needs_its_settings(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREST", raising=False)
    sweep, out = sweep_case(0.905)
    write(tmp_path / "offset.txt", ["step", "score0", "hot0"], [sweep - 0.9, sweep, out])
    assert main(["offset", str(tmp_path / "offset.txt"), "--vdd", "1.8"]) == 1


def test_command_reads_only_the_currents_of_a_tie(tmp_path, capsys):
    decide_file(tmp_path / "decide.txt", tie=True)
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert split_currents(captured.out.splitlines()) == []
    assert "no winner is judged" in captured.err


def test_command_fails_without_the_supply(tmp_path, capsys):
    decide_file(tmp_path / "decide.txt", supply=False)
    assert main(["decide", str(tmp_path / "decide.txt"), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""
