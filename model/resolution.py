import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import decide
from measure.waves import MeasureError, read_wrdata
from model.bench import COLUMNS, DECIDE, model_deck, run_ngspice

SEPARATIONS_MV = (2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40)
WINNER = 1.15
SEED = 1
CHANNELS = 8
OSDI = Path("build/model/bagwin_wta.osdi")


def draws(count, sigma_mv, seed=SEED):
    """Input-referred offsets in volts, one row of eight per draw."""
    if count < 1 or not sigma_mv >= 0:
        raise MeasureError("a positive count of draws and a sigma of zero or more are needed")
    return np.random.default_rng(seed).normal(0.0, sigma_mv * 1e-3, size=(count, CHANNELS))


def control(offsets):
    """Control block that runs the decision once per row of offsets, each into draw<k>.txt.

    A 10 ns step gives the same decision times as the bench's 2 ns within 0.1 ns, at a
    fifth of the run time, and the run ends just after the judged window.
    """
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {COLUMNS}"]
    for k, row in enumerate(offsets):
        card = " ".join(f"offset{channel}={value:.6e}" for channel, value in enumerate(row))
        lines += [f"altermod wta {card}", "tran 10n 3.05u", f"wrdata draw{k}.txt {COLUMNS}", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def header(folder, pdk_root, vdd=1.8):
    """Typical corner and the kit's standard cells for the bench parts, outside signoff."""
    text = (f"* typical corner\n"
            f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            f".option seed={SEED} reltol=1e-4\n.temp 27\n"
            f".param vdd={vdd} vddd={vdd} iref_ua=1.0\n")
    path = folder / "header.spice"
    path.write_text(text)
    return path.resolve()


def startup(folder):
    """An ngspice start-up folder that loads the model; SPICE_USERINIT_DIR names it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                       f"osdi {OSDI.resolve()}\n")
    return folder.resolve()


def outcomes(folder, count, vdd=1.8):
    """Whether each draw gave the right one-hot code at the end of the window."""
    results = []
    for k in range(count):
        correct, _ = decide.from_waves(read_wrdata(folder / f"draw{k}.txt"), vdd)
        results.append(bool(correct))
    return results


def run_separation(root, separation_mv, offsets, pdk_root):
    folder = root / f"separation_{separation_mv:g}mv"
    folder.mkdir(parents=True, exist_ok=True)
    deck = model_deck(DECIDE.read_text(), [header(folder, pdk_root)],
                      {"vwin": WINNER, "step_mv": separation_mv}, {}, control(offsets))
    run_ngspice(folder, "resolution", deck)
    return outcomes(folder, len(offsets))


def table(separations, results):
    rows = []
    for separation, correct in zip(separations, results):
        if not correct:
            raise MeasureError(f"no draws at {separation} mV")
        rows.append({"separation_mv": separation, "draws": len(correct), "correct": sum(correct),
                     "probability": sum(correct) / len(correct)})
    return rows


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=("separation_mv", "draws", "correct", "probability"))
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "probability": f"{row['probability']:.3f}"})


def read_csv(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run make resolution first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        separations = np.array([float(row["separation_mv"]) for row in rows])
        probabilities = np.array([float(row["probability"]) for row in rows])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path}: not a resolution table") from None
    if len(rows) < 2 or np.any((probabilities < 0) | (probabilities > 1)):
        raise MeasureError(f"{path}: not a resolution table")
    return separations, probabilities


def run(arguments):
    out = Path(arguments.out)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run make model first")
    offsets = draws(arguments.draws, arguments.sigma_mv)
    os.environ["SPICE_USERINIT_DIR"] = str(startup(out / "spice"))
    print(f"Offset sigma {arguments.sigma_mv:g} mV per cell, {arguments.draws} draws with seed {SEED}, "
          f"the same draws at every separation, winner at {WINNER} V")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda mv: run_separation(out, mv, offsets, pdk_root), SEPARATIONS_MV))
    rows = table(SEPARATIONS_MV, results)
    write_csv(out / "resolution.csv", rows)
    print("separation_mv  correct  probability")
    for row in rows:
        print(f"{row['separation_mv']:>13g}  {row['correct']:>3d}/{row['draws']:<3d}  {row['probability']:.3f}")
    return 0


def plot(arguments):
    out = Path(arguments.out)
    separations, probabilities = read_csv(out / "resolution.csv")
    try:
        import matplotlib
    except ImportError:
        raise MeasureError(f"{sys.executable} has no matplotlib, so {out / 'resolution.png'} "
                           "is not drawn") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(separations, probabilities, marker="o")
    axes.set_xlabel("separation of the eight scores (mV)")
    axes.set_ylabel("probability of a correct decision")
    axes.set_ylim(-0.02, 1.02)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "resolution.png")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.resolution")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("run")
    sweep.add_argument("--sigma-mv", type=float, required=True)
    sweep.add_argument("--draws", type=int, default=100)
    sweep.add_argument("--jobs", type=int, default=2)
    sweep.add_argument("--out", default="build/resolution")
    drawing = commands.add_parser("plot")
    drawing.add_argument("--out", default="build/resolution")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments) if arguments.command == "run" else plot(arguments)
    except (MeasureError, OSError) as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
