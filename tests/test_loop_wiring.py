from pathlib import Path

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
