import math
from pathlib import Path

import numpy as np
import pytest

from benches import offset_budget as budget
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "offset_budget_cells.spice").read_text()
GOOD = (CASES / "offset_budget_good.txt").read_text()
TEMPLATE = budget.DECK.read_text()
FOLLOWER_NETS = ["vdda", "0", "vh0", "g0", "vb0", "vcom", "vbn", "pu_b"]
OTA_NETS = ["vdda", "0", "vb0", "vcom", "g0", "vbp", "cmp_b", "cmp", "pu_b"]


def winner(follower="bagwin_follower", ota="bagwin_ota"):
    devices = []
    for instance, leaf, nets in (("xfollower0", follower, FOLLOWER_NETS), ("xota0", ota, OTA_NETS)):
        _, ports, local = budget.instrumented(CELLS, leaf)
        devices += budget.placed(local, instance, ports, nets)
    return devices


def members(groups, group):
    return {name.split(".")[1] for name, found in groups.items() if found == group}


def device(name, model="sky130_fd_pr__nfet_01v8", w=1.0, l=5.0):
    return budget.Device(name, model, w, l, 1.0, "d", "g", "s", "b")


# KIT MISMATCH
def test_sigma_of_known_sizes():
    assert budget.sigma_vt("sky130_fd_pr__nfet_01v8", 1, 5) == pytest.approx(1.843e-3, rel=1e-3)
    assert budget.sigma_vt("sky130_fd_pr__pfet_01v8", 40, 0.5) == pytest.approx(1.309e-3, rel=1e-3)
    assert budget.sigma_vt("sky130_fd_pr__pfet_01v8", 2, 2.5, mult=4) == pytest.approx(5.856e-3 / math.sqrt(20))


def test_nfet_sigma_tells_width_from_length():
    assert budget.sigma_vt("sky130_fd_pr__nfet_01v8", 5, 1) == pytest.approx(1.6235e-3, rel=1e-3)


@pytest.mark.parametrize("model, w, l", [("sky130_fd_pr__pfet_01v8_lvt", 1, 1), ("sky130_fd_pr__nfet_01v8", 0, 1),
                                         ("sky130_fd_pr__nfet_01v8", 1, -1)])
def test_sigma_without_a_formula_fails(model, w, l):
    with pytest.raises(MeasureError):
        budget.sigma_vt(model, w, l)


# STATISTICS
def test_rss():
    assert budget.rss([3e-3, -4e-3]) == pytest.approx(5e-3)
    assert budget.rss([]) == 0


def test_one_other_gives_root_two():
    assert budget.max_of_others_factor(1) == pytest.approx(math.sqrt(2), rel=1e-6)


def test_max_of_seven_against_draws():
    factor = budget.max_of_others_factor(7)
    draws = np.random.default_rng(1).normal(size=(200000, 8))
    assert factor == pytest.approx(1.1798, abs=2e-4)
    assert factor == pytest.approx(np.std(draws[:, 0] - draws[:, 1:].max(axis=1)), rel=5e-3)


def test_no_other_cell_fails():
    with pytest.raises(MeasureError):
        budget.max_of_others_factor(0)


# NETLISTS
def test_copy_has_a_source_at_every_gate():
    copy, ports, devices = budget.instrumented(CELLS, "bagwin_ota")
    assert copy.startswith(".subckt bagwin_ota_budget vdda vssa inp inn out vbp cmp_b cmp pu_b\n")
    assert len(devices) == 18
    for found in devices:
        assert f"\nvgate_{found.name} gate_{found.name} {found.gate} 0\n" in copy
    assert "XMinp dp gate_xminp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=40" in copy
    assert "XRcomp cz out VSSA" in copy
    pair = next(found for found in devices if found.name == "xminp")
    assert (pair.w, pair.l, pair.mult, pair.kind) == (40, 0.5, 1, "pfet")


def test_placed_devices_carry_the_deck_nets():
    found = {item.name: item for item in winner()}
    assert (found["xota0.xminp"].gate, found["xota0.xminp"].source) == ("vb0", "xota0.tail")
    assert found["xfollower0.xmb"].gate == "vh0" and found["xfollower0.xmb"].source == "vb0"
    assert found["xota0.xminn"].gate_source == "v.xota0.vgate_xminn"
    with pytest.raises(MeasureError):
        budget.placed(budget.instrumented(CELLS, "bagwin_ota")[2], "xota0", ["a"], ["b", "c"])


def test_deck_places_both_copies():
    assert budget.winner_instances(TEMPLATE) == [("xfollower0", "bagwin_follower", FOLLOWER_NETS + ["hold"]),
                                                 ("xota0", "bagwin_ota", OTA_NETS + ["enable", "s"])]
    with pytest.raises(MeasureError):
        budget.winner_instances("title\nxota0 a b bagwin_ota\n.end\n")


