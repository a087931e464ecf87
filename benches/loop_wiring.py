import argparse
import os
import re
import subprocess
import sys
from itertools import takewhile
from pathlib import Path

from measure import loop
from measure.waves import MeasureError, column, read_wrdata

# Deck parameter for each wiring capacitance on the shared lines and on the winner's
# own nets, with the net of the drawn row that it is read from
SHARED = {"wire_vcom": "vcom", "wire_vbn": "vbn", "wire_vbp": "vbp"}
OWN = {"wire_g": "g", "wire_vb": "vb"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
DECK = Path("benches/loop.sp")
AT_PARAMETERS = ("vwin", "step_mv", "split")    # the at-values a loop deck may take
CORE = "bagwin_core"
ARRAY = "bagwin_array"
ARRAY_PREFIX = "xarray_"    # the array instance's nets in the flat extraction of the core
OTA = "bagwin_ota"
WIRED_OTA = "bagwin_ota_wired"
WIRED_OTA_FILE = "ota_wired.spice"
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}
GROUND = ("0", "gnd")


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
        if inside and keyword == ".subckt":
            raise MeasureError(f"subcircuit {name} has no .ends before the next .subckt")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and keyword == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def subckt_ports(text, name):
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in takewhile(lambda word: "=" not in word, words[2:])]
    raise MeasureError(f"no subcircuit {name} in the netlist")


def positional(words):
    return list(takewhile(lambda word: "=" not in word, words[1:]))


def instance_of(words):
    """The subcircuit that an x line instantiates, in lower case, or None for another element."""
    if not words[0].lower().startswith("x") or len(positional(words)) < 2:
        return None
    return positional(words)[-1].lower()


def element_nets(words):
    """The nets that one element line connects, in lower case."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = positional(words)[:-1]
    elif kind in TERMINALS:
        nodes = words[1:1 + TERMINALS[kind]]
    else:
        raise MeasureError(f"can't read the nets of element {words[0]}")
    if not nodes:
        raise MeasureError(f"element {words[0]} connects no net")
    return [node.lower() for node in nodes]


def elements(text, name):
    return [words for words in subckt_lines(text, name) if not words[0].startswith(("*", "."))]


def defines(text, name):
    pattern = rf"^\.subckt\s+{re.escape(name)}\s"
    return re.search(pattern, text, re.IGNORECASE | re.MULTILINE) is not None


def strip_prefix(words, prefix):
    """One element line with prefix taken off each node name; the element's own name is kept."""
    size = len(prefix)
    return [words[0]] + [word[size:] if word.lower().startswith(prefix) else word for word in words[1:]]


def extracted_core(text):
    """True where the netlist holds the core flat, as extracted, rather than built from bagwin_array."""
    return defines(text, CORE) and not any(instance_of(words) == ARRAY for words in elements(text, CORE))


def array_elements(text):
    """The element lines of the drawn array, each net named as bagwin_array names it.

    An extracted core holds the array flat among the bias and control buffers, its inner
    nets under the instance's prefix and its ports under their own names, so the prefix is
    taken off. A core built from its schematic leads to bagwin_array itself.
    """
    if extracted_core(text):
        return [strip_prefix(words, ARRAY_PREFIX) for words in elements(text, CORE)]
    return elements(text, ARRAY)


def wiring(text):
    """Capacitance on every net of the array, coupling included, in farads; zero where a net has none."""
    totals = {}
    for words in array_elements(text):
        for net in element_nets(words):
            totals.setdefault(net, 0.0)
        if words[0].lower().startswith("c") and len(words) >= 4:
            value = spice_number(words[3])
            for net in set(element_nets(words)):
                totals[net] += value
    return totals


def is_schematic(text, cell=None):
    """True where the array, or the subcircuit cell, is built from bagwin_cell instances rather than extracted."""
    lines = array_elements(text) if cell is None else elements(text, cell)
    return any(instance_of(words) == "bagwin_cell" for words in lines)


def inner_nets(text):
    """The nets of the OTA leaf that are not its ports, in the order they first appear."""
    ports = set(subckt_ports(text, OTA))
    found = []
    for words in elements(text, OTA):
        for net in element_nets(words):
            if net not in ports and net not in GROUND and net not in found:
                found.append(net)
    return found


