import re
from pathlib import Path

import numpy as np
import pytest

from benches import loop_wiring
from measure.waves import MeasureError, read_wrdata
from model import bench, fit, netlist

CASES = Path(__file__).parent / "cases"
LEAF_NETLISTS = Path("build/xschem")
NS = 1e-9


# BUFFER
@pytest.mark.parametrize("gain", [0.83, -0.83])
def test_line_keeps_gain_and_its_sign(gain):
    x = np.linspace(0.9, 1.4, 51)
    assert fit.fit_line(x, gain * x - 0.5) == pytest.approx((gain, -0.5))


def test_bent_line_fails():
    x = np.linspace(0.9, 1.4, 51)
    with pytest.raises(MeasureError):
        fit.fit_line(x, (x - 0.9) ** 4)


# OTA
def test_tanh_from_a_sweep_file():
    waves = read_wrdata(CASES / "model_ota.txt")
    full, slope, centre = fit.fit_tanh(waves["v(inp)"] - waves["v-sweep"], waves["i(vg)"])
    assert full == pytest.approx(5e-6, rel=1e-3)
    assert slope == pytest.approx(0.1, rel=1e-3)
    assert centre == pytest.approx(5e-3, abs=1e-5)


def test_tanh_with_the_output_reversed_fails():
    waves = read_wrdata(CASES / "model_ota.txt")
    with pytest.raises(MeasureError):
        fit.fit_tanh(waves["v(inp)"] - waves["v-sweep"], -waves["i(vg)"])


def test_garbled_sweep_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "model_ota_garbled.txt")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_tanh_with_a_value_missing_fails(bad):
    x = np.linspace(-0.3, 0.3, 61)
    y = 5e-6 * np.tanh(x / 0.1)
    y[30] = bad
    with pytest.raises(MeasureError):
        fit.fit_tanh(x, y)


def test_tanh_that_is_a_step_fails_its_tolerance():
    x = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasureError):
        fit.fit_tanh(x, 5e-6 * np.sign(x - 0.001) * (1 - 0.5 * np.abs(x)))


@pytest.mark.parametrize("full", [5e-6, -5e-6])
def test_rail_width_towards_either_rail(full):
    v = np.linspace(0, 1.8, 37)
    headroom = 1.8 - v if full > 0 else v
    i = full * (1 - np.exp(-headroom / 0.12))
    assert fit.fit_rail(v, i, full, 1.8) == pytest.approx(0.12, rel=1e-3)


def test_rail_towards_the_wrong_rail_fails():
    v = np.linspace(0, 1.8, 37)
    with pytest.raises(MeasureError):
        fit.fit_rail(v, 5e-6 * (1 - np.exp(-v / 0.12)), 5e-6, 1.8)


def test_start_delay_and_rise():
    t = np.arange(0, 400e-9, 0.5e-9)
    edge = 50e-9
    current = 6e-6 / (1 + np.exp(-(t - edge - 100e-9) / (20e-9 / (2 * np.log(9)))))
    current[t < edge] = 0
    delay, rise = fit.start_delay(t, current, edge)
    assert delay == pytest.approx(100e-9, abs=0.5e-9)
    assert rise == pytest.approx(20e-9, abs=0.5e-9)


def test_start_of_a_sink_current():
    t = np.arange(0, 100e-9, 0.5e-9)
    edge = 20e-9
    current = np.where(t < edge, 0.0, -6e-6 * (1 - np.exp(-(t - edge) / 4e-9)))
    delay, rise = fit.start_delay(t, current, edge)
    assert delay == pytest.approx(4e-9 * np.log(2), abs=0.3e-9)
    assert rise == pytest.approx(4e-9 * np.log(9), abs=0.3e-9)


def test_current_that_never_starts_fails():
    t = np.arange(0, 400e-9, 1e-9)
    with pytest.raises(MeasureError):
        fit.start_delay(t, np.full_like(t, 1e-9), 50e-9)