@pytest.mark.parametrize("name", ["nested_ota", "multiplied_ota", "expression_ota", "bare_ota", "three_node_ota",
                                  "passive_ota", "cut_ota", "absent_ota"])
def test_refused_subcircuits_fail(name):
    with pytest.raises(MeasureError):
        budget.instrumented(CELLS, name)


# GROUPS
def test_groups_of_the_cell():
    groups = budget.grouped(winner())
    assert members(groups, "input pair") == {"xminp", "xminn"}
    assert members(groups, "nfet mirrors") == {"xmdp", "xmdn", "xmmn", "xmon0", "xmon1"}
    assert members(groups, "pfet mirror") == {"xmdpp", "xmop0", "xmop1"}
    assert members(groups, "buffer and sink") == {"xmb", "xmsb0", "xmsb1"}
    assert members(groups, "other") == {"xmtail0", "xmtail1", "xmtail2", "xmf", "xmsc", "xmbd", "xmvbl", "xmvch",
                                        "xmclamp", "xmdph", "xmdnh", "xmpmh", "xmtailh"}


def test_groups_follow_the_nets_not_the_names():
    groups = budget.grouped(winner("follower_renamed", "ota_renamed"))
    assert members(groups, "input pair") == {"xa3", "xa4"}
    assert members(groups, "nfet mirrors") == {"xa6", "xa7", "xa8", "xa9"}
    assert members(groups, "pfet mirror") == {"xa1", "xa2"}
    assert members(groups, "buffer and sink") == {"xd2", "xd3", "xd4"}
    assert members(groups, "other") == {"xd1", "xd5", "xd6", "xd7", "xd8", "xa5", "xa10", "xa11", "xa12", "xa13",
                                        "xa14", "xa15"}


# DECK
def test_probes_print_every_expected_name():
    devices = winner()
    control = budget.probes(devices, devices[0])
    printed = {word for line in control.splitlines() if line.startswith("print ") for word in line.split()[1:]}
    assert printed == set(budget.expected_names(devices, devices[0]))
    assert control.count("destroy all\ntf v(vcom) ") == len(devices) + 1
    assert "tf v(vcom) v.xota0.vgate_xminp\n" in control and "tf v(vcom) vshift\n" in control
    assert "alter vshift dc=0.002\n" in control and "alter vshift dc=-0.002\n" in control


def test_deck_order():
    deck = budget.budget_deck("title\n.include $ROOT/a.spice\n.param vwin=0.9\n.control\nop\n.endc\n.end\n",
                              [Path("h.spice"), Path("n.spice")], {"vwin": 1.4}, "print x\n")
    lines = deck.splitlines()
    assert lines[:3] == ["title", ".include h.spice", ".include n.spice"]
    assert lines.index(".param vwin=1.4") > lines.index(".param vwin=0.9")
    assert lines.index(".param vwin=1.4") < lines.index(".control") < lines.index("op") < lines.index("print x")
    assert lines.index("print x") < lines.index(".endc")
    assert "$ROOT" not in deck
    with pytest.raises(MeasureError):
        budget.budget_deck("title\nop\n.end\n", [], {}, "")


def test_kit_cells_are_copied_by_name():
    library = ".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 Y A 0 0 n\n.ends\n.subckt sky130_fd_sc_hd__buf_2 A X\nX0 X A 0 0 n\n.ends\n"
    assert budget.kit_cells("xpu a b sky130_fd_sc_hd__buf_2", library).startswith(".subckt sky130_fd_sc_hd__buf_2 A X")
    assert "inv_1" not in budget.kit_cells("xpu a b sky130_fd_sc_hd__buf_2", library)
    with pytest.raises(MeasureError):
        budget.kit_cells("xq a b sky130_fd_sc_hd__dfxtp_1", library)


# HEADER
def test_header_vwin_and_mismatch():
    assert budget.header_vwin(".param vdd=1.8\n.param vwin=0.9\n.param vwin=1.4\n") == 1.4
    assert budget.header_vwin(".param vdd=1.8\n") is None
    budget.check_header(".param MC_MM_SWITCH=0\n")
    with pytest.raises(MeasureError):
        budget.check_header(".param MC_MM_SWITCH=1\n")


