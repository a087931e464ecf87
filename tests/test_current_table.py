import re
from pathlib import Path

import numpy as np
import pytest

from benches import current_table
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
UA = 1e-6
US = 1e-6


# GROUPING OF THE EXTRACTED ARRAY
def split_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XC"}


def test_every_vdda_diffusion_goes_to_its_group():
    text, counts = current_table.split_array((CASES / "current_array.spice").read_text())
    assert counts == {"tails": 2, "pm": 2, "output": 1, "buffer": 1, "vcom": 2, "squarer": 3, "preset": 1}
    lines = split_lines(text)
    assert lines["X0"][1:5] == ["xcell0_xota_tail", "vbp", "supply_tails", "VDDA"]
    assert lines["X1"][1:5] == ["supply_tails", "vbp", "xcell0_xota_tail", "VDDA"]
    assert lines["X3"][3] == "supply_output"
    assert lines["X4"][3] == "supply_buffer"
    assert lines["X5"][1:4] == ["supply_vcom", "xcell0_g", "vcom"]
    assert lines["X6"][1:4] == ["vcom", "xcell0_g", "supply_vcom"]
    assert lines["X6"][-1] == "l=0.5"
    assert [lines[name][3] for name in ("X7", "X8", "X9")] == ["supply_squarer"] * 3
    assert lines["X10"][3] == "supply_preset"
    assert lines["X14"][3] == "supply_pm"


def test_devices_without_a_vdda_channel_stay_on_vdda():
    lines = split_lines(current_table.split_array((CASES / "current_array.spice").read_text())[0])
    assert lines["X11"][1:5] == ["VDDA"] * 4
    assert lines["X12"][1:5] == ["xcell0_vh", "s_b", "vin0", "VDDA"]
    assert lines["X13"][2] == "VDDA"
    assert lines["Cw0"][1] == "VDDA" and lines["Cw1"][1] == "VDDA"


def test_split_array_has_the_group_ports():
    text = current_table.split_array((CASES / "current_array.spice").read_text())[0]
    ports = text.splitlines()[0].split()
    assert ports[1] == "bagwin_array_split"
    assert ports[-7:] == [f"supply_{group}" for group in current_table.ARRAY_GROUPS]
    assert text.rstrip().endswith(".ends bagwin_array_split")


def test_device_that_fits_no_group_fails():
    with pytest.raises(MeasureError, match=r"2 devices .*X14 runs from VDDA to xcell0_xota_dp.*R1"):
        current_table.split_array((CASES / "current_array_stray.spice").read_text())


def test_group_without_a_device_fails():
    text = (CASES / "current_array.spice").read_text().replace("X10 xcell0_xsampler_pre", "X10 xcell0_xsampler_pro")
    with pytest.raises(MeasureError):
        current_table.split_array(text)
    with pytest.raises(MeasureError, match="no device of bagwin_array feeds preset"):
        current_table.split_array("\n".join(line for line in text.splitlines() if not line.startswith("X10")))


def test_schematic_or_missing_array_fails():
    with pytest.raises(MeasureError):
        current_table.split_array(".subckt bagwin_array VDDA VSSA vcom\nxcell0 VDDA VSSA vcom bagwin_cell\n.ends\n")
    with pytest.raises(MeasureError):
        current_table.split_array("")


