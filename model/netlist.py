import re

from benches.loop_wiring import array_elements, spice_number
from measure.waves import MeasureError

CELLS = 8
SHARED_NETS = ("vcom", "vbn", "vbp", "s", "s_b", "cmp", "cmp_b", "pu_b", "pre_b", "enable", "hold")
WIRED_SHARED = tuple(net for net in SHARED_NETS if net != "vcom")
CELL_NETS = ("g", "vb", "vh")
GROUNDS = ("VDDA", "VSSA")

# Each leaf of a cell: its instance name in bagwin_cell, its subcircuit, and the leaf's
# port on each net of the cell that it reaches. A coupling between two nets of the cell
# goes into the first leaf in this order that reaches both.
LEAVES = {
    "xota": ("bagwin_ota", {"vb": "inp", "vcom": "inn", "g": "out", "vbp": "vbp", "cmp_b": "cmp_b",
                            "cmp": "cmp", "pu_b": "pu_b", "enable": "enable", "s": "s"}),
    "xfollower": ("bagwin_follower", {"vh": "vh", "g": "g", "vb": "vb", "vcom": "vcom", "vbn": "vbn",
                                      "pu_b": "pu_b", "hold": "hold"}),
    "xsampler": ("bagwin_sampler", {"vin": "vin", "vh": "vh", "g": "g", "s": "s", "s_b": "s_b",
                                    "pre_b": "pre_b"}),
    "xsquarer": ("bagwin_squarer", {"g": "g", "hot": "hot", "vbp": "vbp"}),
}


class Wiring:
    """The drawn wiring of the array split into what each bench part carries.

    leaves: per leaf instance, {(node, node): F} inside one cell, VSSA for ground.
    cell: per-cell net of the cell, its capacitance to ground.
    shared: {(net, net): F} on the shared lines, VSSA for ground.
    """

    def __init__(self):
        self.leaves = {instance: {} for instance in LEAVES}
        self.cell = {}
        self.shared = {}

    def com(self):
        """vcom's wiring that no leaf carries: to ground and to the other shared lines."""
        return sum(value for pair, value in self.shared.items() if "vcom" in pair)


def _add(table, key, value):
    table[key] = table.get(key, 0.0) + value


def _place(net):
    """(kind, cell, name) of a net of the extracted array."""
    found = re.fullmatch(r"xcell(\d+)_(.+)", net)
    if found:
        return "cell", int(found.group(1)), found.group(2)
    found = re.fullmatch(r"(vin|hot)(\d+)", net)
    if found:
        return "cell", int(found.group(2)), found.group(1)
    if net in SHARED_NETS:
        return "shared", None, net
    if net in GROUNDS:
        return "ground", None, net
    return "other", None, net


def _inner(name):
    for instance in LEAVES:
        if name.startswith(instance + "_"):
            return instance, name[len(instance) + 1:]
    return None, name


def _reach(instance, kind, name):
    """The node of leaf instance on a net of its own cell, or None."""
    owner, inner = _inner(name) if kind == "cell" else (None, name)
    if owner is not None:
        return inner if owner == instance else None
    if kind in ("cell", "shared"):
        return LEAVES[instance][1].get(name)
    return None


def _ground(wiring, kind, name, value):
    if kind == "cell":
        owner, inner = _inner(name)
        if owner is not None:
            _add(wiring.leaves[owner], (inner, "VSSA"), value)
        else:
            _add(wiring.cell, name, value)
    elif kind == "shared":
        _add(wiring.shared, (name, "VSSA"), value)


def split(text):
    """Wiring of the extracted array: per-cell parts as the mean over the cells, shared lines whole."""
    wiring = Wiring()
    seen, named = set(), set()
    for words in array_elements(text):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        value = spice_number(words[3])
        ends = [_place(net) for net in words[1:3]]
        named.update(name for _, _, name in ends)
        cells = {index for kind, index, _ in ends if kind == "cell"}
        if len(cells) > 1 or any(kind == "other" for kind, _, _ in ends):
            for kind, index, name in ends:
                _ground(wiring, kind, name, value / CELLS if kind == "cell" else value)
            continue
        seen.update(cells)
        share = value / CELLS if cells else value
        (kind_a, _, name_a), (kind_b, _, name_b) = ends

        if kind_a == "ground" or kind_b == "ground":
            for kind, _, name in ends:
                _ground(wiring, kind, name, share)
            continue
        if not cells:
            _add(wiring.shared, tuple(sorted((name_a, name_b))), share)
            continue
        for instance in LEAVES:
            node_a, node_b = _reach(instance, kind_a, name_a), _reach(instance, kind_b, name_b)
            if node_a is not None and node_b is not None:
                _add(wiring.leaves[instance], tuple(sorted((node_a, node_b))), share)
                break
        else:
            _ground(wiring, kind_a, name_a, share)
            _ground(wiring, kind_b, name_b, share)

    if seen != set(range(CELLS)):
        raise MeasureError(f"wiring found in {len(seen)} cells of the extracted array, {CELLS} expected")
    missing = [net for net in CELL_NETS + SHARED_NETS if net not in named]
    if missing:
        raise MeasureError(f"no wiring on {', '.join(missing)} in the extracted array")
    return wiring


def wired_leaves(text, wiring):
    """The netlist with each cell leaf carrying its share of the wiring, and bagwin_wiring
    holding the shared lines but vcom."""
    for instance, (leaf, _) in LEAVES.items():
        pattern = re.compile(rf"(\n\.subckt\s+{leaf}\b.*?)(\n\.ends\b)", re.IGNORECASE | re.DOTALL)
        found = pattern.search(text)
        if not found:
            raise MeasureError(f"no subcircuit {leaf} in the netlist")
        nets = set(re.findall(r"\S+", found.group(1)))
        lines = []
        for number, ((a, b), value) in enumerate(sorted(wiring.leaves[instance].items())):
            for node in (a, b):
                if node not in nets:
                    raise MeasureError(f"{leaf} has no net {node}, which the drawn array has")
            lines.append(f"\ncwire{number} {a} {b} {value:.6g}")
        text = text[:found.start()] + found.group(1) + "".join(lines) + text[found.end(1):]

    ports = " ".join(WIRED_SHARED)
    lines = [f"cwire{number} {a} {b} {value:.6g}"
             for number, ((a, b), value) in enumerate(sorted(wiring.shared.items())) if "vcom" not in (a, b)]
    return text + f"\n.subckt bagwin_wiring VSSA {ports}\n" + "\n".join(lines) + "\n.ends bagwin_wiring\n"
