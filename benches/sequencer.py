import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.loop_wiring import with_includes
from measure.decide import code_at
from measure.waves import MeasureError, column, read_wrdata, value_at

WAVES = "sequencer.txt"

CASES = {1: "staggered", 2: "exact tie", 3: "near tie", 4: "pu falls in compete",
         5: "clock stopped", 6: "back to back"}

# TIMING
PERIOD = 100e-9
EDGE = 2e-9                # source edges, before the kit buffers
RESET_RELEASE = 350e-9
FIRST_RISE = 1.03e-6       # pu rises 30 ns after a rising clock edge
PU_HIGH = 3.5e-6
PU_LOW = 0.2e-6
DONE_EARLIEST = 3.0e-6
DONE_LATEST = 3.4e-6       # a decision takes 3.4 us at 10 MHz
AT_ONCE = 20e-9            # an asynchronous response has settled by then
BEFORE = 10e-9
SCORE_DELAY = 30e-9        # scores move this long after pu falls
SCORE_EDGE = 10e-9
TAIL = 0.5e-6              # run on after the last fall

# SCORES
VWIN = 1.15
STEP = 0.03
NEAR = 0.002


@dataclass(frozen=True)
class Width:
    """What the bench needs at one channel count, and the channels that each case uses."""
    deck: Path
    image: Path
    distance: tuple         # steps below the winner for the channels after it
    staggered_decks: int
    tie: tuple              # two channels at the same level
    near: tuple             # (lower, higher) 2 mV apart
    abort: tuple            # winners before and in the aborted decision
    stopped: tuple          # winners of the three stopped-clock decisions
    moved: tuple            # first and second winner back to back


# The runner-up always sits one step below, on the channel before the winner. A cascade
# puts channels 0-7 on its first core and 8-15 on its second, so its ties and moves cross
# between them, and its lowest score stays inside the 0.9 V end of the input range.
WIDTHS = {
    8: Width(deck=Path("benches/sequencer.sp"), image=Path("build/rtl/bagwin_seq.vvp"),
             distance=(0, 2, 4, 6, 7, 5, 3, 1), staggered_decks=1,
             tie=(2, 5), near=(5, 6), abort=(4, 0), stopped=(7, 3, 1), moved=(2, 5)),
    16: Width(deck=Path("benches/sequencer16.sp"), image=Path("build/rtl/bagwin_seq16.vvp"),
              distance=(0, 2, 4, 6, 8, 8, 8, 8, 8, 8, 8, 8, 7, 5, 3, 1), staggered_decks=2,
              tie=(3, 12), near=(6, 9), abort=(12, 0), stopped=(15, 3, 9), moved=(2, 13)),
}

CONTROLS = ("ana_pu", "ana_boost", "ana_sample", "ana_compete")

# A d_cosim that can't load its image only warns and runs on with its outputs unknown.
FAILED = r"^\s*Error|simulation interrupted|unable to open|mismatched XSPICE/co-simulator"


@dataclass
class Decision:
    case: int
    label: str
    rise: float
    fall: float
    scores: tuple
    accepted: tuple = ()        # (code, tie) pairs; empty where pu falls in compete
    clock_stop: tuple = None    # (start, restart) of the clock around the fall of pu
    next_rise: float = None

    @property
    def aborted(self):
        return not self.accepted

    def where(self):
        return f"case {self.case} ({CASES[self.case]}), {self.label}"


def staggered(winner, channels=8, vwin=VWIN):
    distance = WIDTHS[channels].distance
    levels = [0.0] * channels
    for offset, steps in enumerate(distance):
        levels[(winner + offset) % channels] = round(vwin - steps * STEP, 6)
    return tuple(levels)


def moved(levels, channel, level):
    levels = list(levels)
    levels[channel] = level
    return tuple(levels)


def won(winner):
    return ((1 << winner, 0),)