# FOLLOWER DEVICE
def ekv_sweeps(sources):
    gates = np.tile(np.arange(0, 1.81, 0.05), len(sources))
    levels = np.repeat(sources, len(gates) // len(sources))
    return gates, levels, fit.ekv_current(gates, levels, 30e-6, 0.62, 1.37, 1.19)


def test_ekv_recovers_its_four_parameters():
    gates, levels, currents = ekv_sweeps([0.36, 0.66, 0.96])
    specific, threshold, slope, body = fit.fit_ekv(gates, levels, currents)
    assert specific == pytest.approx(30e-6, rel=0.01)
    assert threshold == pytest.approx(0.62, abs=2e-3)
    assert slope == pytest.approx(1.37, rel=0.01)
    assert body == pytest.approx(1.19, rel=0.01)


def test_ekv_at_one_source_level_fails():
    with pytest.raises(MeasureError):
        fit.fit_ekv(*ekv_sweeps([0.66]))


def test_ekv_thermal_voltage_follows_temperature():
    assert fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert fit.thermal_voltage(70) / fit.thermal_voltage(0) == pytest.approx(343.15 / 273.15)


# SHARED NODE
def test_sink_current_and_width():
    v = np.linspace(0, 1.2, 61)
    assert fit.fit_sink(v, 1.0e-6 * np.tanh(v / 0.08)) == pytest.approx((1.0e-6, 0.08), rel=1e-3)


def test_sink_that_never_saturates_fails():
    v = np.linspace(0, 1.2, 61)
    with pytest.raises(MeasureError):
        fit.fit_sink(v, 1e-6 * v)


# CAPACITANCE AND ADMITTANCE
def test_capacitance_of_a_node():
    frequency = np.geomspace(1e5, 1e9, 41)
    imag = 2 * np.pi * frequency * 60e-15
    assert fit.capacitance(frequency, np.full_like(frequency, 1e-8), imag) == pytest.approx(60e-15)


def test_capacitance_that_moves_with_frequency_fails():
    frequency = np.geomspace(1e5, 1e9, 41)
    imag = 2 * np.pi * frequency * 60e-15 * (1 + frequency / 1e5)
    with pytest.raises(MeasureError):
        fit.capacitance(frequency, np.zeros_like(frequency), imag)


def test_series_rc_at_g():
    frequency = np.geomspace(1e5, 1e9, 41)
    admittance = fit.series_rc_admittance(frequency, 1e-7, 150e-15, 40e3, 500e-15)
    shunt, resistance, series = fit.fit_series_rc(frequency, admittance.real, admittance.imag)
    assert shunt == pytest.approx(150e-15, rel=0.01)
    assert resistance == pytest.approx(40e3, rel=0.01)
    assert series == pytest.approx(500e-15, rel=0.01)


def test_plain_capacitor_has_no_series_rc():
    frequency = np.geomspace(1e5, 1e9, 41)
    with pytest.raises(MeasureError):
        fit.fit_series_rc(frequency, np.zeros_like(frequency), 2 * np.pi * frequency * 150e-15)


# TIME RESPONSE
def test_rise_time_of_an_exponential():
    t = np.arange(0, 2e-6, 1e-9)
    y = np.where(t < 0.1e-6, 0.0, 3e-6 * (1 - np.exp(-(t - 0.1e-6) / 200e-9)))
    assert fit.rise_time(t, y, 0.1e-6) == pytest.approx(200e-9, abs=1e-9)


def test_rise_time_of_a_flat_line_fails():
    t = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        fit.rise_time(t, np.ones_like(t), 0.1e-6)


# SQUARER
SQUARER = (0.4775, 140e-9, 160e-9, 0.039, 0.18)
HIGH = 1.8


def squarer_sweep(squarer=SQUARER):
    g = np.arange(0.2, 0.8, 0.005)
    down, up = fit.squarer_currents(g, squarer)
    hot = np.where(g > squarer[0], HIGH, 0.0)
    return g, hot, np.minimum(down, up)


def test_squarer_from_its_supply_current():
    threshold, load, weak, trip, pull = fit.fit_squarer(*squarer_sweep(), HIGH, 140e-9)
    assert threshold == pytest.approx(0.4775, abs=5e-3)
    assert load == 140e-9
    assert weak == pytest.approx(160e-9, rel=0.05)
    assert trip == pytest.approx(0.039, rel=0.01)
    assert pull == pytest.approx(0.18, rel=0.01)


def test_squarer_with_the_load_doubled_misses_the_weak_pair():
    sweep = squarer_sweep((0.4775, 70e-9, 230e-9, 0.039, 0.18))
    _, _, weak, _, pull = fit.fit_squarer(*sweep, HIGH, 70e-9)
    assert weak == pytest.approx(230e-9, rel=0.01) and pull == pytest.approx(0.18, rel=0.01)
    _, _, weak, _, pull = fit.fit_squarer(*sweep, HIGH, 140e-9)
    assert weak < 0.9 * 230e-9 and pull < 0.7 * 0.18


def test_squarer_with_a_load_above_its_pull_up_fails():
    with pytest.raises(MeasureError):
        fit.fit_squarer(*squarer_sweep(), HIGH, 600e-9)


def test_squarer_with_hot_inverted_fails():
    g, hot, supply = squarer_sweep()
    with pytest.raises(MeasureError):
        fit.fit_squarer(g, HIGH - hot, supply, HIGH, 140e-9)


@pytest.mark.parametrize("load", [0.0, -140e-9, np.nan])
def test_squarer_without_a_load_current_fails(load):
    with pytest.raises(MeasureError):
        fit.fit_squarer(*squarer_sweep(), HIGH, load)


def test_squarer_currents_meet_at_the_threshold_and_keep_the_load_above_it():
    down, up = fit.squarer_currents(np.array([0.4775, 1.8]), SQUARER)
    assert down[0] == pytest.approx(300e-9, rel=0.02) and up[0] == pytest.approx(300e-9)
    assert up[1] == pytest.approx(140e-9, rel=0.01)


def inverter(g_b, level):
    return HIGH / (1 + np.exp((g_b - level) / 0.02))


@pytest.mark.parametrize("level", [0.5, 0.68])
def test_output_threshold_of_the_second_inverter(level):
    g_b = np.linspace(HIGH, 0, 201)
    assert fit.output_threshold(g_b, inverter(g_b, level), HIGH) == pytest.approx(level, abs=1e-3)


def test_output_that_rises_with_g_b_fails():
    g_b = np.linspace(0, HIGH, 201)
    with pytest.raises(MeasureError):
        fit.output_threshold(g_b, HIGH - inverter(g_b, 0.68), HIGH)


def test_output_with_a_value_missing_fails():
    g_b = np.linspace(HIGH, 0, 201)
    hot = inverter(g_b, 0.68)
    hot[100] = np.nan
    with pytest.raises(MeasureError):
        fit.output_threshold(g_b, hot, HIGH)
    with pytest.raises(MeasureError):
        fit.output_threshold(g_b[:150], inverter(g_b, 0.68), HIGH)


def test_output_that_never_switches_fails():
    g_b = np.linspace(0, 0.4, 41)
    with pytest.raises(MeasureError):
        fit.output_threshold(g_b, inverter(g_b, 0.68), HIGH)


def falling_ramp(capacitance, level=0.68):
    t = np.arange(0, 700e-9, 0.5e-9)
    g = np.interp(t, [0, 200e-9, 700e-9], [1.0, 1.0, 0.0])
    trip = fit.squarer_trip(t, g, HIGH, level, SQUARER, [capacitance])[0]
    return t, g, np.where(t < trip, HIGH, 0.0)


@pytest.mark.parametrize("capacitance", [20e-15, 40e-15])
def test_squarer_capacitance_from_the_fall_of_hot(capacitance):
    t, g, hot = falling_ramp(capacitance)
    assert fit.fit_squarer_capacitance(t, g, hot, HIGH, 0.68, SQUARER) == pytest.approx(capacitance, rel=0.05)


def test_larger_capacitance_and_higher_level_trip_later():
    def fall(capacitance, level):
        return np.argmax(falling_ramp(capacitance, level)[2] == 0)
    assert fall(40e-15, 0.68) > fall(20e-15, 0.68)
    assert fall(40e-15, 0.9) > fall(40e-15, 0.5)


def test_squarer_capacitance_read_at_the_wrong_level_is_off():
    t, g, hot = falling_ramp(40e-15, 0.68)
    assert fit.fit_squarer_capacitance(t, g, hot, HIGH, 0.9, SQUARER) < 0.9 * 40e-15


@pytest.mark.parametrize("level", [0.0, HIGH])
def test_squarer_capacitance_with_a_level_outside_the_supply_fails(level):
    t, g, hot = falling_ramp(40e-15)
    with pytest.raises(MeasureError):
        fit.fit_squarer_capacitance(t, g, hot, HIGH, level, SQUARER)


def test_hot_that_never_falls_fails():
    t, g, hot = falling_ramp(40e-15)
    with pytest.raises(MeasureError):
        fit.fit_squarer_capacitance(t, g, np.full_like(hot, HIGH), HIGH, 0.68, SQUARER)


def test_resistance_and_its_sign():
    v = np.array([0.0, 0.05])
    assert fit.resistance(v, v / 5e3) == pytest.approx(5e3)
    with pytest.raises(MeasureError):
        fit.resistance(v, -v / 5e3)


# WIRING
def test_wiring_goes_to_the_leaf_that_reaches_both_ends():
    wiring = netlist.split((CASES / "model_wiring.spice").read_text())
    assert wiring.leaves["xota"][("pm", "vbp")] == pytest.approx(2e-15)
    assert wiring.leaves["xota"][("inp", "out")] == pytest.approx(1e-15)
    assert wiring.leaves["xota"][("dp", "VSSA")] == pytest.approx(0.5e-15)
    assert wiring.leaves["xfollower"][("g", "mbd")] == pytest.approx(0.8e-15)
    assert wiring.leaves["xsampler"][("vh", "vin")] == pytest.approx(1.5e-15)
    assert wiring.leaves["xsquarer"][("g_b", "VSSA")] == pytest.approx(3e-15)
    assert wiring.leaves["xsampler"][("g", "vin")] == pytest.approx(0.6e-15)
    assert wiring.leaves["xsampler"][("pre", "pre_b")] == pytest.approx(0.4e-15)
    assert wiring.leaves["xfollower"][("hold", "vb")] == pytest.approx(0.3e-15)
    assert wiring.leaves["xsquarer"][("g_b", "vbp")] == pytest.approx(0.2e-15)
    assert wiring.leaves["xota"][("enable", "pout")] == pytest.approx(0.1e-15)


def test_wiring_of_the_cell_and_shared_lines():
    wiring = netlist.split((CASES / "model_wiring.spice").read_text())
    assert wiring.cell["g"] == pytest.approx(10.5e-15)
    assert wiring.cell["vh"] == pytest.approx(4e-15)
    assert wiring.shared[("cmp", "vbp")] == pytest.approx(30e-15)
    assert wiring.shared[("vbn", "VSSA")] == pytest.approx(50.5e-15)
    assert wiring.shared[("pre_b", "VSSA")] == pytest.approx(12e-15)
    assert wiring.shared[("enable", "hold")] == pytest.approx(5e-15)
    assert wiring.com() == pytest.approx(109e-15)


def test_wired_leaves_carry_their_capacitors():
    text = (CASES / "model_wiring.spice").read_text()
    wired = netlist.wired_leaves(text, netlist.split(text))
    ota = wired[wired.index(".subckt bagwin_ota"):wired.index(".ends bagwin_ota")]
    assert re.search(r"^cwire\d+ pm vbp 2e-15$", ota, re.MULTILINE)
    shared = wired[wired.index(".subckt bagwin_wiring"):]
    assert shared.startswith(".subckt bagwin_wiring VSSA vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold\n")
    assert "cmp vbp 3e-14" in shared and "enable hold 5e-15" in shared and "vcom" not in shared


def test_array_with_a_cell_missing_fails():
    text = "\n".join(line for line in (CASES / "model_wiring.spice").read_text().splitlines()
                     if "xcell5_" not in line)
    with pytest.raises(MeasureError):
        netlist.split(text)


def test_leaf_without_the_drawn_net_fails():
    text = (CASES / "model_wiring.spice").read_text()
    wiring = netlist.split(text)
    with pytest.raises(MeasureError):
        netlist.wired_leaves(text.replace("XMdpp pm pm", "XMdpp pz pz"), wiring)


# DECKS
def test_model_deck_takes_the_place_of_the_core():
    template = Path("benches/decide.sp").read_text()
    deck = bench.model_deck(template, ["header.spice"], {"vwin": 1.4}, {"ota_slope": 0.12})
    card = next(line for line in deck.splitlines() if line.startswith("ncore"))
    assert len(card.split()) == 26 and card.split()[-1] == "wta"
    assert ".model wta bagwin_wta ota_slope=0.12" in deck
    assert "bagwin_core" not in deck and "xcore" not in deck.lower().replace("ncore", "")
    assert ".param vwin=1.4" in deck and "wrdata decide.txt" in deck


def test_transistor_deck_takes_every_block_from_the_netlist():
    template = Path("benches/decide.sp").read_text()
    deck = bench.transistor_deck(template, ["header.spice", "cells.spice"], {"vwin": 1.4})
    assert "bagwin_core.spice" not in deck and "xschem" not in deck and "bagwin_array.spice" not in deck
    assert bench.INSTANCE.search(deck)
    assert "v(xcore.xarray.xcell3_g)" in deck
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]