# RESULTS
def test_budget_of_the_recorded_run():
    devices = winner()
    pair = next(item for item in devices if item.name == "xota0.xminp")
    values = budget.read_values(GOOD, budget.expected_names(devices, pair))
    rows, totals, cell = budget.budget(devices, budget.grouped(devices), values, pair)
    assert totals["input pair"] == pytest.approx(2.255e-3, abs=1e-6)
    assert totals["nfet mirrors"] == pytest.approx(1.806e-3, abs=1e-6)
    assert totals["pfet mirror"] == pytest.approx(1.868e-3, abs=1e-6)
    assert totals["buffer and sink"] == pytest.approx(1.484e-3, abs=1e-6)
    assert cell == pytest.approx(3.747e-3, abs=1e-6)
    row = next(row for row in rows if row["device"].name == "xota0.xminn")
    assert row["coefficient"] == pytest.approx(-1.2177, abs=1e-4) and row["contribution"] > 0
    report = budget.report(rows, totals, cell, budget.max_of_others_factor(), values, 0.9, pair)
    assert "cell_sigma_mv = 3.747\n" in report and "bench_sigma_mv = 4.420\n" in report


def synthetic(gain=0.8, pair=1.0, mirror=-0.4, vcom=0.2435, vb=0.2441):
    devices = [device("xota0.xa", "sky130_fd_pr__pfet_01v8", 40, 0.5), device("xota0.xb")]
    values = {"vcom_v": vcom, "vb_v": vb, "tf_input": gain, "tf_xota0_xa": pair, "tf_xota0_xb": mirror,
              "gm_xota0_xa": 25e-6, "id_xota0_xa": -1.5e-6, "gm_xota0_xb": 10e-6, "id_xota0_xb": 1.5e-6}
    for key, slope in (("input", gain), ("xota0_xa", pair)):
        values[f"vcom_up_{key}"] = vcom + slope * budget.STEP
        values[f"vcom_down_{key}"] = vcom - slope * budget.STEP
    return devices, {"xota0.xa": "input pair", "xota0.xb": "nfet mirrors"}, values


def test_contributions_are_referred_to_the_input():
    devices, groups, values = synthetic()
    rows, totals, cell = budget.budget(devices, groups, values, devices[0])
    assert rows[0]["coefficient"] == pytest.approx(1.25) and rows[1]["coefficient"] == pytest.approx(-0.5)
    assert totals["input pair"] == pytest.approx(1.25 * 5.856e-3 / math.sqrt(20))
    assert totals["nfet mirrors"] == pytest.approx(0.5 * 1.843e-3, rel=1e-3)
    assert cell == pytest.approx(math.hypot(totals["input pair"], totals["nfet mirrors"]))
    assert rows[0]["id"] == pytest.approx(1.5e-6)

    devices, groups, values = synthetic(gain=0.4)
    assert budget.budget(devices, groups, values, devices[0])[1]["input pair"] == pytest.approx(2 * totals["input pair"])


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_finite_difference_disagreement_fails(scale):
    devices, groups, values = synthetic()
    values["tf_input"] *= scale
    with pytest.raises(MeasureError):
        budget.budget(devices, groups, values, devices[0])
    devices, groups, values = synthetic()
    values["tf_xota0_xa"] *= scale
    with pytest.raises(MeasureError):
        budget.budget(devices, groups, values, devices[0])


@pytest.mark.parametrize("vb", [0.2435 + 0.015, 0.2435 - 0.015])
def test_open_loop_fails(vb):
    devices, groups, values = synthetic(vb=vb)
    with pytest.raises(MeasureError):
        budget.budget(devices, groups, values, devices[0])


def recorded_names():
    devices = winner()
    return budget.expected_names(devices, next(item for item in devices if item.name == "xota0.xminp"))


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="gm_xota0_xmdp"):
        budget.read_values((CASES / "offset_budget_garbled.txt").read_text(), recorded_names())


@pytest.mark.parametrize("name", ["vcom_v", "gm_xota0_xmdp", "id_xfollower0_xmb", "tf_input", "tf_xota0_xmmn",
                                  "vcom_down_xota0_xminp"])
def test_missing_or_cut_value_fails(name):
    lines = GOOD.splitlines()
    dropped = "\n".join(line for line in lines if not line.startswith(f"{name} ="))
    cut = "\n".join(f"{name} =" if line.startswith(f"{name} =") else line for line in lines)
    for text in (dropped, cut):
        with pytest.raises(MeasureError, match=name):
            budget.read_values(text, recorded_names())


def test_repeated_value_fails():
    with pytest.raises(MeasureError):
        budget.read_values(GOOD + "\ntf_input = 0.5\n", recorded_names())


@pytest.mark.parametrize("line", ["Error: no such vector transfer_function", "Note: Transient op started",
                                  "Warning: Transient op failed, timestep too small", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted"])
def test_failed_analysis_fails(line):
    budget.check_log(GOOD)
    with pytest.raises(MeasureError):
        budget.check_log(GOOD + "\n" + line + "\n")
