import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from waveform import MeasurementError, crossings, level_at, mean, open_circuit_peak, read_table

ROOT = Path(__file__).resolve().parent.parent
BIT = 5e-6
CARRIER = 750e6
RELEASE = 2e-6
SIGNATURE = "10010010"
EDGE = 10e-9
# with the header's reltol of 1e-4, trap at this truncation tolerance takes about 34 ps steps on the carrier
RF_TRTOL = 1
# no carrier, so ngspice's own truncation tolerance serves
BASEBAND_TRTOL = 7
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
FTRIM_RATIO = 36.0


@dataclass
class Scenario:
    name: str
    power_dbm: float
    bursts: list
    stop: float
    tolerance: int = 0
    ripple: float = 0.0
    frame_start: float = 0.0
    notes: list = field(default_factory=list)


def bursts_of(bits, start):
    """Carrier on-intervals for a bit string sent from start, first bit first."""
    found, begin = [], None
    for index, bit in enumerate(bits + "0"):
        moment = start + index * BIT
        if bit == "1" and begin is None:
            begin = moment
        elif bit == "0" and begin is not None:
            found.append((begin, moment))
            begin = None
    return found


def scenario(name):
    if name == "receiver":
        frame = RELEASE + 50e-6
        bursts = [(RELEASE + 20e-6, RELEASE + 21e-6)] + bursts_of(SIGNATURE, frame)
        return Scenario(name, -44.0, bursts, RELEASE + 100e-6, frame_start=frame)
    if name == "false_wake":
        frame = RELEASE + 40e-6
        # bits 4 and 7 flipped, so the first mismatch comes early and no later edge restarts a frame
        return Scenario(name, -30.0, bursts_of("10000000", frame), frame + 30e-6, frame_start=frame)
    if name == "ripple":
        return Scenario(name, -44.0, [], RELEASE + 60e-6, ripple=30e-3)
    raise MeasurementError(f"unknown scenario {name}")


def envelope(bursts, edge=EDGE):
    points = [(0.0, 0.0)]
    for begin, end in bursts:
        points += [(begin, 0.0), (begin + edge, 1.0), (end, 1.0), (end + edge, 0.0)]
    return " ".join(f"{moment:.9g} {level:g}" for moment, level in points)


def signature_bits(bits, width=40):
    """SIG pin levels: SIG[0] carries the first bit sent."""
    return [int(bit) for bit in bits] + [0] * (width - len(bits))


def static_pins(sig):
    lines = [".func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}"]
    for index in range(7):
        lines.append(f"vthr{index} thr{index}_drive 0 {{vsup * bit(thr_code < 0 ? thr_code + 128 : thr_code, {index})}}")
        lines.append(f"rthr{index} thr{index}_drive thr{index} 10k")
    for index in range(6):
        lines.append(f"vftrim{index} ftrim{index}_drive 0 {{vsup * bit(ftrim_code, {index})}}")
        lines.append(f"rftrim{index} ftrim{index}_drive ftrim{index} 10k")
    for index in range(3):
        lines.append(f"vtol{index} tol{index}_drive 0 {{vsup * bit(tol_code, {index})}}")
        lines.append(f"rtol{index} tol{index}_drive tol{index} 10k")
    for index, level in enumerate(sig):
        lines.append(f"vsig{index} sig{index}_drive 0 {{vsup * {level}}}")
        lines.append(f"rsig{index} sig{index}_drive sig{index} 10k")
    lines.append("vlen40 len40_drive 0 0")
    lines.append("rlen40 len40_drive len40 10k")
    return lines


def pin_list():
    return " ".join([f"thr{i}" for i in range(7)] + [f"ftrim{i}" for i in range(6)]) + "\n+ " + \
        " ".join(f"sig{i}" for i in range(40)) + "\n+ len40 tol0 tol1 tol2 wake data clk"