def test_transistor_deck_on_the_extracted_core_names_its_probes_flat():
    template = Path("benches/decide.sp").read_text()
    deck = bench.transistor_deck(template, ["cells.spice"], {"vwin": 1.4}, flat=True)
    assert "v(xcore.xarray_xcell3_xota_tail)" in deck and "xcore.xarray." not in deck


def test_deck_without_the_core_fails():
    with pytest.raises(MeasureError):
        bench.model_deck("title\nr1 a 0 1k\n.control\n.endc\n.end\n", [], {}, {})


@pytest.mark.parametrize("deck", ["cell.spice", "cell_dc.sp", "cell_ac.sp", "cell_tran.sp"])
def test_block_decks_give_each_block_its_ports(deck):
    text = re.sub(r"\n\+", " ", (bench.BLOCKS / deck).read_text())
    for line in text.splitlines():
        words = line.split()
        block = loop_wiring.instance_of(words) if words else None
        if not block or not block.startswith("bagwin_") or block == "bagwin_wiring":
            continue
        path = LEAF_NETLISTS / f"{block}.spice"
        assert path.is_file(), f"no {path}: run make netlists"
        ports = loop_wiring.subckt_ports(path.read_text(), block)
        assert len(loop_wiring.positional(words)) - 1 == len(ports), line


