import os
import re
import sys
from pathlib import Path

from benches.loop_wiring import (element_nets, instance_of, is_schematic, loop_deck, positional, subckt_lines,
                                 subckt_ports, with_includes)
from measure.decide import LATCH_SPAN, WINDOW
from measure.system import PHASES, SAMPLE_SPAN
from measure.waves import MeasureError, column, first_crossing, read_wrdata
from measure.windows import mean_between
from model.bench import CORE, INSTANCE, LISTED, run_ngspice

DECK = Path("benches/decide.sp")
CORE_FILE = Path("spice/bagwin_core.spice")
SPLIT_FILE = "split.spice"
WAVES_FILE = "current.txt"
TABLE_FILE = "current_table.txt"
STOP = 3.3e-6    # past the end of the latch at 3.2 us

# Array groups, each named by the net on the far side of a device's VDDA diffusion
ARRAY_GROUPS = {
    "tails": r"xcell\d+_xota_(tail|tsrc|tsrc2)",
    "pm": r"xcell\d+_xota_pm",
    "output": r"xcell\d+_xota_pout",
    "buffer": r"xcell\d+_xfollower_mbd",
    "vcom": r"vcom",
    "squarer": r"xcell\d+_xsquarer_\w+|hot\d+",
    "preset": r"xcell\d+_xsampler_pre",
}
BLOCK_GROUPS = {"bagwin_bias": "bias", "bagwin_ctrl": "ctrl", "bagwin_array": "array"}
GROUPS = (*ARRAY_GROUPS, "bias", "ctrl")
SUPPLIES = ("bias", "ctrl", "array", *ARRAY_GROUPS)    # one ammeter each from VDDA
ROWS = (*GROUPS, "remainder", "total")
COLUMNS = (*PHASES, "powered")
LABELS = {
    "tails": "OTA tails",
    "pm": "OTA pm branches",
    "output": "OTA output branches",
    "buffer": "buffer sinks",
    "vcom": "vcom sinks",
    "squarer": "squarers",
    "preset": "preset inverters",
    "bias": "bias and reference",
    "ctrl": "control buffers",
    "remainder": "remainder",
    "total": "total",
}
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
CLOSURE = 1e-9    # remainder against the array's own VDDA ammeter, powered mean


def classify(net):
    for group, pattern in ARRAY_GROUPS.items():
        if re.fullmatch(pattern, net, re.IGNORECASE):
            return group
    return None


# ARRAY WITH SPLIT SUPPLIES
def split_element(words, supply="vdda"):
    """(group, words) for one element of the extracted array.

    group is None where the element stays on VDDA: it does not touch VDDA, it is wiring
    capacitance, or it is a fet with both diffusions (an end dummy) or only its gate or
    body on VDDA. An element on VDDA that fits no group raises.
    """
    if words[0].startswith(("*", ".")):
        return None, words
    nets = element_nets(words)
    if supply not in nets:
        return None, words
    kind = words[0][0].lower()
    if kind == "c":
        return None, words
    if kind != "x" or not FET.fullmatch(instance_of(words) or ""):
        raise MeasureError(f"{words[0]} ({' '.join(positional(words))}) is on VDDA and fits no group")
    drain, _, source, _ = nets[:4]
    if (drain == supply) == (source == supply):
        return None, words
    far = source if drain == supply else drain
    group = classify(far)
    if group is None:
        raise MeasureError(f"{words[0]} runs from VDDA to {far} and fits no group")
    position = 1 if drain == supply else 3
    return group, [*words[:position], f"supply_{group}", *words[position + 1:]]


