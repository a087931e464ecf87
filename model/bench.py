import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.loop_wiring import extracted_core, loop_deck, with_includes
from measure import decide
from measure.waves import MeasureError, column, first_crossing, read_wrdata
from model import fit, netlist

BLOCKS = Path("benches/model")
DECIDE = Path("benches/decide.sp")
VWIN = 1.4

# Includes of the blocks that $SIGNOFF_NETLIST holds, the extracted core among them, and
# of the core that the model replaces
LISTED = re.compile(r"^\.include\s+\$ROOT/(spice/bagwin_(array|core)\.spice|build/xschem/\S+\.spice)\s*\n",
                    re.IGNORECASE | re.MULTILINE)
CORE = re.compile(r"^\.include\s+\$ROOT/spice/bagwin_core\.spice\s*\n", re.IGNORECASE | re.MULTILINE)
INSTANCE = re.compile(r"^xcore\s((?:.*\n\+.*)*.*)\bbagwin_core\s*$", re.IGNORECASE | re.MULTILINE)
CORES = re.compile(r"^x(?P<name>core\w*)\s(?P<ports>(?:.*\n\+.*)*.*)\bbagwin_core\s*$", re.IGNORECASE | re.MULTILINE)

# Vectors that measure/decide.py reads
COLUMNS = ("v(compete) v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7) "
           "v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7)")


def control_block(columns, analysis, waves):
    """A control block that runs analysis and writes columns into the file waves."""
    return (f"\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave {columns}\n{analysis}\n"
            f"wrdata {waves} {columns}\n.endc\n.end\n")


MODEL_CONTROL = control_block(COLUMNS, "tran 2n 3.95u", "decide.txt")

# Order in which the parameters are printed, as the model names them
PARAMETERS = ("sample_resistance", "hold_capacitance", "preset_resistance", "buffer_gain", "buffer_shift",
              "ota_full_current", "ota_slope", "ota_centre", "rail_width",
              "g_capacitance", "comp_resistance", "comp_capacitance", "clamp_resistance",
              "mf_current", "mf_threshold", "mf_slope", "mf_body", "sink_current", "sink_width", "com_capacitance",
              "hold_resistance", "squarer_threshold", "squarer_load", "squarer_weak", "squarer_trip_slope",
              "squarer_pull_slope", "squarer_capacitance", "output_threshold", "output_resistance",
              "bias_time", "bias_resistance", "active_current", "down_current")


def run_ngspice(folder, name, text):
    """Write and run one deck in folder; any error or failed measurement fails the bench."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|\bfailed\b|simulation\(s\) aborted", log,
                                           re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}, see {folder / name}.log")


def block_deck(name, includes, parameters):
    return loop_deck(with_includes((BLOCKS / f"{name}.sp").read_text(), includes), parameters)


def transistor_deck(template, includes, parameters, flat=False):
    """The decide deck on the listed blocks; flat names its probes into the array as the extracted core does."""
    text = LISTED.sub("", template)
    if flat:
        text = re.sub(r"\b(xcore\w*)\.xarray\.", r"\1.xarray_", text, flags=re.IGNORECASE)
    return loop_deck(with_includes(text, includes), parameters)


def model_deck(template, includes, parameters, values, control=MODEL_CONTROL):
    """The deck's stimulus with the model in place of each bagwin_core; xcore_a becomes ncore_a."""
    text = CORE.sub("", LISTED.sub("", template))
    found = list(CORES.finditer(text))
    if not found:
        raise MeasureError("no bagwin_core instance in the deck")
    for instance in reversed(found):
        ports = re.sub(r"\n\+", " ", instance.group("ports")).split()
        if len(ports) != 24:
            raise MeasureError(f"the core instance x{instance.group('name')} has {len(ports)} ports, bagwin_wta has 24")
        card = f"n{instance.group('name')} {' '.join(ports)} wta"
        text = text[:instance.start()] + card + text[instance.end():]
    card = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    stimulus, found_control, _ = text.partition("\n.control")
    if not found_control:
        raise MeasureError("the deck has no control block")
    return loop_deck(with_includes(f"{stimulus}\n.model wta bagwin_wta {card}{control}", includes), parameters)


def decision_time(path, vdd, channels=netlist.CELLS):
    """Decision time from the hot and score columns of channels 0 to channels - 1 in one wrdata file."""
    waves = read_wrdata(path)
    hots = [column(waves, f"v(hot{k})") for k in range(channels)]
    scores = [column(waves, f"v(score{k})") for k in range(channels)]
    correct, t_decide = decide.decision(column(waves, "time"), hots, column(waves, "v(compete)"), scores, vdd)
    if not correct:
        raise MeasureError(f"wrong winner in {path}")
    return t_decide


