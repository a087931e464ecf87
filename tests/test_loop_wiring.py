import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loop_wiring
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def test_spice_numbers():
    assert loop_wiring.spice_number("100f") == pytest.approx(100e-15)
    assert loop_wiring.spice_number("0.05p") == pytest.approx(50e-15)
    assert loop_wiring.spice_number("7fF") == pytest.approx(7e-15)
    assert loop_wiring.spice_number("2e-15") == pytest.approx(2e-15)
    assert loop_wiring.spice_number("1meg") == pytest.approx(1e6)
    assert loop_wiring.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(MeasureError):
        loop_wiring.spice_number("f100")


def test_wiring_sums_each_net_of_the_array_alone():
    caps = loop_wiring.wiring((CASES / "extracted_wiring.spice").read_text())
    assert caps["vcom"] == pytest.approx(152e-15)
    assert caps["xcell0_g"] == pytest.approx(22e-15)
    assert caps["xcell0_vb"] == pytest.approx(7e-15)
    assert caps["vbn"] == pytest.approx(150e-15)
    assert caps["vbp"] == pytest.approx(30e-15)


def test_schematic_array_has_no_wiring():
    text = ".subckt bagwin_array VDDA VSSA vcom\nxcell0 VDDA VSSA vcom bagwin_cell\n.ends\n"
    assert set(loop_wiring.wiring(text).values()) == {0.0}


@pytest.mark.parametrize("text", ["", ".subckt bagwin_array a b\nC1 a b 1f\n", "* no subcircuit\nC1 vcom 0 1f\n"])
def test_missing_or_cut_array_fails(text):
    with pytest.raises(MeasureError):
        loop_wiring.wiring(text)


def test_parameters_go_ahead_of_the_control_block():
    deck = loop_wiring.loop_deck("title\n.include $ROOT/a.spice\nc1 a 0 {wire_g}\n.control\nop\n.endc\n.end\n",
                                 {"wire_g": 22e-15, "vwin": 1.4})
    head, _, tail = deck.partition(".control")
    assert ".param wire_g=2.2e-14" in head and ".param vwin=1.4" in head
    assert "$ROOT" not in deck and "/a.spice" in deck
    with pytest.raises(MeasureError):
        loop_wiring.loop_deck("title\nop\n", {})


# INNER WIRING OF THE WINNER'S OTA
FF = 1e-15


def ota_case(name="loop_ota_wiring.spice"):
    return (CASES / name).read_text()


def test_inner_nets_are_the_ota_nets_that_are_not_ports():
    assert loop_wiring.inner_nets(ota_case()) == ["tail", "dp", "cz"]


@pytest.mark.parametrize("vwin, cell", [(0.9, 0), (1.15, 0), (1.2, 0), (1.4, 3)])
def test_winner_sits_where_the_decide_bench_puts_it(vwin, cell):
    assert loop_wiring.winner_cell(vwin) == cell


def test_deck_default_gives_the_end_cell():
    template = loop_wiring.DECK.read_text()
    assert loop_wiring.deck_default(template, "vwin") == pytest.approx(0.9)
    assert loop_wiring.deck_default(template, "step_mv") == pytest.approx(30)
    assert loop_wiring.uses_wired_ota(template)
    assert not loop_wiring.uses_wired_ota(template.replace("bagwin_ota_wired", "bagwin_ota"))
    with pytest.raises(MeasureError):
        loop_wiring.deck_default("title\n.param step_mv=30\n", "vwin")


@pytest.mark.parametrize("cell, own, inner", [
    (3, {"wire_g": 57, "wire_vb": 31}, {"tail": 89, "dp": 49, "cz": 27}),
    (0, {"wire_g": 5, "wire_vb": 6}, {"tail": 10, "dp": 20, "cz": 30}),
])
def test_wiring_of_the_winners_cell(cell, own, inner):
    parameters, caps = loop_wiring.cell_wiring(ota_case(), cell)
    expected = {"wire_vcom": 200, "wire_vbn": 150, "wire_vbp": 100, **own}
    assert parameters == pytest.approx({name: value * FF for name, value in expected.items()})
    assert list(caps) == list(inner)
    assert caps == pytest.approx({net: value * FF for net, value in inner.items()})


def test_wired_copy_carries_a_grounded_capacitor_on_each_inner_net():
    text = ota_case()
    _, caps = loop_wiring.cell_wiring(text, 3)
    copy = loop_wiring.wired_ota(text, caps)
    assert copy.splitlines()[0].split()[:3] == [".subckt", "bagwin_ota_wired", "VDDA"]
    assert copy.rstrip().endswith(".ends bagwin_ota_wired")
    assert loop_wiring.subckt_ports(copy, "bagwin_ota_wired") == loop_wiring.subckt_ports(text, "bagwin_ota")
    lines = loop_wiring.elements(copy, "bagwin_ota_wired")
    added = [words for words in lines if words[0].startswith("cwire_")]
    assert [(words[1], words[2], loop_wiring.spice_number(words[3])) for words in added] == [
        ("tail", "0", pytest.approx(89 * FF)), ("dp", "0", pytest.approx(49 * FF)), ("cz", "0", pytest.approx(27 * FF))]
    assert len(lines) - len(added) == len(loop_wiring.elements(text, "bagwin_ota"))
    assert "bagwin_ota_wired" not in text and text.count(".subckt bagwin_ota ") == 1