def core_of(text):
    """The array case as an extracted core names it: inner nets under xarray_, bias nets beside them."""
    text = re.sub(r"\bxcell(\d)", r"xarray_xcell\1", text).replace("bagwin_array", "bagwin_core")
    return text.replace(".ends bagwin_core", "C90 vbp xbias_xp 7f\nC91 xbias_xp VSSA 9f\n.ends bagwin_core")


def test_core_wiring_matches_the_arrays_with_bias_coupling_to_ground():
    text = (CASES / "model_wiring.spice").read_text()
    array, core = netlist.split(text), netlist.split(core_of(text))
    for instance, table in array.leaves.items():
        assert core.leaves[instance] == pytest.approx(table)
    assert core.cell == pytest.approx(array.cell)
    shared = dict(array.shared)
    shared[("vbp", "VSSA")] = shared.get(("vbp", "VSSA"), 0.0) + 7e-15
    assert core.shared == pytest.approx(shared)


def test_core_with_an_unlabelled_cell_fails():
    text = core_of((CASES / "model_wiring.spice").read_text()).replace("xarray_xcell6_", "net_6_")
    with pytest.raises(MeasureError, match="wiring found in 7 cells"):
        netlist.split(text)


# CASCADE DECKS
CASCADE = Path("benches/cascade_decide.sp")