# FIT
def fit_blocks(folder, vdd, com_wiring):
    values = {}
    temperature = float(os.environ["SIGNOFF_TEMP"])

    def dc(name):
        return read_wrdata(folder / "dc" / f"{name}.txt")

    # Buffer over the score range
    waves = dc("buffer")
    inside = (waves["v-sweep"] >= 0.9 - 1e-9) & (waves["v-sweep"] <= 1.4 + 1e-9)
    gain, intercept = fit.fit_line(waves["v-sweep"][inside], column(waves, "v(vb)")[inside])
    values["buffer_gain"], values["buffer_shift"] = gain, -intercept

    # OTA
    waves = dc("ota")
    difference = column(waves, "v(inp)") - waves["v-sweep"]
    full, slope, centre = fit.fit_tanh(difference, column(waves, "i(vg)"))
    values.update(ota_full_current=full, ota_slope=slope, ota_centre=centre)
    below, level, above = dc("range_below"), dc("range_level"), dc("range_above")
    widths = [fit.fit_rail(below["v-sweep"], column(below, "i(vg)"), full, vdd),
              fit.fit_rail(above["v-sweep"], column(above, "i(vg)"), -full, vdd)]
    values["rail_width"] = float(np.mean(widths))
    values["clamp_resistance"] = fit.resistance(dc("clamp")["v-sweep"], -column(dc("clamp"), "i(vg)"))
    values["sample_resistance"] = fit.resistance(dc("gate")["v-sweep"], -column(dc("gate"), "i(vgate_out)"))
    values["preset_resistance"] = fit.resistance(dc("preset")["v-sweep"], -column(dc("preset"), "i(vgate_g)"))

    # Follower device, its current less the buffer's at g = 0
    gates, sources, currents = [], [], []
    for waves in (below, level, above):
        supply = -column(waves, "i(vdd_follower)")
        gates.append(waves["v-sweep"])
        sources.append(column(waves, "v(vcom)"))
        currents.append(supply - supply[0])
    values["mf_current"], values["mf_threshold"], values["mf_slope"], values["mf_body"] = fit.fit_ekv(
        np.concatenate(gates), np.concatenate(sources), np.concatenate(currents),
        temperature=temperature)

    # Shared node sink, eight shares
    waves = dc("sink")
    share, width = fit.fit_sink(waves["v-sweep"], -column(waves, "i(vcom_force)"))
    values["sink_current"], values["sink_width"] = netlist.CELLS * share, width
    waves = dc("powerdown")
    held = fit.resistance(waves["v-sweep"], -column(waves, "i(vcom_force)"))
    values["hold_resistance"] = held / netlist.CELLS

    # Squarer
    load = -column(dc("squarer_load"), "i(vdd_cell)")[-1]
    waves = dc("squarer")
    squarer = fit.fit_squarer(waves["v-sweep"], column(waves, "v(hot)"), -column(waves, "i(vdd_cell)"), vdd, load)
    (values["squarer_threshold"], values["squarer_load"], values["squarer_weak"], values["squarer_trip_slope"],
     values["squarer_pull_slope"]) = squarer
    waves = dc("squarer_fine")
    values["output_threshold"] = fit.output_threshold(column(waves, "v(xsquarer.g_b)"), column(waves, "v(hot)"), vdd)
    low, high = dc("drive_low"), dc("drive_high")
    values["output_resistance"] = 0.5 * (fit.resistance(low["v-sweep"], -column(low, "i(vdrive_hot)"))
                                         + fit.resistance(high["v-sweep"], -column(high, "i(vdrive_hot)")))

    # Supply: bias and control once, a losing cell eight times, Mf off
    waves = dc("supply")
    cell = -sum(column(waves, name)[0] for name in ("i(vdd_cell)", "i(vdd_follower)", "i(vdd_ota)"))
    values["active_current"] = -column(waves, "i(vdda)")[0] + netlist.CELLS * cell
    values["bias_resistance"] = column(waves, "v(ibias)")[0] / -column(waves, "i(vdd_reference)")[0]
    waves = dc("powerdown")
    cell = -sum(column(waves, name)[0] for name in ("i(vdd_cell)", "i(vdd_follower)", "i(vdd_ota)"))
    values["down_current"] = max(-column(waves, "i(vdda)")[0] + netlist.CELLS * cell, 0.0)

    # Capacitances: g with its series RC at three levels, a loser's share of vcom, vh
    fits = []
    for k in range(3):
        waves = read_wrdata(folder / "ac" / f"g{k}.txt")
        fits.append(fit.fit_series_rc(waves["frequency"], column(waves, "real(admittance)"),
                                      column(waves, "imag(admittance)")))
    values["g_capacitance"], values["comp_resistance"], values["comp_capacitance"] = np.mean(fits, axis=0)
    waves = read_wrdata(folder / "ac" / "vcom.txt")
    share = fit.capacitance(waves["frequency"], column(waves, "real(admittance)"),
                            column(waves, "imag(admittance)"))
    values["com_capacitance"] = netlist.CELLS * share + com_wiring
    waves = read_wrdata(folder / "ac" / "vh.txt")
    values["hold_capacitance"] = fit.capacitance(waves["frequency"], column(waves, "real(admittance)"),
                                                 column(waves, "imag(admittance)"))

    # Time response: bias after pu, squarer on a falling g
    waves = read_wrdata(folder / "tran" / "tran.txt")
    t = waves["time"]
    pu_edge = first_crossing(t, column(waves, "v(pu)"), 0.5 * vdd, +1)
    compete_edge = first_crossing(t, column(waves, "v(compete)"), 0.5 * vdd, +1)
    before = t < compete_edge - 20e-9
    values["bias_time"] = fit.rise_time(t[before], -column(waves, "i(vdd_ota)")[before], pu_edge)
    ramp, ramp_hot = column(waves, "v(ramp_g)"), column(waves, "v(ramp_hot)")
    values["squarer_capacitance"] = fit.fit_squarer_capacitance(t, ramp, ramp_hot, vdd, values["output_threshold"],
                                                                squarer, temperature=temperature)

    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return {name: float(values[name]) for name in PARAMETERS}