def split_array(text, cell="bagwin_array"):
    """The extracted array as {cell}_split, with one supply port per array group.

    Returns (subcircuit text, {group: devices}). Every device that leaves VDDA must fit
    a group, and every group must find a device.
    """
    if is_schematic(text, cell):
        raise MeasureError(f"{cell} is built from bagwin_cell instances, so it has no extracted devices to split")
    ports = subckt_ports(text, cell)
    if "vdda" not in ports:
        raise MeasureError(f"{cell} has no VDDA port")
    counts = dict.fromkeys(ARRAY_GROUPS, 0)
    lines, errors = [], []
    for words in subckt_lines(text, cell):
        try:
            group, words = split_element(words)
        except MeasureError as error:
            errors.append(str(error))
            continue
        if group:
            counts[group] += 1
        lines.append(" ".join(words))
    if errors:
        raise MeasureError(f"{len(errors)} devices of {cell} fit no group: " + "; ".join(errors[:5]))
    empty = [group for group, count in counts.items() if count == 0]
    if empty:
        raise MeasureError(f"no device of {cell} feeds {', '.join(empty)}")
    supplies = " ".join(f"supply_{group}" for group in ARRAY_GROUPS)
    body = "\n".join(lines)
    return f".subckt {cell}_split {' '.join(ports)} {supplies}\n{body}\n.ends {cell}_split\n", counts


# CORE WITH SPLIT SUPPLIES
def split_core(core_text, netlist_text, core="bagwin_core"):
    """The core as {core}_split, each block on its own supply port and the array on its groups' ports."""
    ports = subckt_ports(core_text, core)
    lines = []
    for words in subckt_lines(core_text, core):
        if words[0].startswith(("*", ".")):
            continue
        block = instance_of(words)
        nets = element_nets(words)
        if block is None:
            if "vdda" in nets:
                raise MeasureError(f"{words[0]} of {core} is on VDDA and fits no group")
            lines.append(" ".join(words))
            continue
        child = subckt_ports(netlist_text, block)
        if len(child) != len(nets):
            raise MeasureError(f"{words[0]} of {core} has {len(nets)} nets, {block} has {len(child)} ports")
        nodes = list(positional(words)[:-1])
        if "vdda" in child:
            if block not in BLOCK_GROUPS:
                raise MeasureError(f"{block} is on VDDA and fits no group")
            nodes[child.index("vdda")] = f"supply_{BLOCK_GROUPS[block]}"
        elif "vdda" in nets:
            raise MeasureError(f"{words[0]} of {core} ties VDDA to a port of {block} that is not its supply")
        if block == "bagwin_array":
            nodes += [f"supply_{group}" for group in ARRAY_GROUPS]
            block = "bagwin_array_split"
        lines.append(" ".join([words[0], *nodes, block]))
    supplies = " ".join(f"supply_{group}" for group in SUPPLIES)
    body = "\n".join(lines)
    return f".subckt {core}_split {' '.join(ports)} {supplies}\n{body}\n.ends {core}_split\n"


# DECK
def control_block():
    vectors = " ".join(["v(pu) v(boost) v(sample) v(compete) i(vdda)", *(f"i(vgroup_{group})" for group in SUPPLIES)])
    return (f"\n.control\nset num_threads=1\nsave {vectors}\ntran 2n {STOP:g}\nset wr_singlescale\n"
            f"set wr_vecnames\nwrdata {WAVES_FILE} {vectors}\n.endc\n.end\n")


