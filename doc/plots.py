import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import decide, offset, system  # noqa: E402
from measure.waves import MeasureError, column, read_wrdata  # noqa: E402
from model import bench, resolution  # noqa: E402

CHANNELS = 8
VDD = 1.8
VWIN = 1.4
SEPARATIONS_MV = (5, 10, 15, 20, 25, 30, 40)
WIDTH, HEIGHT, DPI = 6.4, 3.4, 110


def run_folders(root, bench, pattern):
    folders = sorted((Path(root) / "spec" / bench).glob(pattern))
    if not folders:
        raise MeasureError(f"no runs of {bench} matching {pattern} under {root}")
    return folders


def parameter(folder, name):
    match = re.search(rf"{name}_([-0-9.]+)", folder.name)
    if not match:
        raise MeasureError(f"{folder}: no {name} in the run's name")
    return float(match.group(1))


def new_figure():
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.grid(True, color="0.88")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# DECISION TRANSIENT
def plot_decision(decide_runs, out):
    folder = run_folders(decide_runs, "decide", "tt*step_mv_30*vwin_1.4*")[0]
    waves = read_wrdata(folder / "decide.txt")
    t = column(waves, "time")
    start = decide.first_crossing(t, column(waves, "v(compete)"), VDD / 2, +1)
    shown = (t > start - 0.1e-6) & (t < start + 1.4e-6)
    figure, axes = new_figure()
    for k in range(CHANNELS):
        g = column(waves, f"v(xcore.xarray_xcell{k}_g)")
        score = column(waves, f"v(score{k})")
        level = score[np.searchsorted(t, start)]
        axes.plot((t[shown] - start) * 1e6, g[shown], lw=1.2 if k == 3 else 0.8,
                  label=f"g{k} ({level:.2f} V)")
    axes.plot((t[shown] - start) * 1e6, column(waves, "v(vcom)")[shown], "k--", lw=1.2, label="vcom")
    axes.axhline(0.48, color="0.5", lw=0.6, ls=":")
    axes.set_xlabel("time from compete (us)")
    axes.set_ylabel("V")
    axes.set_title("Decision at tt, scores 30 mV apart, winner 1.4 V on channel 3 (extracted core)", fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    save(figure, out / "decision.png")


# DECISION TIME AGAINST SEPARATION
def separation_curve(root, bench, pattern, file_name):
    points = []
    for folder in run_folders(root, bench, pattern):
        waves = read_wrdata(folder / file_name)
        correct, t_decide = decide.from_waves(waves, VDD)
        points.append((parameter(folder, "step_mv"), t_decide * 1e6 if correct else None))
    return sorted(points)


def run_model(root):
    """The model alone, with its tt defaults and no offsets, on the decide stimulus at each separation."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    os.environ["SPICE_USERINIT_DIR"] = str(resolution.startup(root / "spice"))
    for separation in SEPARATIONS_MV:
        folder = root / "spec" / "model_decide" / f"tt_step_mv_{separation:.1f}_vwin_{VWIN}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = bench.model_deck(bench.DECIDE.read_text(), [resolution.header(folder, pdk_root)],
                                {"vwin": VWIN, "step_mv": separation}, {},
                                resolution.control([[0.0] * CHANNELS]))
        bench.run_ngspice(folder, "model_decide", deck)
        (folder / "draw0.txt").replace(folder / "model_decide.txt")


def plot_separation(decide_runs, model_runs, out):
    figure, axes = new_figure()
    curves = [("transistors, extracted core", decide_runs, "decide", "decide.txt", "o-"),
              ("model bagwin_wta", model_runs, "model_decide", "model_decide.txt", "s--")]
    for label, root, bench, file_name, style in curves:
        points = separation_curve(root, bench, "tt*vwin_1.4*", file_name)
        resolved = [(step, time) for step, time in points if time is not None]
        missed = [step for step, time in points if time is None]
        axes.plot([p[0] for p in resolved], [p[1] for p in resolved], style, label=label)
        axes.plot(missed, [1.45] * len(missed), "x", ms=8, color=axes.lines[-1].get_color())
    axes.axhline(1.5, color="r", lw=0.8, ls=":", label="limit 1.5 us at 30 mV")
    axes.set_xlabel("separation of the scores (mV)")
    axes.set_ylabel("decision time (us)")
    axes.set_ylim(0, 1.6)
    axes.set_title("Decision time at tt, winner 1.4 V (x: not resolved in the 1.4 us window)", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, out / "separation.png")


# OFFSET SAMPLES
def plot_offset(offset_runs, out):
    figure, axes = new_figure()
    for row, vrest in enumerate((0.9, 1.4)):
        values = []
        for folder in run_folders(offset_runs, "offset", f"tt*vrest_{vrest}*"):
            waves = read_wrdata(folder / "offset.txt")
            values.append(offset.offset_mv(column(waves, "score0"), column(waves, "hot0"), vrest, VDD / 2))
        values = np.array(values)
        axes.plot(values, np.full(len(values), row) + np.linspace(-0.15, 0.15, len(values)), "o", ms=4,
                  label=f"vrest {vrest} V: sigma {values.std(ddof=1):.2f} mV, mean {values.mean():.2f} mV, "
                        f"{len(values)} samples")
    axes.set_yticks([0, 1], ["0.9 V", "1.4 V"])
    axes.set_ylim(-0.6, 1.9)
    axes.set_xlabel("input-referred offset of cell 0 (mV)")
    axes.set_title("Offset over the fixed-seed mismatch run at tt (extracted core), limit sigma 6 mV", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, out / "offset.png")


# SUPPLY CURRENT BY PHASE
def plot_current(system_runs, out):
    folder = run_folders(system_runs, "system", "tt*")[0]
    waves = read_wrdata(folder / "system.txt")
    t = column(waves, "time")
    supply = -column(waves, "i(vdda)")
    windows = system.phase_windows(t, column(waves, "v(core_pu)"), column(waves, "v(core_boost)"),
                                   column(waves, "v(core_sample)"), column(waves, "v(core_compete)"), VDD / 2)
    first, last = windows["boost"][0], windows["compete"][1]
    shown = (t > first - 0.2e-6) & (t < last + 0.3e-6)
    figure, axes = new_figure()
    axes.plot((t[shown] - first) * 1e6, supply[shown] * 1e6, lw=0.7, color="0.4", label="VDDA current")
    for name, (begin, end) in windows.items():
        mean = system.mean_between(t, supply, begin, end) * 1e6
        axes.plot([(begin - first) * 1e6, (end - first) * 1e6], [mean, mean], lw=2.5, label=f"{name}: {mean:.1f} uA")
    axes.set_xlabel("time from power-up of the core (us)")
    axes.set_ylabel("uA")
    axes.set_ylim(0, 120)
    axes.set_title("Analog supply current over one decision at tt (system bench, extracted core, "
                   "edges clipped)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "current.png")


# ARRAY LAYOUT
def plot_layout(gds, out):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise MeasureError("PYTHON_EXE is not set, so KLayout's Python module can't draw the layout")
    subprocess.run([python, "layout/plot_layout.py", str(gds), str(out / "layout.png"), "--width", "1400"], check=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/plots", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    parser.add_argument("--offset-runs", default="build/signoff/bagwin", type=Path)
    parser.add_argument("--gds", default="build/layout/bagwin_core.gds", type=Path)
    parser.add_argument("--run-model", action="store_true", help="run the model's separation sweep first")
    args = parser.parse_args()
    try:
        if args.run_model:
            run_model(args.runs / "model")
        plot_decision(args.runs / "decide", args.out)
        plot_separation(args.runs / "decide", args.runs / "model", args.out)
        plot_offset(args.offset_runs, args.out)
        plot_current(args.runs / "system", args.out)
        plot_layout(args.gds, args.out)
    except (MeasureError, subprocess.CalledProcessError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