def ota_start(folder, vdd):
    """(delay, rise) of the OTA's output current after compete.

    The model has no start term, because the mirrors are biased before compete and the
    output current follows it within a few ns. The figures are printed to show that.
    """
    waves = read_wrdata(folder / "tran.txt")
    t = waves["time"]
    edge = first_crossing(t, column(waves, "v(compete)"), 0.5 * vdd, +1)
    return fit.start_delay(t, column(waves, "i(vg)"), edge)


def print_agreement(t_model, t_transistor):
    """The model's decision time against the transistors', as the agreement rows read it."""
    print(f"t_decide_error_pct = {100 * abs(t_model - t_transistor) / t_transistor:.2f}")
    print(f"t_model_us = {t_model * 1e6:.4f}")
    print(f"t_transistor_us = {t_transistor * 1e6:.4f}")


def fit_corner(folder, header, source, vdd):
    """Model parameters from the block benches at the corner, with the drawn wiring of source.

    Returns (values, (start, rise)) with the OTA's start after compete.
    """
    # WIRING
    text = source.read_text()
    drawn = netlist.split(text)
    leaves = folder / "leaves.spice"
    leaves.write_text(netlist.wired_leaves(text, drawn))
    wiring = {f"wire_{net}": drawn.cell.get(net, 0.0) for net in netlist.CELL_NETS}

    # BLOCK BENCHES
    includes = [header, leaves]
    for name in ("dc", "ac", "tran"):
        (folder / name).mkdir(exist_ok=True)
    run_ngspice(folder / "dc", "dc", block_deck("cell_dc", includes, wiring))
    buffer = read_wrdata(folder / "dc" / "buffer.txt")
    inp_level = float(np.interp(1.4, buffer["v-sweep"], column(buffer, "v(vb)")))
    loser = {**wiring, "inp_level": inp_level, "vcom_level": inp_level + 0.025}
    run_ngspice(folder / "ac", "ac", block_deck("cell_ac", includes, loser))
    run_ngspice(folder / "tran", "tran", block_deck("cell_tran", includes, {**wiring, "inp_level": inp_level}))
    return fit_blocks(folder, vdd, drawn.com()), ota_start(folder / "tran", vdd)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    source = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    values, (start, rise) = fit_corner(folder, header, source, vdd)

    # DECISIONS
    template = DECIDE.read_text()
    for name in ("model", "transistor"):
        (folder / name).mkdir(exist_ok=True)
    run_ngspice(folder / "model", "decide", model_deck(template, [header, source], {"vwin": VWIN}, values))
    t_model = decision_time(folder / "model" / "decide.txt", vdd)
    run_ngspice(folder / "transistor", "decide",
                transistor_deck(template, [header, source], {"vwin": VWIN}, flat=extracted_core(source.read_text())))
    t_transistor = decision_time(folder / "transistor" / "decide.txt", vdd)

    print_agreement(t_model, t_transistor)
    print(f"ota_start_ns = {start * 1e9:.2f}")
    print(f"ota_rise_ns = {rise * 1e9:.2f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