def deck(case, header, netlist, corner_vdd, corner_temp, table, correlator):
    amplitude = open_circuit_peak(case.power_dbm)
    saved = "v(wake) v(data) v(clk) v(xdut.detp) v(xdut.detn) v(xdut.bbp) v(xdut.bbn) v(xdut.start) v(xdut.stop) i(vmeter)"
    lines = [
        f"* abbwake {case.name} bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/afe.spice"',
        f'.include "{correlator}"',
        f'.include "{ROOT}/cells/abbwake.spice"',
        f'.include "{ROOT}/benches/match.spice"',
        f".param vsup={corner_vdd} thr_code=0 ftrim_code=32 tol_code={case.tolerance} ripple=0 pd_high={corner_vdd} pd_until={RELEASE} rf_on=1",
        "",
        "* supply with its source resistance, ripple in series",
        "vsupply supply 0 {vsup}",
        "vripple rail supply pulse({-ripple / 2} {ripple / 2} 0 1n 1n 49n 100n)",
        "rsupply rail rail_out 1",
        "vmeter rail_out vdd 0",
        "",
        "* reference current from the chip",
        "iref rail iref 1u",
        "rref rail iref 10meg",
        "cref rail iref 1p",
        "",
        "* power-down pin",
        "vpd pd_drive 0 pwl(0 {pd_high} {pd_until} {pd_high} {pd_until + 1n} 0)",
        "rpd pd_drive pd 10k",
        "",
        "* antenna and match",
        f"venvelope envelope 0 pwl({envelope(case.bursts)})",
        f"brf antenna 0 v={{rf_on * {amplitude:.6g}}} * sin({2 * np.pi * CARRIER:.10g} * time) * v(envelope)",
        "rantenna antenna source 50",
        "xmatch source rfin lmatch",
        "",
        *static_pins(signature_bits(SIGNATURE)),
        "",
        f"xdut vdd 0 rfin iref pd {pin_list()} abbwake",
        "cwake wake 0 10f",
        f".options method=trap trtol={RF_TRTOL if case.bursts else BASEBAND_TRTOL}",
        # a picoampere to VSS at every node lets the trim's operating points converge where the idle
        # oscillator leaves nodes floating; it is a thousandth of the threshold DAC's unit
        ".options rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "",
        "* threshold trim at 1.2 V, 27 C",
        f"alterparam vsup={TRIM_VDD}",
        "alterparam pd_high=0",
        "alterparam rf_on=0",
        "reset",
        f"set thr_temp = {TRIM_TEMP:g}",
        "option temp=$thr_temp",
        f'.include "{ROOT}/benches/trim_threshold.inc"',
        "",
        *ftrim_search(),
        "",
        "* the check at the corner",
        f"alterparam vsup={corner_vdd}",
        f"alterparam thr_code=$&thr_trim",
        f"alterparam ftrim_code=$&ftrim_trim",
        f"alterparam tol_code={case.tolerance}",
        f"alterparam pd_high={corner_vdd}",
        f"alterparam pd_until={RELEASE}",
        f"alterparam ripple={case.ripple}",
        "alterparam rf_on=1",
        "reset",
        f"option temp={corner_temp}",
        f"save {saved}",
        f"tran 10n {case.stop:.9g} 0 100n",
        "linearize",
        f"wrdata {table} {saved}",
        "echo thr_trim = $&thr_trim",
        "echo thr_zero = $&thr_zero",
        "echo thr_step_mv = $&thr_step_mv",
        "echo ftrim_trim = $&ftrim_trim",
        "echo trims_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ftrim_search():
    """Oscillator trim: DATA is held high by the lowest threshold, so the clock runs free for a few bits."""
    # vectors of a tran live in its own plot, so results cross to the const plot through variables
    return [
        "* frequency trim at 1.2 V, 27 C",
        "setplot const",
        "let ftrim_trim = 32",
        "let ftrim_best_error = 1",
        "let ftrim_tries = 0",
        "let ftrim_next = 32",
        "let ftrim_failed = 0",
        "alterparam thr_code=-64",
        "alterparam tol_code=7",
        f"alterparam pd_high={TRIM_VDD}",
        "alterparam pd_until=1u",
        "while ftrim_tries lt 4",
        "  alterparam ftrim_code=$&ftrim_next",
        "  reset",
        f"  option temp={TRIM_TEMP}",
        "  save v(clk)",
        "  tran 10n 30u 0 100n",
        "  let clk_rise2 = -1",
        "  let clk_rise3 = -1",
        "  meas tran clk_rise2 when v(clk)=0.6 rise=2",
        "  meas tran clk_rise3 when v(clk)=0.6 rise=3",
        "  set ftrim_rise2 = $&clk_rise2",
        "  set ftrim_rise3 = $&clk_rise3",
        "  setplot const",
        "  let ftrim_period = $ftrim_rise3 - $ftrim_rise2",
        "  if $ftrim_rise2 le 0 or ftrim_period le 0",
        "    let ftrim_failed = 1",
        "    break",
        "  end",
        "  let ftrim_error = abs(ftrim_period - 5u) / 5u",
        "  if ftrim_error lt ftrim_best_error",
        "    let ftrim_best_error = ftrim_error",
        "    let ftrim_trim = ftrim_next",
        "  end",
        f"  let ftrim_guess = floor(({FTRIM_RATIO} + ftrim_next) * 5u / ftrim_period - {FTRIM_RATIO} + 0.5)",
        "  if ftrim_guess lt 0",
        "    let ftrim_guess = 0",
        "  end",
        "  if ftrim_guess gt 63",
        "    let ftrim_guess = 63",
        "  end",
        "  if ftrim_guess eq ftrim_next",
        "    break",
        "  end",
        "  let ftrim_next = ftrim_guess",
        "  let ftrim_tries = ftrim_tries + 1",
        "end",
        "if ftrim_failed eq 1",
        "  echo ftrim_failed = 1",
        "end",
        "let ftrim_error_pct = 100 * ftrim_best_error",
        "echo ftrim_error_pct = $&ftrim_error_pct",
    ]


def figures(case, table, values, corner_vdd):
    """Figures of one scenario from the check transient and the trim results."""
    if values.get("trims_done") != 1 or "ftrim_failed" in values:
        raise MeasurementError("a trim search did not finish")
    time = table["time"]
    half = corner_vdd / 2
    wake_edges = crossings(time, table["v(wake)"], half)
    data_edges = crossings(time, table["v(data)"], half)
    result = {}
    if case.name in ("receiver", "false_wake"):
        # a frame ends once the correlator has asserted STOP, and only then is the wake figure read
        stop_high = table["v(xdut.stop)"][-1] > half
        woke = bool(wake_edges) and wake_edges[0] >= case.frame_start and table["v(wake)"][-1] > half
        if case.name == "false_wake" and not stop_high:
            raise MeasurementError("the correlator had not ended the frame when the run stopped")
        result["wake"] = int(woke)
        if case.name == "receiver" and wake_edges:
            result["wake_time_us"] = (wake_edges[0] - RELEASE) * 1e6
    if case.name == "ripple":
        settled = RELEASE + 30e-6
        late = [edge for edge in data_edges if edge > settled]
        result["wake"] = int(bool(wake_edges) or bool(late))
        result["data_edges"] = len(late)
    if case.name == "receiver":
        current = table["i(vmeter)"]
        result["pd_current_na"] = mean(time, current, 0.5e-6, RELEASE - 0.1e-6) * 1e9
        # between the false start's abort and the frame, with the oscillator idle
        quiet = (RELEASE + 30e-6, case.frame_start - 3e-6)
        if any(quiet[0] < edge < quiet[1] for edge in crossings(time, table["v(clk)"], half)):
            raise MeasurementError("the oscillator ran in the window of the idle current")
        result["idle_current_ua"] = mean(time, current, *quiet) * 1e6
        difference = table["v(xdut.detp)"] - table["v(xdut.detn)"]
        idle = mean(time, difference, case.frame_start - 4e-6, case.frame_start - 0.2e-6)
        one = mean(time, difference, case.frame_start + 3.5e-6, case.frame_start + 4.9e-6)
        threshold = (values["thr_trim"] - values["thr_zero"]) * values["thr_step_mv"] * 1e-3
        if one - idle <= 0:
            raise MeasurementError("the '1' level does not rise above the idle level")
        result["one_level_mv"] = (one - idle) * 1e3
        result["threshold_ratio"] = threshold / (one - idle)
    result["thr_code"] = values["thr_trim"]
    result["ftrim_code"] = values["ftrim_trim"]
    return result


def echoed(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].isidentifier():
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"unreadable value in '{line.strip()}'") from None
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scenario", choices=["receiver", "false_wake", "ripple"])
    args = parser.parse_args()
    case = scenario(args.scenario)
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    table = folder / f"{case.name}.txt"
    # the co-simulation model names its library from the project's root, which signoff fills in only for decks
    correlator = folder / "correlator.spice"
    correlator.write_text((ROOT / "cells" / "correlator.spice").read_text().replace("$ROOT", str(ROOT)))
    table.unlink(missing_ok=True)
    path = folder / f"{case.name}.sp"
    path.write_text(deck(case, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner_vdd, corner_temp, table, correlator))
    log = folder / f"{case.name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "rror" in text and "simulation(s) aborted" in text:
        print(f"ngspice stopped with code {done.returncode}; see {log}", file=sys.stderr)
        return 1
    try:
        result = figures(case, read_table(table), echoed(text), corner_vdd)
    except MeasurementError as error:
        print(f"{case.name}: {error}; see {log}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
