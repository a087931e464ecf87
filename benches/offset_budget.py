import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.loop_wiring import spice_number, with_includes
from measure.waves import MeasureError

DECK = Path("benches/offset_budget.sp")
LEAVES = Path("build/xschem")
PARTS = Path("benches/lib/bench_parts.spice")
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
COPY = "_budget"
STARTUP = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

# NETS OF THE DECK
SUPPLIES = {"vdda", "0"}
HELD_INPUT = "vh0"
BUFFER_OUTPUT = "vb0"
SHARED = "vcom"
CONTROLS = {"pu_b", "s", "s_b", "cmp", "cmp_b", "enable"}
INPUT_SOURCE = "vshift"

GROUPS = ("input pair", "nfet mirrors", "pfet mirror", "buffer and sink", "other")
OTHERS = 7
STEP = 2e-3            # finite-difference step, V
AGREEMENT = 0.02       # relative, transfer function against finite difference
CLOSED = 10e-3         # largest |vcom - vb| of a winner that holds the loop, V

MOS_MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")
FAILURE = re.compile(r"^\s*error|\bfailed\b|aborted|transient op|timestep too small|no such vector",
                     re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    mult: float
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def kind(self):
        return "nfet" if MOS_MODEL.fullmatch(self.model).group(1).lower() == "n" else "pfet"

    @property
    def key(self):
        return self.name.replace(".", "_")

    @property
    def gate_source(self):
        instance, _, local = self.name.rpartition(".")
        return f"v.{instance}.vgate_{local}" if instance else f"vgate_{local}"


# KIT MISMATCH
def sigma_vt(model, w, l, mult=1.0):
    """Threshold sigma in volts of one kit device, W and L in um, as delvto in models_fet.spice."""
    model = model.lower()
    if w <= 0 or l <= 0 or mult <= 0:
        raise MeasureError(f"{model}: W, L and mult must be positive")
    if model == "sky130_fd_pr__nfet_01v8":
        return (3.356e-3 / math.sqrt(w * l * mult) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
                * (0.001 * 56 / (w * l) + 0.999))
    if model == "sky130_fd_pr__pfet_01v8":
        return 5.856e-3 / math.sqrt(w * l * mult)
    raise MeasureError(f"no mismatch formula for {model}")


# STATISTICS
def rss(values):
    return math.sqrt(sum(value * value for value in values))


def max_of_others_factor(others=OTHERS, points=40001):
    """Sigma of x0 - max(x1..xN) for independent unit Gaussians, by integration over the maximum."""
    if others < 1:
        raise MeasureError("at least one other cell is needed")
    x, spacing = np.linspace(-12.0, 12.0, points, retstep=True)
    density = np.exp(-x * x / 2) / math.sqrt(2 * math.pi)
    below = 0.5 * (1 + np.array([math.erf(value / math.sqrt(2)) for value in x]))
    maximum = others * density * below ** (others - 1)
    mean = np.sum(x * maximum) * spacing
    variance = np.sum(x * x * maximum) * spacing - mean * mean
    return math.sqrt(1 + variance)


# NETLISTS
def subckt(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined and comments dropped."""
    inside, ports, lines = False, None, []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif inside and keyword == ".ends":
            return ports, lines
        elif inside:
            lines.append(line.strip())
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def instance_words(line):
    """Name, nodes, subcircuit and parameters of an X line."""
    before, equals, after = line.partition("=")
    words = before.split()
    if equals:
        first_parameter = words.pop()
        after = f"{first_parameter}={after}"
    if len(words) < 2:
        raise MeasureError(f"no subcircuit in: {line}")
    parameters = {match.group(1).lower(): match.group(2) for match in PARAMETER.finditer(after)}
    return words[0], [word.lower() for word in words[1:-1]], words[-1], parameters


def size(parameters, name, line):
    if name not in parameters:
        raise MeasureError(f"no {name.upper()} in: {line}")
    return spice_number(parameters[name])


def instrumented(text, name):
    """A copy of subcircuit name with a zero-volt source in series with each MOS gate, and its devices.

    The devices carry the copy's local net names.
    """
    ports, lines = subckt(text, name)
    copy = [f".subckt {name}{COPY} {' '.join(ports)}"]
    devices = []
    for line in lines:
        kind = line[0].lower()
        if kind == "m":
            raise MeasureError(f"{name}: a bare MOS model card has no kit mismatch: {line}")
        if kind != "x":
            copy.append(line)
            continue
        local, nodes, model, parameters = instance_words(line)
        if not KIT_DEVICE.fullmatch(model):
            raise MeasureError(f"{name}: {local} is a subcircuit of its own, whose gates would go unprobed")
        if not MOS_MODEL.fullmatch(model):
            copy.append(line)
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{name}: {local} has {len(nodes)} nodes, a MOS device has 4")
        if spice_number(parameters.get("m", "1")) != 1:
            raise MeasureError(f"{name}: {local} has m other than 1, which draws one shift for all its copies")
        drain, gate, source, bulk = nodes
        local = local.lower()
        devices.append(Device(local, model.lower(), size(parameters, "w", line), size(parameters, "l", line),
                              spice_number(parameters.get("mult", "1")), drain, gate, source, bulk))
        words = line.split(None, 5)
        copy.append(" ".join(words[:2] + [f"gate_{local}"] + words[3:]))
        copy.append(f"vgate_{local} gate_{local} {gate} 0")
    if not devices:
        raise MeasureError(f"{name} holds no MOS device")
    copy.append(f".ends {name}{COPY}")
    return "\n".join(copy) + "\n", ports, devices


def placed(devices, instance, ports, nets):
    """The devices with the deck's nets, internal nets named instance.net."""
    if len(ports) != len(nets):
        raise MeasureError(f"{instance}: {len(nets)} nets for {len(ports)} ports")
    outside = dict(zip(ports, nets))

    def net(name):
        return outside.get(name, f"{instance}.{name}")

    return [Device(f"{instance}.{device.name}", device.model, device.w, device.l, device.mult,
                   net(device.drain), net(device.gate), net(device.source), net(device.bulk))
            for device in devices]


def winner_instances(template):
    """(instance, leaf, nets) of each budget copy that the deck places."""
    found = []
    for line in re.sub(r"\n\+", " ", template).splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and words[-1].endswith(COPY):
            found.append((words[0], words[-1][:-len(COPY)], words[1:-1]))
    if not found:
        raise MeasureError(f"no instance of a {COPY} copy in the deck")
    return found


# GROUPS
def buffer_path(devices):
    """Devices gated by the held input, or whose channel reaches vb through nets other than the supplies."""
    members = {device.name for device in devices if device.gate == HELD_INPUT}
    reached = {BUFFER_OUTPUT}
    growing = True
    while growing:
        growing = False
        for device in devices:
            if device.name in members or device.gate in CONTROLS:
                continue
            if device.drain in reached or device.source in reached:
                members.add(device.name)
                reached |= {device.drain, device.source} - SUPPLIES - {SHARED}
                growing = True
    return members


def grouped(devices):
    """Group of each device, from its type and the nets at its terminals."""
    diodes = {(device.kind, device.gate) for device in devices
              if device.gate == device.drain and device.gate not in SUPPLIES}
    buffer = buffer_path(devices)
    groups = {}
    for device in devices:
        if device.gate in CONTROLS:
            groups[device.name] = "other"
        elif device.gate in (BUFFER_OUTPUT, SHARED):
            groups[device.name] = "input pair"
        elif device.name in buffer:
            groups[device.name] = "buffer and sink"
        elif (device.kind, device.gate) in diodes:
            groups[device.name] = "nfet mirrors" if device.kind == "nfet" else "pfet mirror"
        else:
            groups[device.name] = "other"
    return groups


# DECK
def probes(devices, checked):
    """Control lines after the operating point: device figures, one transfer function per source,
    and a finite-difference step of the input and of the checked device."""
    lines = ["", "* WINNER FIGURES", "let vcom_v = v(vcom)", "let vb_v = v(vb0)", "print vcom_v vb_v"]
    for device in devices:
        terminal = f"@m.{device.name}.m{device.model}"
        lines += [f"let gm_{device.key} = {terminal}[gm]", f"let id_{device.key} = {terminal}[id]",
                  f"print gm_{device.key} id_{device.key}"]

    # Every analysis starts from an empty set of plots, so one that fails leaves no
    # vector behind for the next print to report.
    lines += ["", "* TRANSFER FUNCTIONS"]
    for key, source in [("input", INPUT_SOURCE)] + [(device.key, device.gate_source) for device in devices]:
        lines += ["destroy all", f"tf v(vcom) {source}", f"let tf_{key} = transfer_function", f"print tf_{key}"]

    lines += ["", "* FINITE-DIFFERENCE CHECK"]
    for key, source in (("input", INPUT_SOURCE), (checked.key, checked.gate_source)):
        for label, step in (("up", STEP), ("down", -STEP)):
            lines += ["destroy all", f"alter {source} dc={step:g}", "op",
                      f"let vcom_{label}_{key} = v(vcom)", f"print vcom_{label}_{key}"]
        lines.append(f"alter {source} dc=0")
    return "\n".join(lines) + "\n"


def expected_names(devices, checked):
    names = ["vcom_v", "vb_v", "tf_input"]
    for device in devices:
        names += [f"gm_{device.key}", f"id_{device.key}", f"tf_{device.key}"]
    for key in ("input", checked.key):
        names += [f"vcom_up_{key}", f"vcom_down_{key}"]
    return names


def budget_deck(template, includes, parameters, control):
    """The deck with its includes after the title, parameters ahead of the control block and
    the generated control lines ahead of its end."""
    text = with_includes(template.replace("$ROOT", str(Path.cwd())), includes)
    head, start, tail = text.partition("\n.control")
    body, end, rest = tail.partition("\n.endc")
    if not start or not end:
        raise MeasureError("the budget deck has no control block")
    lines = "".join(f".param {name}={value:.6g}\n" for name, value in parameters.items())
    return head + "\n" + lines + start + body + "\n" + control + end + rest


def kit_cells(text, library):
    """The kit's standard cells that the deck's text names, copied from the library."""
    names = sorted(set(name.lower() for name in re.findall(r"sky130_fd_sc_hd__\w+", text, re.IGNORECASE)))
    found = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise MeasureError(f"no {name} in the kit's standard cells")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


# HEADER
def header_vwin(text):
    values = re.findall(r"^\.param\s+vwin\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    return spice_number(values[-1]) if values else None


def check_header(text):
    """The budget needs the nominal devices, so a header that draws mismatch is refused."""
    for value in re.findall(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE):
        if spice_number(value) != 0:
            raise MeasureError("the header draws a mismatch sample; the budget needs --samples 0")


# RESULTS
def read_values(log, names):
    """Each of names printed exactly once as 'name = number'."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name}: not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name}: value is not finite")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasureError(f"no value for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return found


def check_log(log):
    failure = FAILURE.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise MeasureError(f"ngspice: {line}")


def finite_difference(values, key):
    return (values[f"vcom_up_{key}"] - values[f"vcom_down_{key}"]) / (2 * STEP)


def agrees(transfer, difference):
    return abs(transfer - difference) <= AGREEMENT * max(abs(transfer), abs(difference))


def budget(devices, groups, values, checked):
    """Rows of the table, each group's RSS at the input and the total per cell, all in volts."""
    if abs(values["vcom_v"] - values["vb_v"]) > CLOSED:
        raise MeasureError(f"vcom is {1e3 * (values['vcom_v'] - values['vb_v']):.1f} mV from vb: "
                           "the winner does not hold the loop")
    gain = values["tf_input"]
    for key, transfer in (("input", gain), (checked.key, values[f"tf_{checked.key}"])):
        difference = finite_difference(values, key)
        if not agrees(transfer, difference):
            raise MeasureError(f"{key}: transfer function {transfer:.5g} against finite difference {difference:.5g}")
    rows = []
    for device in devices:
        sigma = sigma_vt(device.model, device.w, device.l, device.mult)
        coefficient = values[f"tf_{device.key}"] / gain
        rows.append({"device": device, "group": groups[device.name], "gm": values[f"gm_{device.key}"],
                     "id": abs(values[f"id_{device.key}"]), "sigma": sigma, "coefficient": coefficient,
                     "contribution": abs(coefficient) * sigma})
    totals = {group: rss(row["contribution"] for row in rows if row["group"] == group) for group in GROUPS}
    return rows, totals, rss(row["contribution"] for row in rows)


def report(rows, totals, cell, factor, values, vwin, checked):
    order = {group: index for index, group in enumerate(GROUPS)}
    rows = sorted(rows, key=lambda row: (order[row["group"]], -row["contribution"]))
    lines = [f"Offset budget of one cell at its input, winner at {vwin:g} V",
             f"vcom {1e3 * values['vcom_v']:.2f} mV, vb {1e3 * values['vb_v']:.2f} mV",
             f"dvcom/dvin0 {values['tf_input']:.5f}, finite difference {finite_difference(values, 'input'):.5f}",
             f"{checked.name} {values[f'tf_{checked.key}']:.5f}, finite difference "
             f"{finite_difference(values, checked.key):.5f}", ""]
    lines.append(f"{'device':<16} {'group':<16} {'W (um)':>7} {'L (um)':>7} {'gm (uS)':>9} {'Id (uA)':>8} "
                 f"{'sigma_VT (mV)':>13} {'coefficient':>11} {'contribution (mV)':>17}")
    for row in rows:
        device = row["device"]
        lines.append(f"{device.name:<16} {row['group']:<16} {device.w:7.2f} {device.l:7.2f} {1e6 * row['gm']:9.3f} "
                     f"{1e6 * row['id']:8.3f} {1e3 * row['sigma']:13.3f} {row['coefficient']:11.4f} "
                     f"{1e3 * row['contribution']:17.3f}")
    lines += ["", f"{'group':<32} {'RSS (mV)':>9}"]
    lines += [f"{group:<32} {1e3 * totals[group]:9.3f}" for group in GROUPS]
    lines += [f"{'per cell':<32} {1e3 * cell:9.3f}",
              f"{f'against the highest of {OTHERS} others':<32} {1e3 * cell * factor:9.3f}  (factor {factor:.4f})", ""]
    figures = {f"{group.replace(' ', '_')}_mv": 1e3 * totals[group] for group in GROUPS}
    figures |= {"cell_sigma_mv": 1e3 * cell, "bench_sigma_mv": 1e3 * cell * factor}
    lines += [f"{name} = {value:.3f}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


# RUN
def simulate(folder, deck):
    (folder / "offset_budget.sp").write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    result = subprocess.run(["ngspice", "-b", "offset_budget.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / "offset_budget.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'offset_budget.log'}")
    check_log(log)
    return log


def netlists(folder, template):
    """Under signoff its netlist; otherwise the leaf netlists and the kit's standard cells."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [Path(os.environ["SIGNOFF_NETLIST"])]
    leaves = sorted(LEAVES.glob("*.spice"))
    if not leaves:
        raise MeasureError(f"no leaf netlists in {LEAVES}; run make all")
    if "PDK_ROOT" not in os.environ:
        raise MeasureError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not library.is_file():
        raise MeasureError(f"no standard cells at {library}")
    text = template + PARTS.read_text()
    cells = folder / "kit_cells.spice"
    cells.write_text(kit_cells(text, library.read_text()))
    return [path.resolve() for path in leaves] + [cells.resolve()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.offset_budget")
    parser.add_argument("--header", help="corner header; default $SIGNOFF_HEADER")
    parser.add_argument("--vwin", type=float, help="winner level; default $SIGNOFF_VWIN, then the header's vwin")
    parser.add_argument("--out", help="run folder; default $SIGNOFF_DIR, then build/offset_budget")
    arguments = parser.parse_args(argv)

    header = arguments.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise MeasureError("no header: give --header or run under signoff")
    header = Path(header).resolve()
    if not header.is_file():
        raise MeasureError(f"{header}: no such file")
    header_text = header.read_text()
    check_header(header_text)
    vwin = arguments.vwin
    if vwin is None and "SIGNOFF_VWIN" in os.environ:
        vwin = float(os.environ["SIGNOFF_VWIN"])
    if vwin is None:
        vwin = header_vwin(header_text)
    if vwin is None:
        raise MeasureError("no vwin: give --vwin or a header with one")
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or "build/offset_budget")
    folder.mkdir(parents=True, exist_ok=True)

    # WINNER COPIES
    template = DECK.read_text()
    sources = netlists(folder, template)
    cells = "\n".join(path.read_text() for path in sources)
    copies, devices, written = [], [], set()
    for instance, leaf, nets in winner_instances(template):
        copy, ports, local = instrumented(cells, leaf)
        if leaf not in written:
            copies.append(copy)
            written.add(leaf)
        devices += placed(local, instance, ports, nets)
    groups = grouped(devices)
    pair = [device for device in devices if groups[device.name] == "input pair"]
    if not pair:
        raise MeasureError("no device of the winner is gated by vb or vcom")
    (folder / "budget_cells.spice").write_text("\n".join(copies))

    # SIMULATION
    deck = budget_deck(template, [header, *sources, (folder / "budget_cells.spice").resolve()], {"vwin": vwin},
                       probes(devices, pair[0]))
    log = simulate(folder, deck)
    values = read_values(log, expected_names(devices, pair[0]))
    rows, totals, cell = budget(devices, groups, values, pair[0])
    text = report(rows, totals, cell, max_of_others_factor(), values, vwin, pair[0])
    (folder / "offset_budget.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        sys.exit(1)