def test_unlabelled_inner_net_fails_in_the_winners_cell_alone():
    text = ota_case("loop_ota_unlabelled.spice")
    assert loop_wiring.cell_wiring(text, 0)[1]["dp"] == pytest.approx(20 * FF)
    with pytest.raises(MeasureError, match="xcell3_xota_dp"):
        loop_wiring.cell_wiring(text, 3)


def test_missing_own_net_fails():
    text = ota_case().replace("xcell3_g", "net_9_9")
    with pytest.raises(MeasureError, match="xcell3_g"):
        loop_wiring.cell_wiring(text, 3)


def test_schematic_array_gives_zero_inner_wiring():
    leaf = ota_case().split(".subckt bagwin_array")[0]
    text = leaf + ".subckt bagwin_array VDDA VSSA vcom\nxcell3 VDDA VSSA vcom bagwin_cell\n.ends\n"
    parameters, caps = loop_wiring.cell_wiring(text, 3)
    assert set(parameters.values()) == {0.0} and list(caps) == ["tail", "dp", "cz"]
    assert set(caps.values()) == {0.0}


@pytest.mark.parametrize("damage, message", [
    ((".subckt bagwin_ota ", ".subckt bagwin_amp "), "subcircuit bagwin_ota"),
    ((".ends\n", ""), "no .ends"),
])
def test_missing_or_cut_leaf_fails(damage, message):
    text = ota_case().replace(*damage, 1)
    with pytest.raises(MeasureError, match=message):
        loop_wiring.cell_wiring(text, 3)
    with pytest.raises(MeasureError, match=message):
        loop_wiring.wired_ota(text, dict.fromkeys(["tail", "dp", "cz"], FF))


def test_unreadable_leaf_element_fails():
    with pytest.raises(MeasureError, match="element QMhold"):
        loop_wiring.cell_wiring(ota_case().replace("XMhold", "QMhold"), 3)


# ARRAY INSIDE THE EXTRACTED CORE
def test_extracted_core_gives_the_arrays_wiring_with_its_prefix_taken_off():
    parameters, caps = loop_wiring.cell_wiring(ota_case("loop_core_wiring.spice"), 3)
    expected = {"wire_vcom": 200, "wire_vbn": 175, "wire_vbp": 120, "wire_g": 57, "wire_vb": 31}
    assert parameters == pytest.approx({name: value * FF for name, value in expected.items()})
    assert caps == pytest.approx({"tail": 89 * FF, "dp": 49 * FF, "cz": 27 * FF})


def test_extracted_core_wins_over_a_schematic_array():
    text = ota_case("loop_core_wiring.spice")
    assert not loop_wiring.is_schematic(text)
    assert loop_wiring.is_schematic(text, "bagwin_array")
    assert loop_wiring.wiring(text)["xbias_xp"] == pytest.approx(60 * FF)


def test_core_net_without_the_prefix_fails():
    text = ota_case("loop_core_wiring.spice").replace("xarray_xcell3_xota_dp", "net_5_5")
    with pytest.raises(MeasureError, match="xcell3_xota_dp"):
        loop_wiring.cell_wiring(text, 3)


def test_schematic_core_leads_to_the_array():
    text = ota_case().replace(".subckt bagwin_array VDDA VSSA vcom vbn vbp cmp_b pu_b",
                              ".subckt bagwin_core VDDA VSSA vcom\n"
                              "xarray VDDA VSSA vcom vbn vbp cmp_b pu_b bagwin_array\n"
                              ".ends bagwin_core\n"
                              ".subckt bagwin_array VDDA VSSA vcom vbn vbp cmp_b pu_b")
    assert loop_wiring.cell_wiring(text, 3) == loop_wiring.cell_wiring(ota_case(), 3)


def test_only_a_flat_core_counts_as_extracted():
    assert loop_wiring.extracted_core(ota_case("loop_core_wiring.spice"))
    assert not loop_wiring.extracted_core(ota_case())


# DECK OPTION AND AT-PARAMETERS
CASCADE = Path("benches/cascade_loop.sp")


def test_deck_option_defaults_to_the_single_loop_bench():
    assert loop_wiring.arguments([]).deck == loop_wiring.DECK
    assert loop_wiring.arguments(["--deck", str(CASCADE)]).deck == CASCADE


@pytest.mark.parametrize("argv", [["--deck"], ["--netlist", "a.spice"]])
def test_deck_option_without_a_deck_or_with_an_unknown_option_fails(argv):
    with pytest.raises(SystemExit):
        loop_wiring.arguments(argv)


