import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = "ihp-sg13g2/correlator/base"
CORNERS = ("slow", "fast")

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^violation type: \S", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
TIME_UNIT = re.compile(r"^\s*time 1ns\s*$", re.MULTILINE)
READ_SDC = re.compile(r"^read_sdc (\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay", "-cell_check"}


class FlowError(Exception):
    pass


def route_violations(log, report):
    """Violations left after detailed routing: DRC markers and antenna nets.

    log is the detailed-route log and report its DRC report, whose entries
    must agree with the router's last count."""
    if DRC_DONE not in log:
        raise FlowError("the detailed-route log never reports a finished routing")
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    drc = int(counts[-1])
    entries = len(DRC_ENTRY.findall(report))
    if entries != drc:
        raise FlowError(f"the DRC report lists {entries} violations, the log {drc}")
    antennas = ANTENNA_COUNT.findall(log.split(DRC_DONE)[-1])
    if not antennas:
        raise FlowError("the detailed-route log has no antenna check after routing")
    return drc + int(antennas[-1])


def worst_slack(report, corner, delay):
    """Least slack in ns among the paths of one report_checks report.

    The report starts with report_units. Each path must name the expected
    corner and path type, and end in one readable slack line."""
    if not TIME_UNIT.search(report):
        raise FlowError(f"the {corner} {delay} report does not state its time unit as 1ns")
    paths = report.split("Startpoint:")[1:]
    if not paths:
        raise FlowError(f"no path in the {corner} {delay} report")
    worst = None
    for path in paths:
        if f"Corner: {corner}\n" not in path:
            raise FlowError(f"a path in the {corner} {delay} report is not at corner {corner}")
        if f"Path Type: {delay}\n" not in path:
            raise FlowError(f"a path in the {corner} {delay} report is not of type {delay}")
        slacks = [SLACK_LINE.match(line) for line in path.splitlines() if "slack (" in line]
        if len(slacks) != 1 or slacks[0] is None:
            raise FlowError(f"a path in the {corner} {delay} report has no readable slack")
        text, verdict = slacks[0].groups()
        if text.startswith("-") != (verdict == "VIOLATED"):
            raise FlowError(f"slack {text} in the {corner} {delay} report is marked {verdict}")
        value = float(text)
        # a miss that rounds to zero must not pass a limit of zero
        if verdict == "VIOLATED" and value == 0:
            value = -10 ** -(len(text.partition(".")[2]) or 0)
        worst = value if worst is None else min(worst, value)
    return worst


def corner_slacks(reports):
    """Worst setup and hold slack over the corners, from {(corner, delay): text}."""
    setup = min(worst_slack(reports[corner, "max"], corner, "max") for corner in CORNERS)
    hold = min(worst_slack(reports[corner, "min"], corner, "min") for corner in CORNERS)
    return setup, hold


def derate_pct(sdc):
    """Least on-chip-variation derate in percent, from the set_timing_derate lines of an SDC.

    Early and late derates must each cover cell and net delays on clock and
    data paths, rising and falling. Derates on single objects count too."""
    covered = {}
    least = None
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        position = next((index for index, word in enumerate(words) if NUMBER.fullmatch(word)), None)
        flags = set(words[1:position])
        sides = flags & {"-early", "-late"}
        if position is None or not flags <= DERATE_FLAGS or len(sides) != 1:
            raise FlowError(f"unreadable derate: {line.strip()}")
        if "-cell_check" in flags:
            continue
        side = sides.pop()
        factor = float(words[position])
        margin = (1 - factor if side == "-early" else factor - 1) * 100
        least = margin if least is None else min(least, margin)
        if words[position + 1:]:
            continue
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        paths = flags & {"-clock", "-data"} or {"-clock", "-data"}
        edges = flags & {"-rise", "-fall"} or {"-rise", "-fall"}
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    covered[side, kind, path, edge] = margin
    needed = {(side, kind, path, edge) for side in ("-early", "-late")
              for kind in ("-cell_delay", "-net_delay") for path in ("-clock", "-data")
              for edge in ("-rise", "-fall")}
    missing = sorted(needed - set(covered))
    if missing:
        raise FlowError(f"no derate for {len(missing)} of the {len(needed)} delay kinds, "
                        f"such as {' '.join(missing[0])}")
    return min(least, min(covered.values()))


def read(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise FlowError(f"can't read {path}: {problem.strerror}") from None


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    setup, hold = corner_slacks({(corner, delay): read(reports / f"6_final_{corner}_{delay}.rpt")
                                 for corner in CORNERS for delay in ("max", "min")})
    used = READ_SDC.findall(read(logs / "6_report.log"))
    if len(used) != 1:
        raise FlowError(f"the final report read {len(used)} SDC files, expected one")
    derate = derate_pct(read(used[0]))
    return violations, setup, hold, derate


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"

    started = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["flow/run.sh", str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        print(f"flow bench did not complete: the flow failed with exit code {result.returncode}, see {log}",
              file=sys.stderr)
        return 1

    try:
        violations, setup, hold, derate = figures(work)
    except FlowError as problem:
        print(f"flow bench did not complete: {problem}", file=sys.stderr)
        return 1

    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"derate_pct = {round(derate, 6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
