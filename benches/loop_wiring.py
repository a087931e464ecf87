import os
import re
import subprocess
import sys
from pathlib import Path

from measure import loop
from measure.waves import MeasureError, column, read_wrdata

# Deck parameter for each wiring capacitance and the extracted net it is read from.
# The winner of the loop bench stands for cell 0 of the drawn row.
NETS = {"wire_vcom": "vcom", "wire_vbn": "vbn", "wire_vbp": "vbp", "wire_g": "xcell0_g", "wire_vb": "xcell0_vb"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
DECK = Path("benches/loop.sp")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckt_lines(text, name):
    """The element lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and keyword == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def wiring(text, cell="bagwin_array"):
    """Capacitance on each net of NETS, coupling included, in farads."""
    totals = dict.fromkeys(NETS.values(), 0.0)
    for words in subckt_lines(text, cell):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        value = spice_number(words[3])
        for net in set(words[1:3]):
            if net in totals:
                totals[net] += value
    return totals


def with_includes(template, includes):
    """The deck with an .include of each path after its title line."""
    title, _, body = template.partition("\n")
    return title + "\n" + "".join(f".include {path}\n" for path in includes) + body


def loop_deck(template, parameters):
    """The loop deck with $ROOT resolved and the given .param lines ahead of its control block."""
    root = str(Path.cwd())
    text = template.replace("$ROOT", root)
    lines = "".join(f".param {name}={value:.6g}\n" for name, value in parameters.items())
    head, control, tail = text.partition("\n.control")
    if not control:
        raise MeasureError("the loop deck has no control block")
    return head + "\n" + lines + control + tail


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    caps = wiring(netlist.read_text())

    # CORNER PARAMETERS
    # The header sets them before the deck, whose own defaults would then win, so the
    # bench's at-parameters are written again after it.
    parameters = {name: caps[net] for name, net in NETS.items()}
    for name in ("vwin", "step_mv"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            parameters[name] = float(value)

    deck = with_includes(DECK.read_text(), [header, netlist])
    (folder / "loop.sp").write_text(loop_deck(deck, parameters))
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"ngspice failed, see {folder / 'loop.log'}")

    waves = read_wrdata(folder / "loop_gain.txt")
    margin, f_unity = loop.phase_margin(column(waves, "frequency"), column(waves, "real(tloop)"),
                                        column(waves, "imag(tloop)"))
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"f_unity_mhz = {f_unity / 1e6:.3f}")
    for name in NETS:
        print(f"{name}_ff = {caps[NETS[name]] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"loop_wiring: {error}", file=sys.stderr)
        sys.exit(1)