def test_at_parameters_are_read_from_the_environment():
    environment = {"SIGNOFF_VWIN": "1.4", "SIGNOFF_SPLIT": "-1", "SIGNOFF_VDD": "1.8", "SIGNOFF_PATTERN": "2"}
    assert loop_wiring.at_parameters(environment) == {"vwin": 1.4, "split": -1.0}
    assert loop_wiring.at_parameters({}) == {}


def test_garbled_at_parameter_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_STEP_MV"):
        loop_wiring.at_parameters({"SIGNOFF_STEP_MV": "30mV"})


# CASCADE LOOP DECK
def test_cascade_deck_has_the_wired_winner_and_its_defaults():
    template = CASCADE.read_text()
    assert loop_wiring.uses_wired_ota(template)
    assert loop_wiring.deck_default(template, "vwin") == pytest.approx(0.9)
    assert loop_wiring.deck_default(template, "split") == pytest.approx(1)


def test_cascade_deck_gives_the_other_core_every_port():
    text = re.sub(r"\n\+", " ", CASCADE.read_text())
    line = next(line.split() for line in text.splitlines() if line.startswith("xcore_b "))
    ports = loop_wiring.subckt_ports(Path("spice/bagwin_core.spice").read_text(), "bagwin_core")
    assert loop_wiring.instance_of(line) == "bagwin_core"
    assert len(loop_wiring.positional(line)) - 1 == len(ports)
    assert line[-2] == "vcom_b" and "xwire vcom vcom_b bench_vcom_wire" in text


# LOOP BENCH WITH A STAND-IN FOR NGSPICE
def two_pole_gain(folder):
    """A gain of 1000 with poles at 1 kHz and 1 MHz, whose margin is 51.90 deg at 0.786 MHz."""
    frequency = np.logspace(3, 9, 301)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    lines = [" frequency real(tloop) imag(tloop)"]
    lines += [f" {f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(frequency, gain)]
    (folder / "loop_gain.txt").write_text("\n".join(lines) + "\n")


def stand_in(folder, calls, log=""):
    def run(command, cwd, capture_output, text):
        calls.append(command)
        two_pole_gain(folder)
        return subprocess.CompletedProcess(command, 0, log, "")
    return run


def bench_environment(monkeypatch, folder, **values):
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "loop_core_wiring.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name in loop_wiring.AT_PARAMETERS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


def test_cascade_loop_bench_writes_its_deck_and_prints_the_margin(tmp_path, monkeypatch, capsys):
    calls = []
    bench_environment(monkeypatch, tmp_path, vwin="1.4", split="-1")
    monkeypatch.setattr(loop_wiring.subprocess, "run", stand_in(tmp_path, calls))
    assert loop_wiring.main(["--deck", str(CASCADE)]) == 0
    assert calls == [["ngspice", "-b", "cascade_loop.sp"]]
    deck = (tmp_path / "cascade_loop.sp").read_text()
    head = deck.partition("\n.control")[0]
    assert ".param vwin=1.4\n.param split=-1\n" in head and ".param wire_vcom=2e-13\n" in head
    assert f".include {tmp_path / loop_wiring.WIRED_OTA_FILE}\n" in deck and "$ROOT" not in deck
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["phase_margin_deg"]) == pytest.approx(51.90, abs=0.05)
    assert float(figures["f_unity_mhz"]) == pytest.approx(0.786, abs=0.002)
    assert figures["wiring_cell"] == "3" and float(figures["wire_ota_dp_ff"]) == pytest.approx(49)


def test_loop_bench_takes_the_end_cell_from_the_decks_default(tmp_path, monkeypatch, capsys):
    calls = []
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(loop_wiring.subprocess, "run", stand_in(tmp_path, calls))
    assert loop_wiring.main([]) == 0
    assert calls == [["ngspice", "-b", "loop.sp"]] and (tmp_path / "loop.sp").is_file()
    assert "wiring_cell = 0" in capsys.readouterr().out


def test_loop_bench_with_an_ngspice_error_fails(tmp_path, monkeypatch):
    bench_environment(monkeypatch, tmp_path, vwin="0.9")
    monkeypatch.setattr(loop_wiring.subprocess, "run", stand_in(tmp_path, [], "Error: unknown subckt: bagwin_core\n"))
    with pytest.raises(MeasureError, match="ngspice failed"):
        loop_wiring.main(["--deck", str(CASCADE)])
    assert "unknown subckt" in (tmp_path / "cascade_loop.log").read_text()


def test_deck_without_the_wired_winner_fails(tmp_path, monkeypatch):
    bench_environment(monkeypatch, tmp_path, vwin="1.4")
    deck = tmp_path / "plain.sp"
    deck.write_text(CASCADE.read_text().replace("bagwin_ota_wired", "bagwin_ota"))
    with pytest.raises(MeasureError, match="no instance of bagwin_ota_wired"):
        loop_wiring.main(["--deck", str(deck)])