def current_deck(template, includes, parameters):
    """The decide deck's stimulus with the split core, its ammeters and the reference on the bias supply."""
    if not CORE.search(template):
        raise MeasureError("the decide deck does not include bagwin_core")
    text = CORE.sub("", LISTED.sub("", template))
    text, count = re.subn(r"^(xreference\s+)VDDA\b", r"\1vdda_bias", text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise MeasureError(f"the decide deck has {count} references on VDDA, not one")
    found = INSTANCE.search(text)
    if not found:
        raise MeasureError("no bagwin_core instance in the decide deck")
    ports = re.sub(r"\n\+", " ", found.group(1)).split()
    sources = [f"vgroup_{group} VDDA vdda_{group} 0" for group in SUPPLIES]
    supplies = " ".join(f"vdda_{group}" for group in SUPPLIES)
    instance = "\n".join([*sources, f"xcore {' '.join(ports)} {supplies} bagwin_core_split"])
    text = text[:found.start()] + instance + text[found.end():]
    stimulus, found_control, _ = text.partition("\n.control")
    if not found_control:
        raise MeasureError("the decide deck has no control block")
    return loop_deck(with_includes(stimulus + control_block(), includes), parameters)


# PHASES
def phase_windows(t, pu, boost, sample, compete, threshold):
    """The five phases of one decision and the whole powered interval, each as (start, stop).

    Compete ends one window and the latch after it rises, where the sequencer powers the
    core down, because the bench keeps it high longer.
    """
    power_up = first_crossing(t, pu, threshold, +1)
    boost_end = first_crossing(t, boost, threshold, -1, after=power_up)
    sample_end = first_crossing(t, sample, threshold, -1, after=boost_end)
    compete_start = first_crossing(t, compete, threshold, +1, after=sample_end)
    sample_start = sample_end - SAMPLE_SPAN
    if sample_start <= boost_end:
        raise MeasureError(f"sampling at {sample_start:g} starts before boost ends at {boost_end:g}")
    end = compete_start + WINDOW + LATCH_SPAN
    edges = (power_up, boost_end, sample_start, sample_end, compete_start, end)
    windows = dict(zip(PHASES, zip(edges[:-1], edges[1:])))
    windows["powered"] = (power_up, end)
    return windows


def group_means(waves, vdd):
    """({row: {column: mean current in A}}, windows), with the remainder and the total of VDDA."""
    t = column(waves, "time")
    windows = phase_windows(t, column(waves, "v(pu)"), column(waves, "v(boost)"), column(waves, "v(sample)"),
                            column(waves, "v(compete)"), vdd / 2)
    currents = {group: column(waves, f"i(vgroup_{group})") for group in GROUPS}
    currents["total"] = -column(waves, "i(vdda)")
    currents["remainder"] = currents["total"] - sum(currents[group] for group in GROUPS)
    means = {row: {name: mean_between(t, currents[row], *span) for name, span in windows.items()} for row in ROWS}

    # Anything else on VDDA would land in the remainder unseen, so it must equal what the
    # array's devices left on VDDA draw.
    rest = mean_between(t, column(waves, "i(vgroup_array)"), *windows["powered"])
    if abs(means["remainder"]["powered"] - rest) > CLOSURE:
        raise MeasureError(f"remainder {means['remainder']['powered'] * 1e6:.4f} uA, but the array's devices "
                           f"on VDDA draw {rest * 1e6:.4f} uA")
    return means, windows


def read_means(path, vdd):
    return group_means(read_wrdata(path), vdd)


# TABLE
def table_text(means, windows, title):
    width = max(len(label) for label in LABELS.values()) + 2
    spans = ", ".join(f"{name} {start * 1e6:.3f} to {stop * 1e6:.3f}" for name, (start, stop) in windows.items())
    lines = [title, f"phases (us): {spans}", "", "group".ljust(width) + "".join(f"{name:>10}" for name in COLUMNS)]
    for row in ROWS:
        lines.append(LABELS[row].ljust(width) + "".join(f"{means[row][name] * 1e6:10.3f}" for name in COLUMNS))
    return "\n".join(lines) + "\n"


def figures(means):
    return [f"i_{row}_{name}_ua = {means[row][name] * 1e6:.4f}" for row in ROWS for name in COLUMNS]


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = netlist.read_text()

    # SPLIT NETLIST
    array, counts = split_array(text)
    core = split_core(CORE_FILE.read_text(), text)
    (folder / SPLIT_FILE).write_text(array + core)

    # RUN
    parameters = {}
    for name in ("pattern", "vwin", "step_mv"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            parameters[name] = float(value)
    deck = current_deck(DECK.read_text(), [header, netlist, folder / SPLIT_FILE], parameters)
    run_ngspice(folder, "current", deck)

    # TABLE
    means, windows = read_means(folder / WAVES_FILE, vdd)
    case = ", ".join(f"{name} {value:g}" for name, value in parameters.items())
    title = f"VDDA current by block and phase (uA), {os.environ.get('SIGNOFF_CORNER', 'corner unknown')}, {case}"
    table = table_text(means, windows, title)
    (folder / TABLE_FILE).write_text(table)
    print(table)
    print("devices per array group: " + ", ".join(f"{group} {count}" for group, count in counts.items()))
    print("\n".join(figures(means)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"current_table: {error}", file=sys.stderr)
        sys.exit(1)
