import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/correlator.sv"]
BENCH = "benches/correlator_tb.sv"
RESET_BENCH = "benches/correlator_reset_tb.sv"

CASE_LINE = re.compile(r"CASE (\S+) (\d+) (\d+)")
TOTAL_LINE = re.compile(r"TOTAL (\d+) (\d+)")
UNKNOWN_LINE = re.compile(r"UNKNOWN (\d+) (\d+)")


class BenchError(Exception):
    pass


def parse_bench(text):
    """Return {case: failures} from a bench log, after checking its totals."""
    if "TIMEOUT" in text:
        raise BenchError("bench hit its watchdog")
    cases = {}
    totals = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("CASE"):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"unreadable case line: {line!r}")
            name, checks, failures = match.group(1), int(match.group(2)), int(match.group(3))
            if name in cases:
                raise BenchError(f"case {name} reported twice")
            if checks == 0:
                raise BenchError(f"case {name} compared nothing")
            cases[name] = failures
        elif line.startswith("TOTAL"):
            match = TOTAL_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"unreadable total line: {line!r}")
            totals.append((int(match.group(1)), int(match.group(2))))
    if not cases:
        raise BenchError("no case ran")
    if len(totals) != 1:
        raise BenchError(f"expected one total line, found {len(totals)}")
    count, failures = totals[0]
    if count != len(cases) or failures != sum(cases.values()):
        raise BenchError(f"total {count} {failures} disagrees with the case lines")
    return cases


def parse_reset(text):
    """Return the number of unknown outputs seen by the reset test."""
    found = [UNKNOWN_LINE.fullmatch(line.strip()) for line in text.splitlines()
             if line.strip().startswith("UNKNOWN")]
    if len(found) != 1 or found[0] is None:
        raise BenchError("expected one readable UNKNOWN line")
    unknown, checks = int(found[0].group(1)), int(found[0].group(2))
    if checks == 0 or unknown > 2 * checks:
        raise BenchError(f"implausible reset count {unknown} of {checks} checks")
    return unknown


def run(command, log, cwd=ROOT):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return Path(log).read_text()


def icarus(work, top, files, name):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), *files], work / f"{name}_build.log")
    return run(["vvp", "-n", str(image)], work / f"{name}.log")


def verilator(work, top, files, name):
    build = work / name
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--timescale", "1ns/1ps",
         "--top-module", top, "--Mdir", str(build), *files], work / f"{name}_build.log")
    return run([str(build / f"V{top}")], work / f"{name}.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = RTL + [BENCH]

    try:
        icarus_cases = parse_bench(icarus(work, "correlator_tb", sources, "bench_icarus"))
        verilator_cases = parse_bench(verilator(work, "correlator_tb", sources, "bench_verilator"))
        unknown = parse_reset(icarus(work, "correlator_reset_tb", RTL + [RESET_BENCH], "reset_icarus"))
    except (BenchError, OSError) as problem:
        print(f"logic bench did not complete: {problem}", file=sys.stderr)
        return 1

    if set(icarus_cases) != set(verilator_cases):
        print("logic bench did not complete: the simulators ran different cases", file=sys.stderr)
        return 1

    for simulator, cases in (("icarus", icarus_cases), ("verilator", verilator_cases)):
        failing = sorted(name for name, failures in cases.items() if failures)
        print(f"{simulator}: {len(cases)} cases, failing: {', '.join(failing) or 'none'}")
    print(f"failures = {sum(icarus_cases.values()) + sum(verilator_cases.values())}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