class Run:
    """Decisions of one deck, in order, each pu rise 30 ns after a rising clock edge."""

    def __init__(self):
        self.decisions = []
        self.rise = FIRST_RISE

    def add(self, case, label, scores, accepted, high=PU_HIGH, low=PU_LOW, stop=None, restart=None):
        fall = self.rise + high
        clock_stop = None if stop is None else (self.rise + stop, fall + restart)
        self.decisions.append(Decision(case, label, self.rise, fall, scores, accepted, clock_stop))
        self.rise = fall + low

    def close(self):
        for decision, following in zip(self.decisions, self.decisions[1:]):
            decision.next_rise = following.rise
        self.decisions[-1].next_rise = self.decisions[-1].fall + TAIL
        return self.decisions


def plan(channels=8):
    """The decisions of each deck. The decks run side by side, which cuts the wall time."""
    width = WIDTHS[channels]
    staggered_runs = [Run() for _ in range(width.staggered_decks)]
    other_run = Run()

    def scores(winner):
        return staggered(winner, channels)

    # STAGGERED
    share = channels // width.staggered_decks
    for winner in range(channels):
        staggered_runs[winner // share].add(1, f"winner {winner}", scores(winner), won(winner))

    # TIES
    # An exact tie latches both tied channels, or neither, and sets tie.
    low, high = width.tie
    other_run.add(2, f"channels {low} and {high} equal", moved(scores(high), low, VWIN),
                  ((1 << low | 1 << high, 1), (0, 1)))
    # A near tie may go either way or tie, but never to a zero code without tie.
    low, high = width.near
    other_run.add(3, f"channel {low} 2 mV below {high}", moved(scores(high), low, VWIN - NEAR),
                  ((1 << high, 0), (1 << low, 0), (1 << low | 1 << high, 1), (0, 1)))

    # ABORT
    # pu stays low until after the aborted decision would have copied its result.
    before, aborted = width.abort
    other_run.add(4, "decision before the abort", scores(before), won(before))
    other_run.add(4, "pu falls in compete", scores(aborted), (), high=2.5e-6, low=0.9e-6)

    # STOPPED CLOCK
    # The clock stops low after a falling edge and restarts on a rising edge.
    after_done, in_compete, again = width.stopped
    other_run.add(5, "clock stops after done", scores(after_done), won(after_done), low=0.4e-6,
                  stop=3.43e-6, restart=0.3e-6)
    other_run.add(5, "clock stops in compete", scores(in_compete), (), high=2.6e-6, low=1.4e-6,
                  stop=2.43e-6, restart=1.0e-6)
    other_run.add(5, "clock running again", scores(again), won(again))

    # BACK TO BACK
    first, second = width.moved
    other_run.add(6, "first winner", scores(first), won(first), low=PERIOD)
    other_run.add(6, "winner moved", scores(second), won(second))

    return [run.close() for run in staggered_runs] + [other_run.close()]


# STIMULUS
def clock_points(stops, end):
    points = [(0.0, "0")]
    for n in range(1, int(end / PERIOD)):
        start = n * PERIOD
        stop = start + PERIOD / 2 + EDGE
        if any(start < restart and stop > halt for halt, restart in stops):
            continue
        points += [(start, "0"), (start + EDGE, "{vddd}"), (start + PERIOD / 2, "{vddd}"), (stop, "0")]
    return points


def pu_points(decisions):
    points = [(0.0, "0")]
    for decision in decisions:
        points += [(decision.rise, "0"), (decision.rise + EDGE, "{vddd}"),
                   (decision.fall, "{vddd}"), (decision.fall + EDGE, "0")]
    return points


def score_points(decisions, channel):
    first = decisions[0].scores[channel]
    points = [(0.0, "0"), (50e-9, "0"), (50e-9 + SCORE_EDGE, f"{first:.6g}")]
    for before, after in zip(decisions, decisions[1:]):
        change = before.fall + SCORE_DELAY
        points += [(change, f"{before.scores[channel]:.6g}"),
                   (change + SCORE_EDGE, f"{after.scores[channel]:.6g}")]
    return points


def pwl(name, node, points):
    words = [f"{when:.6e} {value}" for when, value in points]
    lines = [" ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
    return f"{name} {node} 0 PWL(\n+ " + "\n+ ".join(lines) + ")\n"


def stimulus(decisions):
    channels = len(decisions[0].scores)
    end = decisions[-1].next_rise
    stops = [decision.clock_stop for decision in decisions if decision.clock_stop]
    text = f".csparam t_stop={end + PERIOD:.6e}\n"
    text += pwl("vclk", "clk_source", clock_points(stops, end))
    text += pwl("vrst", "rst_source", [(0.0, "0"), (RESET_RELEASE, "0"), (RESET_RELEASE + EDGE, "{vddd}")])
    text += pwl("vpu", "pu_source", pu_points(decisions))
    for channel in range(channels):
        text += pwl(f"vscore{channel}", f"score{channel}", score_points(decisions, channel))
    return text


# CHECKS
class Reader:
    """Logic levels of the bench's digital outputs."""

    def __init__(self, waves, threshold, channels):
        self.t = column(waves, "time")
        self.threshold = threshold
        self.channels = channels
        self.levels = {name: column(waves, f"v({name})") for name in ("pu", "done", "tie") + CONTROLS}
        self.codes = [column(waves, f"v(code{k})") for k in range(channels)]

    def high(self, name, when):
        return value_at(self.t, self.levels[name], when) > self.threshold

    def low_over(self, name, start, stop):
        y = self.levels[name]
        inside = (self.t > start) & (self.t < stop)
        ends = [value_at(self.t, y, start), value_at(self.t, y, stop)]
        return max(ends + list(y[inside])) < self.threshold

    def result(self, when):
        return code_at(self.t, self.codes, when, self.threshold), int(self.high("tie", when))


def shown(result, channels):
    code, tie = result
    return f"code {code:0{channels}b} tie {tie}"


def check_decision(reader, decision, kept):
    """(passed, what) for each check of one decision, and the result that it leaves.

    kept is the result read before the decision, which an abort must keep.
    """
    checks = []
    rise, fall = decision.rise, decision.fall

    def show(result):
        return shown(result, reader.channels)

    if decision.aborted:
        in_compete = reader.high("ana_pu", fall - BEFORE) and reader.high("ana_compete", fall - BEFORE)
        checks.append((in_compete, "pu did not fall in compete"))
        checks.append((reader.low_over("done", rise, fall), "done rose in an aborted decision"))
        after = reader.result(decision.next_rise - BEFORE)
        checks.append((after == kept, f"{show(after)} after the abort, {show(kept)} before it"))
    else:
        checks.append((reader.low_over("done", rise, rise + DONE_EARLIEST),
                       f"done high within {DONE_EARLIEST * 1e6:.1f} us of pu rising"))
        checks.append((reader.high("done", rise + DONE_LATEST),
                       f"done not high {DONE_LATEST * 1e6:.1f} us after pu rose"))
        first = reader.result(rise + DONE_LATEST)
        wanted = " or ".join(show(result) for result in decision.accepted)
        checks.append((first in decision.accepted, f"{show(first)}, expected {wanted}"))
        last = reader.result(fall - BEFORE)
        checks.append((last == first and reader.high("done", fall - BEFORE),
                       f"{show(last)} and done {int(reader.high('done', fall - BEFORE))} just before pu fell"))
        checks.append((not reader.high("ana_pu", rise + DONE_LATEST), "core still powered after the decision"))
        kept = last

    # POWER-DOWN
    # Every control and done follow pu at once, with or without the clock.
    for name in CONTROLS + ("done",):
        if reader.high(name, fall + AT_ONCE):
            checks.append((False, f"{name} high {AT_ONCE * 1e9:.0f} ns after pu fell"))
        else:
            checks.append((reader.low_over(name, fall + AT_ONCE, decision.next_rise), f"{name} rose while pu was low"))
    return checks, kept


def check_run(waves, decisions, threshold, table):
    """Failure lines of one deck's run. Each case's row in table gains [decisions, checks, failures]."""
    reader = Reader(waves, threshold, len(decisions[0].scores))
    if reader.t[-1] < decisions[-1].next_rise:
        raise MeasureError(f"the run ends at {reader.t[-1]:g}, before its last check")
    for decision in decisions:
        if not reader.high("pu", decision.rise + 0.1e-6) or reader.high("pu", decision.fall + AT_ONCE):
            raise MeasureError(f"{decision.where()}: pu does not follow the plan")

    failures = []
    kept = reader.result(decisions[0].rise - BEFORE)
    for decision in decisions:
        checks, kept = check_decision(reader, decision, kept)
        misses = [what for passed, what in checks if not passed]
        row = table[decision.case]
        row[0] += 1
        row[1] += len(checks)
        row[2] += len(misses)
        failures += [f"FAIL {decision.where()}: {what}" for what in misses]
    return failures


def check(all_waves, runs, threshold):
    """Return (failures, table) over every run, table giving [decisions, checks, failures] by case."""
    table = {case: [0, 0, 0] for case in CASES}
    failures = []
    for waves, decisions in zip(all_waves, runs, strict=True):
        failures += check_run(waves, decisions, threshold, table)
    return failures, table


def report(failures, table):
    lines = list(failures)
    lines.append("case  name                 decisions  checks  failures")
    for case, (count, checks, misses) in table.items():
        lines.append(f"{case:<5} {CASES[case]:<20} {count:>9} {checks:>7} {misses:>9}")
    lines.append(f"checks = {sum(row[1] for row in table.values())}")
    lines.append(f"failures = {len(failures)}")
    return lines


# RUN
def deck(template, header, netlist, root):
    return with_includes(template, [header, netlist]).replace("$ROOT", root)


def failed(returncode, output):
    return returncode != 0 or re.search(FAILED, output, re.MULTILINE | re.IGNORECASE) is not None


def simulate(folders, runs, header, netlist, width):
    """Run one deck per folder side by side, and return their waveforms."""
    if not width.image.is_file():
        raise MeasureError(f"no {width.image}: run make rtl")
    text = deck(width.deck.read_text(), header, netlist, str(Path.cwd()))
    jobs = []
    for folder, decisions in zip(folders, runs):
        folder.mkdir(exist_ok=True)
        (folder / "stimulus.spice").write_text(stimulus(decisions))
        (folder / width.deck.name).write_text(text)
        shutil.copyfile(width.image, folder / width.image.name)
        with open(folder / "sequencer.log", "w") as log:
            jobs.append((folder, subprocess.Popen(["ngspice", "-b", width.deck.name], cwd=folder,
                                                  stdout=log, stderr=subprocess.STDOUT)))
    for folder, job in jobs:
        job.wait()
    for folder, job in jobs:
        if failed(job.returncode, (folder / "sequencer.log").read_text()):
            raise MeasureError(f"ngspice failed, see {folder / 'sequencer.log'}")
    return [read_wrdata(folder / WAVES) for folder in folders]


def main():
    parser = argparse.ArgumentParser(description="Sequencer bench in d_cosim around the core model.")
    parser.add_argument("--channels", type=int, choices=sorted(WIDTHS), default=8)
    channels = parser.parse_args().channels

    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_VDDD"]) / 2
    runs = plan(channels)
    folders = [folder / f"run{index + 1}" for index in range(len(runs))]
    all_waves = simulate(folders, runs, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         WIDTHS[channels])
    for line in report(*check(all_waves, runs, threshold)):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