def test_model_deck_takes_the_place_of_both_cores_of_a_cascade():
    deck = bench.model_deck(CASCADE.read_text(), ["header.spice"], {"vwin": 1.4, "split": 1}, {"ota_slope": 0.12})
    cards = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("ncore")}
    assert sorted(cards) == ["ncore_a", "ncore_b"]
    assert all(len(card) == 26 and card[-1] == "wta" for card in cards.values())
    assert cards["ncore_a"][11] == "ibias_a" and cards["ncore_b"][-2] == "vcom_b"
    assert deck.count(".model wta bagwin_wta ota_slope=0.12") == 1
    assert "bagwin_core" not in deck and "xcore" not in deck.lower()
    assert "xwire vcom vcom_b bench_vcom_wire" in deck and ".param split=1" in deck


def test_cascade_core_with_a_port_missing_fails():
    template = CASCADE.read_text().replace("hot15 vcom_b bagwin_core", "hot15 bagwin_core")
    with pytest.raises(MeasureError, match="xcore_b has 23 ports"):
        bench.model_deck(template, [], {}, {})


def test_transistor_deck_of_a_cascade_names_both_cores_flat():
    deck = bench.transistor_deck(CASCADE.read_text(), ["cells.spice"], {"vwin": 1.4}, flat=True)
    assert "v(xcore_a.xarray_xcell3_xota_tail)" in deck and "v(xcore_b.xarray_xcell0_vb)" in deck
    assert ".xarray." not in deck and "bagwin_core.spice" not in deck