def test_core_puts_each_block_on_its_own_supply():
    text = current_table.split_core(Path("spice/bagwin_core.spice").read_text(),
                                    (CASES / "current_array.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    assert lines["xbias"][1] == "supply_bias" and lines["xbias"][-1] == "bagwin_bias"
    assert lines["xctrl"][1] == "supply_ctrl"
    assert lines["xarray"][1] == "supply_array" and lines["xarray"][-1] == "bagwin_array_split"
    assert lines["xarray"][-8:-1] == [f"supply_{group}" for group in current_table.ARRAY_GROUPS]
    assert lines[".subckt"][-len(current_table.SUPPLIES):] == [f"supply_{group}" for group in current_table.SUPPLIES]


def test_core_block_that_fits_no_group_fails():
    netlist = (CASES / "current_array.spice").read_text() + (CASES / "current_core_stray.spice").read_text()
    with pytest.raises(MeasureError, match="bagwin_spare"):
        current_table.split_core((CASES / "current_core_stray.spice").read_text(), netlist)


# DECK
def test_deck_moves_the_reference_and_the_core_onto_ammeters():
    deck = current_table.current_deck(current_table.DECK.read_text(), ["header.spice", "cells.spice", "split.spice"],
                                      {"pattern": 1, "vwin": 1.15})
    assert "xreference vdda_bias vref ibias bench_reference" in deck
    assert "bagwin_core.spice" not in deck and "bagwin_array.spice" not in deck
    for group in current_table.SUPPLIES:
        assert f"vgroup_{group} VDDA vdda_{group} 0" in deck
    core = next(line for line in deck.splitlines() if line.startswith("xcore"))
    assert core.split()[-1] == "bagwin_core_split" and len(core.split()) == 2 + 24 + len(current_table.SUPPLIES)
    head, _, control = deck.partition(".control")
    assert ".param pattern=1" in head and ".param vwin=1.15" in head
    assert "tran 2n 3.3e-06" in control and "i(vgroup_array)" in control


def test_deck_without_reference_or_core_fails():
    template = current_table.DECK.read_text()
    with pytest.raises(MeasureError):
        current_table.current_deck(template.replace("xreference VDDA", "xreference vref"), [], {})
    with pytest.raises(MeasureError):
        current_table.current_deck(template.replace("spice/bagwin_core.spice", "spice/other.spice"), [], {})


# PHASE MEANS
# Edges as the sequencer times them, each 1 ns long and centred on its instant. Every
# group steps to its own level in each phase, so a window with a wrong edge reads off.
EDGES = {"pu": [(0.1, 1)], "boost": [(0.1, 1), (0.5, 0)], "sample": [(0.1, 1), (1.5, 0)],
         "compete": [(1.6, 1), (3.25, 0)]}
STARTS = (0.1, 0.5, 1.1, 1.5, 1.6, 3.2)
SPANS = np.diff(STARTS)
REMAINDER = 0.5


def control(t, edges, vdd=1.8):
    times, levels = [0.0], [0.0]
    for instant, level in edges:
        times += [(instant - 0.0005) * US, (instant + 0.0005) * US]
        levels += [levels[-1], level * vdd]
    return np.interp(t, times, levels)


def level(group, phase):
    return 10 * (group + 1) + phase + 1


def waves(shift=0.0):
    """Group currents in uA of level(group, phase), the remainder constant, compete risen shift us late."""
    t = np.linspace(0, 3.3 * US, 33001)
    edges = {**EDGES, "compete": [(1.6 + shift, 1), (3.25 + shift, 0)]}
    data = {"time": t, **{f"v({name})": control(t, edges[name]) for name in EDGES}}
    phase = np.searchsorted(np.array(STARTS[1:-1]) * US + 1e-15, t)
    phase[t > STARTS[-1] * US] = 4
    total = np.full_like(t, REMAINDER * UA)
    for index, group in enumerate(current_table.GROUPS):
        data[f"i(vgroup_{group})"] = level(index, phase) * UA
        total += data[f"i(vgroup_{group})"]
    data["i(vgroup_array)"] = np.full_like(t, REMAINDER * UA)
    data["i(vdda)"] = -total
    return data


def test_phase_windows_follow_both_edges_of_each_phase():
    means, windows = current_table.group_means(waves(), 1.8)
    expected = dict(zip(current_table.PHASES, zip(STARTS[:-1], STARTS[1:])))
    for name, (start, stop) in expected.items():
        assert windows[name] == pytest.approx((start * US, stop * US), abs=1e-12)
    assert windows["powered"] == pytest.approx((0.1 * US, 3.2 * US), abs=1e-12)


def test_compete_ends_a_window_and_latch_after_it_rises():
    _, windows = current_table.group_means(waves(shift=0.05), 1.8)
    assert windows["hold"] == pytest.approx((1.5 * US, 1.65 * US), abs=1e-12)
    assert windows["compete"] == pytest.approx((1.65 * US, 3.25 * US), abs=1e-12)


def test_phase_means_read_each_group_level():
    means, _ = current_table.group_means(waves(), 1.8)
    for index, group in enumerate(current_table.GROUPS):
        for phase, name in enumerate(current_table.PHASES):
            assert means[group][name] == pytest.approx(level(index, phase) * UA, rel=2e-3)
        powered = sum(level(index, phase) * span for phase, span in enumerate(SPANS)) / 3.1
        assert means[group]["powered"] == pytest.approx(powered * UA, rel=2e-3)
    assert means["remainder"]["hold"] == pytest.approx(REMAINDER * UA, rel=1e-6)
    for name in current_table.COLUMNS:
        parts = sum(means[row][name] for row in (*current_table.GROUPS, "remainder"))
        assert means["total"][name] == pytest.approx(parts, rel=1e-9)
        assert means["total"][name] > 0


def test_current_on_vdda_outside_every_ammeter_fails():
    data = waves()
    data["i(vdda)"] = data["i(vdda)"] - 0.1 * UA
    with pytest.raises(MeasureError, match="remainder"):
        current_table.group_means(data, 1.8)


def test_sampling_that_starts_inside_boost_fails():
    data = waves()
    data["v(sample)"] = control(data["time"], [(0.1, 1), (0.8, 0)])
    with pytest.raises(MeasureError, match="before boost ends"):
        current_table.group_means(data, 1.8)


@pytest.mark.parametrize("name", ["i(vgroup_vcom)", "i(vgroup_array)", "i(vdda)", "v(boost)"])
def test_missing_column_fails(name):
    data = waves()
    del data[name]
    with pytest.raises(MeasureError, match=name.replace("(", r"\(").replace(")", r"\)")):
        current_table.group_means(data, 1.8)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        current_table.read_means(CASES / "current_garbled.txt", 1.8)
    with pytest.raises(MeasureError):
        current_table.read_means(tmp_path / "current.txt", 1.8)


def test_table_has_a_row_per_group_and_a_column_per_phase():
    means, windows = current_table.group_means(waves(), 1.8)
    lines = current_table.table_text(means, windows, "title").splitlines()
    assert lines[3].split()[1:] == list(current_table.COLUMNS)
    labels = [re.split(r"\s{2,}", line)[0] for line in lines[4:]]
    assert labels == [current_table.LABELS[row] for row in current_table.ROWS]
    total = lines[-1].split()
    assert float(total[-1]) == pytest.approx(means["total"]["powered"] * 1e6, abs=1e-3)
