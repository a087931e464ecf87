import shutil
import subprocess
from pathlib import Path

import pytest

from flow.figures import FigureError, corner_slacks, format_figures, read_figures, route_violations
from flow.run import FLOWS, RUN_TREE, run

CASES = Path(__file__).parent / "cases"
REPORT = CASES / "flow_corner_slack.rpt"


def write_report(path, slacks):
    lines = []
    for corner, kind, values in slacks:
        lines.append(f"corner {corner} {kind}")
        for value in values:
            lines += [f"Path Type: {'max' if kind == 'setup' else 'min'}", f"Corner: {corner}",
                      f"   {value:.4f}   slack ({'MET' if value >= 0 else 'VIOLATED'})", ""]
    path.write_text("\n".join(lines) + "\n")
    return path


def edited_report(tmp_path, old, new, count=1):
    text = REPORT.read_text()
    assert old in text
    path = tmp_path / "edited.rpt"
    path.write_text(text.replace(old, new, count))
    return path


# ROUTING
def test_route_violations_read_the_final_count():
    assert route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 0}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": false}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '[0]'])
def test_route_violations_refuse_a_missing_or_odd_count(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(FigureError):
        route_violations(path)


@pytest.mark.parametrize("name", ["flow_route_garbled.json", "absent.json"])
def test_route_violations_refuse_bad_files(name):
    with pytest.raises(FigureError):
        route_violations(CASES / name)


# SLACK BY CORNER
def test_corner_slacks_take_each_worst_path():
    assert corner_slacks(REPORT) == {("slow", "setup"): 8.7878, ("slow", "hold"): 0.3673,
                                     ("fast", "setup"): -0.125, ("fast", "hold"): 0.0948}


@pytest.mark.parametrize("values", [(1.5, -0.25), (-0.25, 1.5)])
def test_corner_slacks_find_the_worst_in_either_order(tmp_path, values):
    sections = [(corner, kind, values) for corner in ("slow", "fast") for kind in ("setup", "hold")]
    worst = corner_slacks(write_report(tmp_path / "report.rpt", sections))
    assert set(worst.values()) == {-0.25}


@pytest.mark.parametrize("old, new", [
    ("corner fast hold", "corner fast setup"),
    ("corner slow hold", "corner typical hold"),
    ("Corner: fast", "Corner: slow"),
    ("Path Type: min\nCorner: fast", "Path Type: max\nCorner: fast"),
    ("-0.1250   slack (VIOLATED)", "0.1250   slack (VIOLATED)"),
    ("0.3673   slack (MET)", "-0.3673   slack (MET)"),
    ("0.0948   slack (MET)", "n/a   slack (MET)"),
])
def test_corner_slacks_refuse_inconsistent_reports(tmp_path, old, new):
    with pytest.raises(FigureError):
        corner_slacks(edited_report(tmp_path, old, new))


def test_corner_slacks_refuse_a_missing_corner(tmp_path):
    text = REPORT.read_text()
    path = tmp_path / "short.rpt"
    path.write_text(text[:text.index("corner fast hold")])
    with pytest.raises(FigureError, match="no hold slack at corner fast"):
        corner_slacks(path)


def test_corner_slacks_refuse_a_section_without_paths(tmp_path):
    sections = [(corner, kind, [0.5]) for corner in ("slow", "fast") for kind in ("setup", "hold")]
    path = write_report(tmp_path / "report.rpt", sections[:3])
    path.write_text(path.read_text() + "corner fast hold\nNo paths found.\n")
    with pytest.raises(FigureError):
        corner_slacks(path)


@pytest.mark.parametrize("name", ["flow_corner_slack_garbled.rpt", "absent.rpt"])
def test_corner_slacks_refuse_bad_files(name):
    with pytest.raises(FigureError):
        corner_slacks(CASES / name)


# FIGURES
def place_run(work_home):
    (work_home / "reports" / RUN_TREE).mkdir(parents=True)
    (work_home / "logs" / RUN_TREE).mkdir(parents=True)
    shutil.copy(REPORT, work_home / "reports" / RUN_TREE / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route.json", work_home / "logs" / RUN_TREE / "5_2_route.json")


def test_figures_print_in_order(tmp_path):
    place_run(tmp_path)
    figures = read_figures(tmp_path / "reports" / RUN_TREE, tmp_path / "logs" / RUN_TREE)
    assert format_figures(figures).splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = 8.7878",
        "hold_slack_slow_ns = 0.3673",
        "setup_slack_fast_ns = -0.1250",
        "hold_slack_fast_ns = 0.0948",
    ]


# FLOW SCRIPT
@pytest.fixture
def fake_flow(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    def make(recipe):
        (flow_home / "Makefile").write_text("finish:\n" + "".join(f"\t{line}\n" for line in recipe))
    return make


def test_run_prints_the_figures(tmp_path, fake_flow, capsys):
    tree = f"$(WORK_HOME)/%s/{RUN_TREE}"
    fake_flow([f"mkdir -p {tree % 'reports'} {tree % 'logs'}",
               f"cp {REPORT} {tree % 'reports'}/6_corner_slack.rpt",
               f"cp {CASES / 'flow_route.json'} {tree % 'logs'}/5_2_route.json"])
    assert run(tmp_path / "work") == 0
    assert capsys.readouterr().out.splitlines()[0] == "route_violations = 3"


def test_run_fails_with_the_flow(tmp_path, fake_flow, capsys):
    fake_flow(["exit 2"])
    assert run(tmp_path / "work") != 0
    assert capsys.readouterr().out == ""


def test_run_never_reads_an_earlier_report(tmp_path, fake_flow, capsys):
    place_run(tmp_path / "work")
    fake_flow(["true"])
    assert run(tmp_path / "work") != 0
    assert capsys.readouterr().out == ""


def test_run_needs_the_flow(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run(tmp_path / "work") != 0


# SIXTEEN CHANNELS
RUN_TREE_16 = FLOWS[16].run_tree


def test_flows_never_share_a_tree():
    assert FLOWS[8].work_home != FLOWS[16].work_home
    assert FLOWS[8].run_tree != FLOWS[16].run_tree
    assert RUN_TREE_16.parts[1] == "bagwin_seq16"


def test_run16_reads_its_own_tree(tmp_path, fake_flow, capsys):
    tree = f"$(WORK_HOME)/%s/{RUN_TREE_16}"
    fake_flow(["test $(notdir $(DESIGN_CONFIG)) = config16.mk",
               f"mkdir -p {tree % 'reports'} {tree % 'logs'}",
               f"cp {REPORT} {tree % 'reports'}/6_corner_slack.rpt",
               f"cp {CASES / 'flow_route.json'} {tree % 'logs'}/5_2_route.json"])
    assert run(tmp_path / "work16", 16) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3", "setup_slack_slow_ns = 8.7878", "hold_slack_slow_ns = 0.3673",
        "setup_slack_fast_ns = -0.1250", "hold_slack_fast_ns = 0.0948"]


def test_run16_never_reads_the_eight_channel_tree(tmp_path, fake_flow, capsys):
    tree = f"$(WORK_HOME)/%s/{RUN_TREE}"
    fake_flow([f"mkdir -p {tree % 'reports'} {tree % 'logs'}",
               f"cp {REPORT} {tree % 'reports'}/6_corner_slack.rpt",
               f"cp {CASES / 'flow_route.json'} {tree % 'logs'}/5_2_route.json"])
    assert run(tmp_path / "work16", 16) != 0
    assert capsys.readouterr().out == ""


def test_run16_refuses_a_garbled_report(tmp_path, fake_flow, capsys):
    tree = f"$(WORK_HOME)/%s/{RUN_TREE_16}"
    fake_flow([f"mkdir -p {tree % 'reports'} {tree % 'logs'}",
               f"cp {CASES / 'flow_corner_slack_garbled.rpt'} {tree % 'reports'}/6_corner_slack.rpt",
               f"cp {CASES / 'flow_route.json'} {tree % 'logs'}/5_2_route.json"])
    assert run(tmp_path / "work16", 16) != 0
    assert capsys.readouterr().out == ""


def test_config16_sets_the_width_and_nickname(tmp_path):
    probe = tmp_path / "probe.mk"
    probe.write_text("probe:\n\t@echo $(DESIGN_NAME) $(DESIGN_NICKNAME) $(VERILOG_TOP_PARAMS) $(notdir $(SDC_FILE))\n")
    for channels, expected in ((8, "bagwin_seq bagwin_seq constraint.sdc"),
                               (16, "bagwin_seq bagwin_seq16 CHANNELS 16 constraint.sdc")):
        shown = subprocess.run(["make", "-s", "-f", str(FLOWS[channels].config), "-f", str(probe), "probe"],
                               capture_output=True, text=True, check=True).stdout.strip()
        assert shown == expected