def test_control_block_runs_the_analysis_and_writes_the_columns():
    control = bench.control_block("v(a) v(b)", "tran 1n 2u", "waves.txt")
    assert control.startswith("\n.control\nset num_threads=1\n")
    assert control.splitlines()[-5:] == ["save v(a) v(b)", "tran 1n 2u", "wrdata waves.txt v(a) v(b)", ".endc", ".end"]
    assert bench.MODEL_CONTROL == bench.control_block(bench.COLUMNS, "tran 2n 3.95u", "decide.txt")


# DECISION OF SIXTEEN CHANNELS
def test_decision_time_of_sixteen_channels():
    assert bench.decision_time(CASES / "cascade_model_good.txt", 1.8, 16) == pytest.approx(0.700e-6, abs=1e-12)


def test_decision_read_on_one_core_misses_the_winner():
    with pytest.raises(MeasureError, match="wrong winner"):
        bench.decision_time(CASES / "cascade_model_good.txt", 1.8)


@pytest.mark.parametrize("name, message", [("cascade_model_hot15_missing.txt", r"no vector v\(hot15\)"),
                                           ("cascade_model_garbled.txt", "not a number"),
                                           ("cascade_absent.txt", "no such file")])
def test_decision_of_a_missing_or_garbled_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        bench.decision_time(CASES / name, 1.8, 16)


# FIT AT THE CORNER
def test_fit_corner_runs_the_block_benches_at_the_buffer_level(tmp_path, monkeypatch):
    decks = {}

    def run(folder, name, text):
        decks[name] = text
        if name == "dc":
            (folder / "buffer.txt").write_text(" v-sweep v(vb)\n 0.9 0.27\n 1.4 0.69\n 1.8 1.02\n")

    def fit_blocks(folder, vdd, com_wiring):
        decks["com_wiring"] = com_wiring
        return {"ota_slope": 0.1}

    monkeypatch.setattr(bench, "run_ngspice", run)
    monkeypatch.setattr(bench, "fit_blocks", fit_blocks)
    monkeypatch.setattr(bench, "ota_start", lambda folder, vdd: (3e-9, 5e-9))
    values, start = bench.fit_corner(tmp_path, Path("header.spice"), CASES / "model_wiring.spice", 1.8)
    assert values == {"ota_slope": 0.1} and start == (3e-9, 5e-9)
    assert decks["com_wiring"] == pytest.approx(109e-15)
    assert ".subckt bagwin_wiring VSSA" in (tmp_path / "leaves.spice").read_text()
    assert ".param inp_level=0.69\n.param vcom_level=0.715\n" in decks["ac"]
    assert ".param inp_level=0.69\n" in decks["tran"] and ".param wire_g=1.05e-14\n" in decks["dc"]
    assert all(f".include {tmp_path / 'leaves.spice'}\n" in decks[name] for name in ("dc", "ac", "tran"))


def test_fit_corner_on_a_cut_array_fails_before_any_run(tmp_path, monkeypatch):
    text = "\n".join(line for line in (CASES / "model_wiring.spice").read_text().splitlines() if "xcell5_" not in line)
    (tmp_path / "cut.spice").write_text(text)
    monkeypatch.setattr(bench, "run_ngspice", lambda *arguments: pytest.fail("ngspice run on a cut array"))
    with pytest.raises(MeasureError, match="7 cells"):
        bench.fit_corner(tmp_path, Path("header.spice"), tmp_path / "cut.spice", 1.8)


def test_agreement_is_the_error_against_the_transistors(capsys):
    bench.print_agreement(0.55e-6, 0.50e-6)
    bench.print_agreement(0.45e-6, 0.50e-6)
    assert capsys.readouterr().out.splitlines() == [
        "t_decide_error_pct = 10.00", "t_model_us = 0.5500", "t_transistor_us = 0.5000",
        "t_decide_error_pct = 10.00", "t_model_us = 0.4500", "t_transistor_us = 0.5000"]
