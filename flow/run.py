import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from flow.figures import FigureError, format_figures, read_figures

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Flow:
    config: Path
    run_tree: Path
    work_home: Path


# Each width has its own configuration, nickname and work tree.
FLOWS = {
    8: Flow(ROOT / "flow" / "config.mk", Path("sky130hd") / "bagwin_seq" / "base", ROOT / "build" / "flow"),
    16: Flow(ROOT / "flow" / "config16.mk", Path("sky130hd") / "bagwin_seq16" / "base", ROOT / "build" / "flow16"),
}
RUN_TREE = FLOWS[8].run_tree


def fail(message):
    print(message, file=sys.stderr)
    return 1


def run(work_home, channels=8):
    flow = FLOWS[channels]
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        return fail("FLOW_HOME and PDK_ROOT must both be set")

    # Start from an empty tree, so that no report of an earlier run is read.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work_home / folder, ignore_errors=True)
    work_home.mkdir(parents=True, exist_ok=True)

    # FLOW
    log_path = work_home / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={flow.config}",
               f"WORK_HOME={work_home}", "NUM_CORES=2", "finish"]
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        tail = log_path.read_text().splitlines()[-20:]
        return fail("\n".join(tail + [f"flow failed with status {status}, log in {os.path.relpath(log_path)}"]))

    # FIGURES
    try:
        figures = read_figures(work_home / "reports" / flow.run_tree, work_home / "logs" / flow.run_tree)
    except FigureError as error:
        return fail(f"flow figure missing: {error}")
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on bagwin_seq.")
    parser.add_argument("--channels", type=int, choices=sorted(FLOWS), default=8)
    channels = parser.parse_args().channels
    sys.exit(run(FLOWS[channels].work_home, channels))