def winner_cell(vwin):
    """The cell that the decide bench gives a winner at vwin: inner cell 3 above 1.2 V, else end cell 0."""
    return 3 if vwin > 1.2 else 0


def cell_wiring(text, cell):
    """Capacitance of the shared lines, of the winner's g and vb and of each inner net of its OTA.

    Returns (deck parameters, {inner net: F}). On the schematic of the array every value is zero.
    """
    inner = inner_nets(text)
    own = {name: f"xcell{cell}_{net}" for name, net in OWN.items()}
    flat = {net: f"xcell{cell}_xota_{net}" for net in inner}
    if is_schematic(text):
        return dict.fromkeys([*SHARED, *own], 0.0), dict.fromkeys(inner, 0.0)

    caps = wiring(text)
    missing = [net for net in [*SHARED.values(), *own.values(), *flat.values()] if net not in caps]
    if missing:
        raise MeasureError(f"no net {', '.join(missing)} in the extracted array: every inner net of {OTA} "
                           "must be labelled in the layout")
    parameters = {name: caps[net] for name, net in {**SHARED, **own}.items()}
    return parameters, {net: caps[flat[net]] for net in inner}


def wired_ota(text, caps):
    """A copy of the OTA leaf named WIRED_OTA, with a grounded capacitor on each inner net."""
    subckt_lines(text, OTA)    # a cut subcircuit fails here
    found = re.search(rf"^\.subckt\s+{OTA}\s.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasureError(f"no complete subcircuit {OTA} in the netlist")
    block = found.group(0)
    block = re.sub(rf"^(\.subckt\s+){OTA}\b", rf"\g<1>{WIRED_OTA}", block[:block.rfind("\n")], flags=re.IGNORECASE)
    added = "".join(f"cwire_{net} {net} 0 {value:.6g}\n" for net, value in caps.items())
    return f"{block}\n{added}.ends {WIRED_OTA}\n"


def uses_wired_ota(template):
    text = re.sub(r"\n\+", " ", template)
    return any(instance_of(line.split()) == WIRED_OTA for line in text.splitlines() if line.strip())


def deck_default(template, name):
    found = re.search(rf"^\.param\b.*?\b{name}\s*=\s*(\S+)", template, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise MeasureError(f"the loop deck sets no default {name}")
    return spice_number(found.group(1))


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


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop_wiring")
    parser.add_argument("--deck", type=Path, default=DECK, help="loop deck with a bagwin_ota_wired winner")
    return parser.parse_args(argv)


def at_parameters(environment):
    """The bench's at-values among AT_PARAMETERS, from SIGNOFF_<NAME>."""
    parameters = {}
    for name in AT_PARAMETERS:
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            try:
                parameters[name] = float(value)
            except ValueError:
                raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {value}") from None
    return parameters


def main(argv=None):
    deck = arguments(argv).deck
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = netlist.read_text()
    template = deck.read_text()
    if not uses_wired_ota(template):
        raise MeasureError(f"{deck} has no instance of {WIRED_OTA}")

    # WINNER'S CELL
    at = at_parameters(os.environ)
    cell = winner_cell(at["vwin"] if "vwin" in at else deck_default(template, "vwin"))
    wires, inner = cell_wiring(text, cell)
    (folder / WIRED_OTA_FILE).write_text(wired_ota(text, inner))

    # CORNER PARAMETERS
    # The header sets them before the deck, whose own defaults would then win, so the
    # bench's at-parameters are written again after it.
    parameters = {**wires, **at}
    stem = deck.stem
    (folder / f"{stem}.sp").write_text(loop_deck(with_includes(template, [header, netlist, folder / WIRED_OTA_FILE]),
                                                 parameters))
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"ngspice failed, see {folder / stem}.log")

    waves = read_wrdata(folder / "loop_gain.txt")
    margin, f_unity = loop.phase_margin(column(waves, "frequency"), column(waves, "real(tloop)"),
                                        column(waves, "imag(tloop)"))
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"f_unity_mhz = {f_unity / 1e6:.3f}")
    print(f"wiring_cell = {cell}")
    for name, value in wires.items():
        print(f"{name}_ff = {value * 1e15:.2f}")
    for net, value in inner.items():
        print(f"wire_ota_{net}_ff = {value * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"loop_wiring: {error}", file=sys.stderr)
        sys.exit(1)
