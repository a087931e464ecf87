import sys

import numpy as np
import pytest

from measure.waves import MeasureError
from model import resolution

US = 1e-6


def test_draws_are_seeded_and_of_the_sigma_asked():
    first = resolution.draws(100, 5.36)
    assert first.shape == (100, 8)
    assert np.array_equal(first, resolution.draws(100, 5.36))
    assert np.std(first) == pytest.approx(5.36e-3, rel=0.1)
    assert not np.any(resolution.draws(3, 0.0))


@pytest.mark.parametrize("count, sigma", [(0, 5.36), (10, -1.0), (10, float("nan"))])
def test_draws_without_a_count_or_sigma_fail(count, sigma):
    with pytest.raises(MeasureError):
        resolution.draws(count, sigma)


def test_control_runs_each_draw_with_its_offsets_in_volts():
    offsets = np.zeros((2, 8))
    offsets[1, 3] = 1e-3
    text = resolution.control(offsets)
    cards = [line for line in text.splitlines() if line.startswith("altermod wta ")]
    assert len(cards) == 2 and text.count("tran 10n 3.05u") == 2
    assert "offset3=0.000000e+00" in cards[0] and "offset3=1.000000e-03" in cards[1]
    assert "wrdata draw1.txt" in text and "set num_threads=1" in text and text.rstrip().endswith(".end")


def write_draw(path, winner_left):
    """One decision file: channel 0 has the highest score, and winner_left stays hot."""
    t = np.linspace(0, 3.05 * US, 611)
    names = ["time", "v(compete)"] + [f"v(hot{k})" for k in range(8)] + [f"v(score{k})" for k in range(8)]
    columns = [t, np.where(t > 1.6 * US, 1.8, 0.0)]
    columns += [np.where((t > 1.7 * US) & ((k == winner_left) | (t < 2.3 * US)), 1.8, 0.0) for k in range(8)]
    columns += [np.full_like(t, 1.15 - 0.02 * k) for k in range(8)]
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in np.array(columns).T)
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_outcomes_judge_each_draw(tmp_path):
    write_draw(tmp_path / "draw0.txt", 0)
    write_draw(tmp_path / "draw1.txt", 1)
    assert resolution.outcomes(tmp_path, 2) == [True, False]
    with pytest.raises(MeasureError):
        resolution.outcomes(tmp_path, 3)


def test_table_and_its_file(tmp_path):
    rows = resolution.table([2, 20], [[False, False, True, False], [True, True, True, False]])
    assert [row["probability"] for row in rows] == [0.25, 0.75]
    resolution.write_csv(tmp_path / "resolution.csv", rows)
    separations, probabilities = resolution.read_csv(tmp_path / "resolution.csv")
    assert list(separations) == [2, 20] and list(probabilities) == [0.25, 0.75]


def test_table_without_draws_fails():
    with pytest.raises(MeasureError):
        resolution.table([2, 20], [[True], []])


@pytest.mark.parametrize("text", ["separation_mv,probability\n2,1.5\n20,1\n", "a,b\n1,2\n3,4\n", ""])
def test_garbled_or_missing_table_fails(tmp_path, text):
    path = tmp_path / "resolution.csv"
    if text:
        path.write_text(text)
    with pytest.raises(MeasureError):
        resolution.read_csv(path)


def test_plot_without_matplotlib_fails(tmp_path, monkeypatch):
    resolution.write_csv(tmp_path / "resolution.csv", resolution.table([2, 20], [[False], [True]]))
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    assert resolution.main(["plot", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "resolution.png").exists()
