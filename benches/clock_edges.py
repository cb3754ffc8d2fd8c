import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from waveform import MeasurementError, crossings, read_table

SETTINGS = ("receiver", "trims", "fine")
MATCH = 50e-9
RUNT = 10e-9
# a trip decided within the trip comparator's delay of a realigning edge may be kept or cancelled,
# so an expected rise less than this before the next rising DATA edge may appear or not
OPTIONAL = 50e-9


@dataclass
class Plan:
    supply: float
    stop: float
    windows: list


@dataclass
class Verdict:
    wrong: int = 0
    events: int = 0
    unreached: int = 0
    stopped: float = float("nan")
    period: float = float("nan")
    latency: float = float("nan")
    starts: list = field(default_factory=list)
    reference: list = field(default_factory=list)
    faults: list = field(default_factory=list)


def read_plan(path):
    """Supply, stop time and one label for each window that a rising DATA edge opens."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    values, windows = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "window" and len(words) > 1:
            windows.append(" ".join(words[1:]))
            continue
        if words[0] not in ("supply", "stop") or len(words) != 2 or words[0] in values:
            raise MeasurementError(f"{path}:{number}: unreadable line '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number '{words[1]}'") from None
    if set(values) != {"supply", "stop"} or not (values["supply"] > 0 and values["stop"] > 0):
        raise MeasurementError(f"{path} needs one positive supply and one positive stop")
    if len(windows) < 3 or windows[:2] != ["start", "reference"]:
        raise MeasurementError(f"{path} needs the start and reference windows and an event after them")
    return Plan(values["supply"], values["stop"], windows)


def clock_rises(time, clk, level):
    """Rising CLK crossings, split into full pulses and runts; a pulse still high at the end is full."""
    rises = np.array(crossings(time, clk, level, rising=True))
    falls = np.array(crossings(time, clk, level, rising=False))
    following = np.searchsorted(falls, rises)
    width = np.full(rises.shape, np.inf)
    ended = following < falls.size
    width[ended] = falls[following[ended]] - rises[ended]
    return rises[width >= RUNT], rises[width < RUNT]


def expected_rises(starts, ends, latencies, period):
    """Expected CLK rises as (time, optional), a window's latency and then one period apart in each window."""
    found = []
    for start, end, latency in zip(starts, ends, latencies):
        moment = start + latency
        while moment < end:
            found.append((moment, moment > end - OPTIONAL))
            moment += period
    return found


def match(expected, observed):
    """Required expected rises with no observed rise within MATCH, and observed rises left unmatched."""
    free = sorted(observed)
    missing = []
    for moment, optional in expected:
        near = [rise for rise in free if abs(rise - moment) <= MATCH]
        if near:
            free.remove(min(near, key=lambda rise: abs(rise - moment)))
        elif not optional:
            missing.append(moment)
    return missing, free


def judge(table, plan):
    """Wrong CLK rises of one transient, expected from the latency and period of its own reference window,
    which follows a clean realigning edge."""
    for name in ("time", "v(data)", "v(clk)"):
        if name not in table:
            raise MeasurementError(f"the waveform holds no {name}")
    time, data, clk = table["time"], table["v(data)"], table["v(clk)"]
    level = plan.supply / 2
    edges = np.array(crossings(time, data, level, rising=True))
    planned = len(plan.windows)
    finished = time[-1] >= plan.stop - 1e-9
    if edges.size > planned or (finished and edges.size != planned):
        raise MeasurementError(f"the waveform holds {edges.size} rising DATA edges and the plan {planned}")

    # each window ends at the next rising edge, the last one at the stop
    ends = list(edges[1:]) + ([plan.stop] if finished else [])
    verdict = Verdict(starts=list(edges[: len(ends)]))

    # a stopped transient counts each window it did not finish
    if not finished:
        verdict.stopped = time[-1]
        verdict.unreached = planned - len(ends)
        verdict.wrong = verdict.unreached
    # a stop before the reference window ends leaves nothing to judge by, and every window counts
    if len(ends) < 2:
        verdict.unreached = verdict.wrong = planned
        return verdict

    full, runts = clock_rises(time, clk, level)
    full, runts = full[full < ends[-1]], runts[runts < ends[-1]]
    reference = full[(full >= edges[1]) & (full < ends[1])]
    if reference.size < 3:
        raise MeasurementError(f"the reference window holds {reference.size} CLK rises, fewer than three")
    verdict.reference = list(reference)
    verdict.latency = reference[0] - edges[1]
    verdict.period = (reference[-1] - reference[0]) / (reference.size - 1)

    # the start from idle has a latency of its own, because the oscillator's bias comes up with it,
    # so its first rise sets it and only the later ones are checked
    started = full[(full >= edges[0]) & (full < ends[0])]
    latencies = [started[0] - edges[0] if started.size else verdict.latency] + [verdict.latency] * (len(ends) - 1)

    # a runt counts once and matches no expected rise
    missing, extra = match(expected_rises(verdict.starts, ends, latencies, verdict.period), full)
    verdict.faults = sorted(
        [(moment, "missing") for moment in missing]
        + [(moment, "extra") for moment in extra]
        + [(moment, "runt") for moment in runts]
    )
    verdict.wrong += len(verdict.faults)
    verdict.events = len(ends) - 2
    return verdict


def window_label(moment, verdict, plan):
    index = int(np.searchsorted(verdict.starts, moment, side="right")) - 1
    if index < 0:
        return "before the first rising DATA edge"
    place = (moment - verdict.starts[index]) / verdict.period
    return f"window {index} ({plan.windows[index]}), {place:.3f} periods after its rising DATA edge"


def report(setting, verdict, plan):
    lines = []
    if verdict.reference:
        intervals = ", ".join(f"{interval * 1e6:.4f}" for interval in np.diff(verdict.reference))
        lines.append(f"{setting}: reference CLK rises {len(verdict.reference)}, intervals {intervals} us")
    lines += [f"{setting}: {kind} rise at {moment * 1e6:.4f} us, {window_label(moment, verdict, plan)}"
              for moment, kind in verdict.faults]
    if verdict.unreached:
        index = len(plan.windows) - verdict.unreached
        lines.append(f"{setting}: transient stopped at {verdict.stopped * 1e6:.4f} us in window {index} "
                     f"({plan.windows[index]}), {verdict.unreached} windows not finished")
    return lines


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("clock_edges: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        plan = read_plan(folder / "clock_edges_plan.txt")
        verdicts = {setting: judge(read_table(folder / f"clock_edges_{setting}.txt"), plan) for setting in SETTINGS}
    except MeasurementError as error:
        print(f"clock_edges: {error}", file=sys.stderr)
        return 1

    for setting, verdict in verdicts.items():
        print("\n".join(report(setting, verdict, plan)))
    for setting, verdict in verdicts.items():
        print(f"wrong_clock_edges_{setting} = {verdict.wrong}")
        print(f"events_checked_{setting} = {verdict.events}")
        if np.isfinite(verdict.period):
            print(f"period_us_{setting} = {verdict.period * 1e6:.6g}")
            print(f"latency_ui_{setting} = {verdict.latency / verdict.period:.6g}")
    print(f"wrong_clock_edges = {sum(verdict.wrong for verdict in verdicts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
