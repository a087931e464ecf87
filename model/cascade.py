import os
import re
import sys
from pathlib import Path

from benches.loop_wiring import extracted_core
from measure.waves import MeasureError
from model import bench

DECK = Path("benches/cascade_decide.sp")
CHANNELS = 16
WAVES = "cascade_decide.txt"

# CASE
# vwin 1.4 is the level of the single core's model bench, so both agreement rows judge
# an inner winner. split 1 gives core a, which holds the winner, the larger share of the
# reference, which lowers its buffer levels and takes about 2 mV from the winner's lead
# over core b's runner-up. The model reads no level from ibias, so that loss reaches the
# transistors alone and shows in the error.
CASE = {"vwin": 1.4, "split": 1}


def columns(channels=CHANNELS):
    names = ["v(compete)", *(f"v(hot{k})" for k in range(channels)), *(f"v(score{k})" for k in range(channels))]
    return " ".join(names)


def model_control(template):
    """The control block of the model's run: the deck's own transient, with the decision's columns written."""
    _, found_control, control = template.partition("\n.control")
    found = re.search(r"^tran\s[^\n]*", control, re.IGNORECASE | re.MULTILINE)
    if not found_control or not found:
        raise MeasureError("the cascade deck runs no transient in its control block")
    return bench.control_block(columns(), found.group(0).strip(), WAVES)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    source = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    values, _ = bench.fit_corner(folder, header, source, vdd)

    # DECISIONS
    template = DECK.read_text()
    includes = [header, source]
    for name in ("model", "transistor"):
        (folder / name).mkdir(exist_ok=True)
    bench.run_ngspice(folder / "model", "cascade_decide",
                      bench.model_deck(template, includes, CASE, values, control=model_control(template)))
    t_model = bench.decision_time(folder / "model" / WAVES, vdd, CHANNELS)
    bench.run_ngspice(folder / "transistor", "cascade_decide",
                      bench.transistor_deck(template, includes, CASE, flat=extracted_core(source.read_text())))
    t_transistor = bench.decision_time(folder / "transistor" / WAVES, vdd, CHANNELS)

    bench.print_agreement(t_model, t_transistor)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"cascade model bench: {error}", file=sys.stderr)
        sys.exit(1)
