import pytest

from measure.waves import MeasureError
from model import cascade


def test_columns_name_sixteen_hots_and_scores_after_compete():
    names = cascade.columns().split()
    assert names[0] == "v(compete)" and len(names) == 33
    assert names[16] == "v(hot15)" and names[17] == "v(score0)" and names[-1] == "v(score15)"
    assert cascade.columns(2) == "v(compete) v(hot0) v(hot1) v(score0) v(score1)"


def test_model_control_keeps_the_decks_transient():
    control = cascade.model_control(cascade.DECK.read_text())
    lines = control.splitlines()
    assert "tran 2n 4.95u" in lines
    assert f"wrdata {cascade.WAVES} {cascade.columns()}" in lines
    assert "xcore" not in control and "meas" not in control


@pytest.mark.parametrize("template", [
    "title\nr1 a 0 1k\n.end\n",
    "title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n",
    "title\ntran 2n 4u\n.control\nop\n.endc\n.end\n",
])
def test_deck_without_a_transient_in_its_control_block_fails(template):
    with pytest.raises(MeasureError, match="no transient"):
        cascade.model_control(template)


def test_case_is_the_decks_default():
    text = cascade.DECK.read_text()
    assert ".param vwin=1.4 step_mv=30 split=1 winner_b=0" in text
    assert cascade.CASE == {"vwin": 1.4, "split": 1}
