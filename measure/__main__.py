"""Command line: python3 -m measure BENCH [FILE] prints the bench's figures."""
import argparse
import os
import sys
from pathlib import Path

from . import decide, loop, offset, system
from .waves import MeasureError, column, read_wrdata

DEFAULT_FILES = {"decide": "decide.txt", "offset": "offset.txt", "loop": "loop_gain.txt", "system": "system.txt",
                 "cascade_decide": "cascade_decide.txt", "cascade": "cascade.txt"}

# Supply columns by the suffix of their figures; each core of a cascade has its own VDDA.
SUPPLY = {"": "i(vdda)"}
CASCADE_SUPPLIES = {"_a": "i(vdda_a)", "_b": "i(vdda_b)"}


def locate(name):
    path = Path(name)
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def setting(arguments, name):
    value = getattr(arguments, name)
    if value is None:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"no {name}: give --{name} or set SIGNOFF_{name.upper()}")
    return float(value)


def run_decide(arguments, waves, supplies=SUPPLY):
    vdd = setting(arguments, "vdd")
    currents = {}
    for suffix, supply in supplies.items():
        i_active, i_compete = decide.supply_means(*decide.supply_inputs(waves, supply), vdd)
        currents[f"i_active{suffix}_ua"] = i_active
        currents[f"i_compete{suffix}_ua"] = i_compete

    # A tie of the highest scores has no right winner, so only the currents are read.
    winner = decide.has_winner(waves, vdd)
    if winner:
        correct, t_decide = decide.from_waves(waves, vdd)
        t_resolve = decide.resolution_from_waves(waves, vdd)
    for name, value in currents.items():
        print(f"{name} = {value * 1e6:.3f}")
    if not winner:
        print(f"measure {arguments.bench}: the highest scores are equal, so no winner is judged", file=sys.stderr)
        return
    print(f"correct = {int(correct)}")
    if t_decide is not None:
        print(f"t_decide_us = {t_decide * 1e6:.4f}")
    if t_resolve is not None:
        print(f"t_resolve_us = {t_resolve * 1e6:.4f}")

    # The overshoot is a cross-check, so a step that can't be read is noted and leaves
    # the judged figures standing. A missing column still fails.
    inputs = decide.overshoot_inputs(waves)
    try:
        overshoot = decide.vcom_overshoot(*inputs, vdd)
    except MeasureError as error:
        print(f"measure {arguments.bench}: no vcom_overshoot_pct: {error}", file=sys.stderr)
    else:
        print(f"vcom_overshoot_pct = {overshoot:.2f}")


def run_cascade_decide(arguments, waves):
    run_decide(arguments, waves, CASCADE_SUPPLIES)


def run_offset(arguments, waves):
    vdd = setting(arguments, "vdd")
    vos = offset.offset_mv(column(waves, "score0"), column(waves, "hot0"), setting(arguments, "vrest"), vdd / 2)
    print(f"vos_mv = {vos:.3f}")


def run_loop(arguments, waves):
    margin, f_unity = loop.phase_margin(column(waves, "frequency"), column(waves, "real(tloop)"),
                                        column(waves, "imag(tloop)"))
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"f_unity_mhz = {f_unity / 1e6:.3f}")


def run_system(arguments, waves, supplies=SUPPLY):
    for name, value in system.figures(waves, setting(arguments, "vdd"), supplies).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def run_cascade(arguments, waves):
    run_system(arguments, waves, CASCADE_SUPPLIES)


COMMANDS = {"decide": run_decide, "offset": run_offset, "loop": run_loop, "system": run_system,
            "cascade_decide": run_cascade_decide, "cascade": run_cascade}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("file", nargs="?")
    parser.add_argument("--vdd")
    parser.add_argument("--vrest")
    arguments = parser.parse_args(argv)
    try:
        waves = read_wrdata(locate(arguments.file or DEFAULT_FILES[arguments.bench]))
        COMMANDS[arguments.bench](arguments, waves)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
