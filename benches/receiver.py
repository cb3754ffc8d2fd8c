import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waveform import MeasurementError, crossings, mean, open_circuit_peak, read_table

ROOT = Path(__file__).resolve().parent.parent
BIT = 5e-6
CARRIER = 750e6
RELEASE = 2e-6
# the false start comes three bits before the frame, and a signature that repeats every three bits
# (10010010) would still wake on a frame slipped by it (design review R26)
SIGNATURE = "10010100"
# the 40-bit mode's signature: a rising edge at least every three bits, few '1' bits because each
# carrier microsecond costs about 70 thousand iterations, and not the same read backwards
SIGNATURE_40 = "110" + "100" * 12 + "1"
EDGE = 10e-9
TRIM_VDD, TRIM_TEMP = 1.2, 27.0

# ngspice forces trtol to 1 in a deck with XSPICE devices; xtrtol sets it instead.
# the carrier's setting is the largest that passes the rf_step check in this deck
RF_XTRTOL = 1
# the ripple run's check carries no carrier, so only the ripple's own edges need resolving
BASEBAND_XTRTOL = 7

# the largest step of every trim and check transient: the oscillator's own edges come with no
# breakpoint, and a Newton attempt that meets one on a longer step can diverge into NaN inside the
# PSP model, which ends the transient (design notes); on the clock_edges deck, runs at 16 values of
# reltol each, trap stopped 3 times in 16 at 100 ns and none in 48 at 5 ns (tt sample 2, ss_cold
# sample 2, ff_hot sample 1), while gear at tt sample 2 stopped 2 times in 16 at 5 ns and at 2 ns
MAX_STEP = 5e-9
# so the trims, which carry no carrier, run trap as the check does, at their own reltol
TRIM_METHOD = "trap"
# a trim transient that stops short with a timestep too small at an oscillator edge (design review
# R16) is run again at half and then at a quarter of the largest step; each attempt is a whole
# transient from power-down release, and the bench counts them in its log
TRIM_RETRIES = (("trap", MAX_STEP / 2), ("trap", MAX_STEP / 4))
# a check that stops short with a timestep too small is run again from power-down release: trap at half
# and then at a quarter of the maximum step where the deck carries the carrier, trap and then gear at
# half the maximum step where it carries none
CHECK_RETRIES_CARRIER = (("trap", MAX_STEP / 2), ("trap", MAX_STEP / 4))
CHECK_RETRIES_BASEBAND = (("trap", MAX_STEP / 2), ("gear", MAX_STEP / 2))
# the ripple run's check carries no carrier; at reltol 1e-3 it took 2.3 times fewer iterations over
# 12 us at ff_hot and moved the peak-to-peak baseband ripple from 14.08 to 14.12 mV
BASEBAND_RELTOL = 1e-3

# trim timing: bias and the threshold reference settle, then DATA is forced high by the lowest
# threshold so the clock runs two bits, then the threshold code climbs (and falls back) in steps
SETTLE = 30e-6
FREE_RUN = 16e-6
DWELL = 1.5e-6
STEPS = 33
COARSE_STRIDE = 4
FINE_BELOW = 10
FINE_TURN = 14
DESIGN_CODES = 14
RELTOL = 1e-4
# xtrtol takes whole numbers only, so the carrier's step is set finer by reltol: at xtrtol 1 and tt,
# reltol 1e-4, 1.5e-4, 2e-4 and 3e-4 gave mean carrier steps of 34.0, 39.2, 43.7 and 50.3 ps, RFIN
# 0.05, 0.07, 0.09 and 0.13 dB below a 17 ps run, and 107, 94, 81 and 70 thousand iterations a
# microsecond of carrier; the check of R3 at the chosen setting is make rf-step
CARRIER_RELTOL = 3e-4
EDGE_SIGNALS = ("v(data)", "v(xdut.start)", "v(clk)", "v(xdut.stop)", "v(wake)")
FTRIM_UNITS = 33.0

# frame current pulled from DETN, set per corner so that digital_path's one_level_mv equals the
# detector's '1' level at -44 dBm. the level comes from the model bench's transistor run of match and afe
# carried on to 4.9 us and read in one_level_mv's window (67.2, 88.3 and 47.6 mV at tt, ss_cold and
# ff_hot); the model's own window, 1.0 to 1.5 us, reads 3 to 10 % lower while the detector still rises.
# tt keeps the current of design review R24 (66.7 mV), and ss_cold and ff_hot were scaled from a first
# run at that current
FRAME_CURRENT = {"tt": 68.6e-9, "ss_cold": 70.7e-9, "ff_hot": 71.0e-9}


@dataclass
class Scenario:
    name: str
    power_dbm: float
    bursts: list
    stop: float
    tolerance: int = 0
    ripple: float = 0.0
    frame_start: float = 0.0
    false_start: float = 0.0
    signature: str = SIGNATURE
    len40: int = 0
    carrier: bool = True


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
    if name in ("receiver", "digital_path"):
        frame = RELEASE + 50e-6
        false_start = RELEASE + 35e-6
        bursts = [(false_start, false_start + 1e-6)] + bursts_of(SIGNATURE, frame)
        return Scenario(name, -44.0, bursts, RELEASE + 100e-6, frame_start=frame, false_start=false_start,
                        carrier=name == "receiver")
    if name == "receiver40":
        frame = RELEASE + 50e-6
        return Scenario(name, -44.0, bursts_of(SIGNATURE_40, frame), frame + 41 * BIT, frame_start=frame,
                        signature=SIGNATURE_40, len40=1)
    if name == "false_wake":
        frame = RELEASE + 40e-6
        # bits 4 and 6 flipped, so the first mismatch comes early and no later edge restarts a frame
        return Scenario(name, -30.0, bursts_of("10000000", frame), frame + 30e-6, frame_start=frame)
    if name == "ripple":
        return Scenario(name, -44.0, [], RELEASE + 60e-6, ripple=30e-3)
    if name == "rf_step":
        return Scenario(name, -44.0, [(0.5e-6, 2e-6)], 1.5e-6)
    raise MeasurementError(f"unknown scenario {name}")


def frame_current(corner):
    if corner not in FRAME_CURRENT:
        raise MeasurementError(f"no frame current for corner '{corner}', only for {', '.join(FRAME_CURRENT)}")
    return FRAME_CURRENT[corner]


def envelope(bursts, edge=EDGE):
    points = [(0.0, 0.0)]
    for begin, end in bursts:
        points += [(begin, 0.0), (begin + edge, 1.0), (end, 1.0), (end + edge, 0.0)]
    return " ".join(f"{moment:.9g} {level:g}" for moment, level in points)


def signature_bits(bits, width=40):
    """SIG pin levels: SIG[0] carries the first bit sent."""
    return [int(bit) for bit in bits] + [0] * (width - len(bits))


def code_changes():
    """Times at which the threshold pins change, with the code expression that starts there."""
    low = RELEASE + SETTLE
    sweep = low + FREE_RUN
    return [(low, "thr_low")] + [(sweep + index * DWELL, f"thr_step({index})") for index in range(STEPS)]


def threshold_wave(bit):
    points = [f"0 {{vsup * thr_bit(thr_hold, {bit})}}"]
    previous = "thr_hold"
    for moment, code in code_changes():
        points.append(f"{moment:.9g} {{vsup * thr_bit({previous}, {bit})}}")
        points.append(f"{moment + EDGE:.9g} {{vsup * thr_bit({code}, {bit})}}")
        previous = code
    return "pwl(" + " ".join(points) + ")"


def static_pins(sig, len40=0):
    lines = [
        ".func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}",
        ".func thr_bit(code, k) {bit(code < 0 ? code + 128 : code, k)}",
        ".func thr_step(i) {min(63, max(-64, thr_start + thr_stride * (i <= thr_turn ? i : 2 * thr_turn - i)))}",
    ]
    for index in range(7):
        lines.append(f"vthr{index} thr{index}_drive 0 {threshold_wave(index)}")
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
    lines.append(f"vlen40 len40_drive 0 {'{vsup}' if len40 else '0'}")
    lines.append("rlen40 len40_drive len40 10k")
    return lines


def pin_list():
    return " ".join([f"thr{i}" for i in range(7)] + [f"ftrim{i}" for i in range(6)]) + "\n+ " + \
        " ".join(f"sig{i}" for i in range(40)) + "\n+ len40 tol0 tol1 tol2 wake data clk"


def after_reset(temp, half_step, method="trap", reltol=RELTOL):
    """Lines that a reset undoes: the temperature, the method and the tolerance, an eighth of it in a
    half-step run, because trap's step goes as the cube root of the error tolerance."""
    return [f"option temp={temp:g}", f"option method={method}", f"option reltol={reltol / 8 if half_step else reltol:g}"]


def largest_step(half_step):
    """The largest step of a trim or check transient, halved in a half-step run."""
    return MAX_STEP / 2 if half_step else MAX_STEP


def reruns(counter, attempts, stop, saved, temp, half_step, print_step, reltol=RELTOL):
    """Control lines that run a transient again from the start, once for each (method, maximum step),
    while it stops short of its end, and count the attempts in the variable counter."""
    lines = []
    for attempt, (method, limit) in enumerate(attempts, start=1):
        lines += [
            f"if time[length(time) - 1] lt {stop - 1e-9:.9g}",
            f"  set {counter} = {attempt}",
            "  reset",
            *[f"  {line}" for line in after_reset(temp, half_step, method, reltol)],
            f"  save {saved}",
            f"  tran {print_step} {stop:.9g} 0 {limit / 2 if half_step else limit:.9g}",
            "end",
        ]
    return lines


def trim_transient(name, stop, saved, half_step):
    """A trim transient from power-down release, run again while it stops short of its end."""
    lines = [
        "reset",
        *after_reset(TRIM_TEMP, half_step, TRIM_METHOD),
        f"save {saved}",
        f"tran 20n {stop:.9g} 0 {largest_step(half_step):.9g}",
        # a variable, not a vector, because each transient makes a new current plot
        f"set {name}_retries = 0",
    ]
    lines += reruns(f"{name}_retries", TRIM_RETRIES, stop, saved, TRIM_TEMP, half_step, "20n")
    return lines + [
        f"echo {name}_retries = ${name}_retries",
        f"if time[length(time) - 1] lt {stop - 1e-9:.9g}",
        "  echo trim_failed = 7",
        "  quit 1",
        "end",
    ]


def static_code(code):
    return [f"alterparam thr_{name}={code}" for name in ("hold", "low", "start")] + ["alterparam thr_stride=0"]


def deck(case, header, netlist, corner_vdd, corner_temp, table, correlator, half_step=False, current=0.0):
    amplitude = open_circuit_peak(case.power_dbm)
    supply = ["vsupply supply 0 {vsup}"]
    if case.ripple:
        # the ripple source's delay holds it off through the trims, so it sets no breakpoints there
        supply += ["vripple rail supply pulse({-ripple / 2} {ripple / 2} {ripple_delay} 1n 1n 49n 100n)"]
    else:
        supply += ["vripple rail supply 0"]
    lines = [
        f"* abbwake {case.name} bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{correlator}"',
        f'.include "{ROOT}/cells/abbwake.spice"',
        f'.include "{ROOT}/benches/match.spice"',
        f".param vsup={corner_vdd} ftrim_code=32 tol_code={case.tolerance} rf_on=1 pd_high=1 pd_until={RELEASE}",
        ".param thr_hold=0 thr_low=0 thr_start=0 thr_stride=0 thr_turn=0 ripple=0 ripple_delay=1",
        "",
        "* supply with its source resistance",
        *supply,
        "rsupply rail rail_out 1",
        "vmeter rail_out vdd 0",
        "",
        "* reference current from the chip",
        "iref rail iref 1u",
        "rref rail iref 10meg",
        "cref rail iref 1p",
        "",
        "* power-down pin",
        "vpd pd_drive 0 pwl(0 {pd_high * vsup} {pd_until} {pd_high * vsup} {pd_until + 1n} 0)",
        "rpd pd_drive pd 10k",
        "",
        "* antenna and match",
        f"venvelope envelope 0 pwl({envelope(case.bursts)})",
        *(carrier_lines(amplitude) if case.carrier else frame_lines(current)),
        f"vac carrier 0 dc 0 ac {amplitude:.6g}",
        "rantenna antenna source 50",
        "xmatch source rfin lmatch",
        "",
        *static_pins(signature_bits(case.signature), case.len40),
        "",
        f"xdut vdd 0 rfin iref pd {pin_list()} abbwake",
        "cwake wake 0 10f",
        "* a picoampere per volt at every node, a thousandth of the dac unit, carries the solver through",
        "* the idle oscillator's floating nodes",
        ".options method=trap rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        f"set xtrtol={RF_XTRTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "",
    ]
    if case.name == "rf_step":
        lines += rf_step_control(table)
    else:
        lines += trim_control(half_step) + check_control(case, corner_vdd, corner_temp, table, half_step)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def carrier_lines(amplitude):
    return [f"brf antenna carrier v={{rf_on * {amplitude:.6g}}} * sin({2 * np.pi * CARRIER:.10g} * time) * v(envelope)"]


def frame_lines(current):
    """The antenna at rest and the frame pulled from DETN with the carrier's own envelope."""
    if not current > 0:
        raise MeasurementError(f"the frame current must be positive, not {current:g} A")
    return [
        "vrf antenna carrier 0",
        f"gframe xdut.detn 0 envelope 0 {{rf_on * {current:.6g}}}",
    ]


def strobe_loop(first, last, condition, result):
    """Control lines that store in result the first step from first to last whose DATA strobe meets condition."""
    sweep = RELEASE + SETTLE + FREE_RUN
    return [
        f"let step = {first}",
        f"let {result} = -1",
        f"while step le {last}",
        f"  let strobe_time = {sweep:.9g} + (step + 1) * {DWELL:.9g} - 50n",
        "  meas tran strobe find v(data) at=$&strobe_time",
        f"  if {condition}",
        f"    let {result} = step",
        "    break",
        "  end",
        "  let step = step + 1",
        "end",
    ]


def clock_period(name):
    """Control lines that measure the free-running bit period after DATA is forced high."""
    low = RELEASE + SETTLE
    return [
        "let clk_first = -1",
        "let clk_second = -1",
        f"meas tran clk_first when v(clk)=0.6 rise=1 td={low:.9g}",
        f"meas tran clk_second when v(clk)=0.6 rise=2 td={low:.9g}",
        f"let {name} = clk_second - clk_first",
        f"if clk_first le {low:.9g} or clk_second ge {low + FREE_RUN:.9g} or {name} le 0",
        "  echo trim_failed = 2",
        "  quit 1",
        "end",
    ]


def trim_control(half_step=False):
    """Both trims at 1.2 V and 27 C, from transients after power-down release with no RF."""
    sweep = RELEASE + SETTLE + FREE_RUN
    coarse_stop = sweep + STEPS * DWELL
    fine_stop = sweep + (2 * FINE_TURN + 1) * DWELL
    saved = "v(data) v(clk) v(xdut.detp) v(xdut.detn)"
    return [
        "* coarse threshold sweep, and the bit period at ftrim 32",
        f"alterparam vsup={TRIM_VDD}",
        "alterparam rf_on=0",
        "alterparam ftrim_code=32",
        "alterparam thr_hold=63",
        "alterparam thr_low=-64",
        "alterparam thr_start=-64",
        f"alterparam thr_stride={COARSE_STRIDE}",
        f"alterparam thr_turn={STEPS}",
        *trim_transient("coarse", coarse_stop, saved, half_step),
        *clock_period("period_coarse"),
        *strobe_loop(-1, -1, "strobe lt 0.6", "low_before"),
        "if low_before ge 0",
        "  echo trim_failed = 6",
        "  quit 1",
        "end",
        *strobe_loop(0, STEPS - 1, "strobe lt 0.6", "coarse_fall"),
        "if coarse_fall lt 0",
        "  echo trim_failed = 3",
        "  quit 1",
        "end",
        f"let coarse_code = min(63, -64 + {COARSE_STRIDE} * coarse_fall)",
        f"let fine_start = max(-64, coarse_code - {FINE_BELOW})",
        f"let ftrim_guess = floor(({FTRIM_UNITS} + 32) * 5u / period_coarse - {FTRIM_UNITS} + 0.5)",
        "let ftrim_guess = min(63, max(0, ftrim_guess))",
        "set coarse_fall = $&coarse_fall",
        "set fine_start = $&fine_start",
        "set ftrim_guess = $&ftrim_guess",
        "set period_coarse = $&period_coarse",
        "",
        "* fine sweep up and back, and the predicted ftrim checked by one more period",
        "alterparam ftrim_code=$ftrim_guess",
        "alterparam thr_start=$fine_start",
        "alterparam thr_stride=1",
        f"alterparam thr_turn={FINE_TURN}",
        *trim_transient("fine", fine_stop, saved, half_step),
        *clock_period("period_fine"),
        *strobe_loop(-1, -1, "strobe lt 0.6", "high_before"),
        "if high_before ge 0",
        "  echo trim_failed = 4",
        "  quit 1",
        "end",
        *strobe_loop(0, FINE_TURN, "strobe lt 0.6", "fine_fall"),
        *strobe_loop(FINE_TURN + 1, 2 * FINE_TURN, "strobe gt 0.6", "fine_rise"),
        "if fine_fall lt 1 or fine_rise lt 0",
        "  echo trim_failed = 5",
        "  quit 1",
        "end",
        f"let detector_before = {sweep:.9g} + fine_fall * {DWELL:.9g} - 50n",
        f"let detector_after = {sweep:.9g} + (fine_fall + 1) * {DWELL:.9g} - 50n",
        "meas tran detp_before find v(xdut.detp) at=$&detector_before",
        "meas tran detn_before find v(xdut.detn) at=$&detector_before",
        "meas tran detp_after find v(xdut.detp) at=$&detector_after",
        "meas tran detn_after find v(xdut.detn) at=$&detector_after",
        "let thr_step_mv = 1000 * ((detp_before - detn_before) - (detp_after - detn_after))",
        "let thr_fall = $fine_start + fine_fall",
        f"let thr_rise = $fine_start + {2 * FINE_TURN} - fine_rise",
        "let thr_zero = (thr_fall + thr_rise) / 2",
        f"let thr_trim = min(63, max(-64, floor(thr_zero + {DESIGN_CODES} + 0.5)))",
        "let ftrim_error_pct = 100 * abs(period_fine - 5u) / 5u",
        "set thr_step_mv = $&thr_step_mv",
        "set thr_fall = $&thr_fall",
        "set thr_rise = $&thr_rise",
        "set thr_zero = $&thr_zero",
        "set thr_trim = $&thr_trim",
        "set period_fine = $&period_fine",
        "set ftrim_error_pct = $&ftrim_error_pct",
        "rusage totiter traniter trantime",
        "",
    ]


def check_control(case, corner_vdd, corner_temp, table, half_step=False):
    saved = "v(wake) v(data) v(clk) v(xdut.detp) v(xdut.detn) v(xdut.bbp) v(xdut.bbn) v(xdut.start) v(xdut.stop) i(vmeter)"
    return [
        "* the check at the corner",
        f"alterparam vsup={corner_vdd}",
        *static_code("$thr_trim"),
        "alterparam ftrim_code=$ftrim_guess",
        "alterparam rf_on=1",
        f"alterparam ripple={case.ripple}",
        "alterparam ripple_delay=0",
        *([f"set xtrtol={BASEBAND_XTRTOL}"] if case.ripple else []),
        "reset",
        *after_reset(corner_temp, half_step, reltol=BASEBAND_RELTOL if case.ripple else CARRIER_RELTOL),
        f"save {saved}",
        # the waveforms are written on the print step after linearize, and a CLK pulse lasts about 2 ns
        f"tran 0.5n {case.stop:.9g} 0 {largest_step(half_step):.9g}",
        *check_retries(case, corner_temp, half_step, saved),
        "linearize",
        f"wrdata {table} {saved}",
        "echo thr_trim = $thr_trim",
        "echo thr_zero = $thr_zero",
        "echo thr_fall = $thr_fall",
        "echo thr_rise = $thr_rise",
        "echo thr_step_mv = $thr_step_mv",
        "echo ftrim_trim = $ftrim_guess",
        "echo ftrim_period_us = $period_fine",
        "echo ftrim_error_pct = $ftrim_error_pct",
        "echo trims_done = 1",
        "rusage totiter traniter trantime",
    ]


def check_retries(case, corner_temp, half_step, saved):
    """Control lines that run a check transient again while it stops short of its end.

    Each attempt is a whole check from power-down release with the same trims, counted in the log. A deck
    that carries the carrier stays on trap, which the carrier's step check needs, at a smaller maximum
    step; a deck with no carrier falls back to gear."""
    reltol = BASEBAND_RELTOL if case.ripple else CARRIER_RELTOL
    attempts = CHECK_RETRIES_CARRIER if any(case.bursts) and case.carrier else CHECK_RETRIES_BASEBAND
    return ["set check_retries = 0", *reruns("check_retries", attempts, case.stop, saved, corner_temp, half_step, "0.5n",
                                              reltol), "echo check_retries = $check_retries"]


def rf_step_control(table):
    """RFIN at the carrier's setting and at half its step, and the small-signal gain at the carrier."""
    # amplitude from the rms over whole carrier periods, which a coarse step biases less than a sampled peak
    window = "from=1.2u to=1.496u"
    return [
        "alterparam pd_high=0",
        "reset",
        f"option reltol={CARRIER_RELTOL:g}",
        "save v(rfin)",
        f"tran 10n 1.5u 0 100n",
        f"meas tran setting_rms rms v(rfin) {window}",
        "let inside = (time ge 1.2u) and (time le 1.5u)",
        "let setting_step = 0.3u / (mean(inside) * length(time))",
        "set setting_rms = $&setting_rms",
        "set setting_step = $&setting_step",
        "* xtrtol takes whole numbers only, so the maximum step halves the step instead",
        "let half_limit = setting_step / 2",
        "set half_limit = $&half_limit",
        "reset",
        f"option reltol={CARRIER_RELTOL:g}",
        "save v(rfin)",
        "tran 10n 1.5u 0 $half_limit",
        f"meas tran half_rms rms v(rfin) {window}",
        "let inside = (time ge 1.2u) and (time le 1.5u)",
        "let half_step = 0.3u / (mean(inside) * length(time))",
        "set half_rms = $&half_rms",
        "set half_step = $&half_step",
        "alterparam rf_on=0",
        "reset",
        "ac lin 1 750e6 750e6",
        "let ac_peak = abs(v(rfin))",
        "set ac_peak = $&ac_peak",
        "echo setting_step = $setting_step",
        "echo half_step = $half_step",
        "echo setting_rms = $setting_rms",
        "echo half_rms = $half_rms",
        "echo ac_peak = $ac_peak",
        "echo trims_done = 1",
    ]


def figures(case, table, values, corner_vdd):
    """Figures of one scenario from the check transient and the trim results."""
    if values.get("trims_done") != 1:
        raise MeasurementError("a trim search did not finish")
    time = table["time"]
    half = corner_vdd / 2
    wake_edges = crossings(time, table["v(wake)"], half)
    data_edges = crossings(time, table["v(data)"], half)
    result = {}
    if case.name in ("receiver", "receiver40", "false_wake", "digital_path"):
        # a frame ends once the correlator has asserted STOP, and only then is the wake figure read
        stop_high = table["v(xdut.stop)"][-1] > half
        woke = bool(wake_edges) and wake_edges[0] >= case.frame_start and table["v(wake)"][-1] > half
        if case.name == "false_wake" and not stop_high:
            raise MeasurementError("the correlator had not ended the frame when the run stopped")
        result["wake"] = int(woke)
        if case.name != "false_wake" and wake_edges:
            result["wake_time_us"] = (wake_edges[0] - RELEASE) * 1e6
    if case.name == "ripple":
        settled = RELEASE + SETTLE
        late = [edge for edge in data_edges if edge > settled]
        result["wake"] = int(bool(wake_edges) or bool(late))
        result["data_edges"] = len(late)
    if case.name in ("receiver", "digital_path"):
        result["false_start_aborted"] = int(aborted_false_start(case, table, half))
        result["one_level_mv"] = one_level(case, table) * 1e3
    if case.name == "receiver":
        current = table["i(vmeter)"]
        result["pd_current_na"] = mean(time, current, 0.5e-6, RELEASE - 0.1e-6) * 1e9
        # after the false start's abort and before the frame, with the oscillator idle
        quiet = (case.false_start + 8e-6, case.frame_start - 2e-6)
        if any(quiet[0] < edge < quiet[1] for edge in crossings(time, table["v(clk)"], half)):
            raise MeasurementError("the oscillator ran in the window of the idle current")
        result["idle_current_ua"] = mean(time, current, *quiet) * 1e6
        # the threshold at the corner's own supply and temperature (design review R19): the trimmed
        # idle DETP - DETN sits that far below the trip, and a '1' lifts it by the '1' level
        result["threshold_ratio"] = -idle_level(case, table) * 1e3 / result["one_level_mv"]
    result["trim_retries"] = trim_retries(values)
    result["check_retries"] = values.get("check_retries", 0)
    result["thr_code"] = values["thr_trim"]
    result["thr_step_mv"] = values["thr_step_mv"]
    result["ftrim_code"] = values["ftrim_trim"]
    result["ftrim_error_pct"] = values["ftrim_error_pct"]
    return result


def idle_level(case, table):
    """DETP - DETN with no RF just before the frame, after the trims, in volts."""
    difference = table["v(xdut.detp)"] - table["v(xdut.detn)"]
    return mean(table["time"], difference, case.frame_start - 4e-6, case.frame_start - 0.2e-6)


def one_level(case, table):
    """Change of DETP - DETN from the idle level before the frame to the end of its first bit."""
    time = table["time"]
    difference = table["v(xdut.detp)"] - table["v(xdut.detn)"]
    idle = idle_level(case, table)
    one = mean(time, difference, case.frame_start + 3.5e-6, case.frame_start + 4.9e-6)
    if one - idle <= 0:
        raise MeasurementError("the '1' level does not rise above the idle level")
    return one - idle


def aborted_false_start(case, table, half):
    """True when the false start raised DATA and START, and STOP ended that frame before the valid one."""
    time = table["time"]
    window = (case.false_start, case.frame_start)
    def inside(edges):
        return [edge for edge in edges if window[0] <= edge < window[1]]
    data = inside(crossings(time, table["v(data)"], half))
    start = inside(crossings(time, table["v(xdut.start)"], half))
    stop = inside(crossings(time, table["v(xdut.stop)"], half))
    clock = inside(crossings(time, table["v(clk)"], half))
    return bool(data) and bool(start) and bool(stop) and len(clock) == 1 and clock[0] < stop[0]


def rf_figures(values):
    """Step of the carrier and the RFIN amplitude against half the step and against AC."""
    for name in ("setting_step", "half_step", "setting_rms", "half_rms", "ac_peak"):
        if not values.get(name, 0) > 0:
            raise MeasurementError(f"{name} is missing or not positive")
    return {
        "step_ps": values["setting_step"] * 1e12,
        "half_step_ps": values["half_step"] * 1e12,
        "rfin_peak_mv": values["setting_rms"] * np.sqrt(2) * 1e3,
        "halving_db": 20 * np.log10(values["setting_rms"] / values["half_rms"]),
        "ac_db": 20 * np.log10(values["setting_rms"] * np.sqrt(2) / values["ac_peak"]),
    }


def edge_sequence(table, half):
    """Every edge of DATA, START, CLK, STOP and WAKE in time order, as (time, signal, rising)."""
    edges = []
    for name in EDGE_SIGNALS:
        for rising in (True, False):
            edges += [(moment, name, rising) for moment in crossings(table["time"], table[name], half, rising)]
    return sorted(edges)


def edge_lines(table, half):
    return [f"{moment:.9e} {name} {'rise' if rising else 'fall'}" for moment, name, rising in edge_sequence(table, half)]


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


TRIM_FAILURES = {
    2: "no two clock edges while DATA was held high, so the bit period could not be measured",
    3: "DATA did not fall anywhere in the coarse threshold sweep",
    4: "DATA was already low at the start of the fine threshold sweep",
    5: "the fine threshold sweep found no falling and rising DATA edge",
    6: "DATA stayed low at the lowest threshold code",
    7: f"a trim transient stopped short {1 + len(TRIM_RETRIES)} times",
}


def trim_retries(values):
    """Trim transients run again after stopping short, as the deck echoed them."""
    return values.get("coarse_retries", 0) + values.get("fine_retries", 0)


def retried_transients(values):
    """Every transient run again after stopping short, trims and check."""
    return trim_retries(values) + values.get("check_retries", 0)


def run_verdict(text, returncode):
    """Why a finished ngspice run gives no figure, or None; each retry accounts for one aborted transient."""
    values = echoed(text)
    if "trim_failed" in values:
        return f"trim failed, {TRIM_FAILURES.get(int(values['trim_failed']), 'unknown reason')}"
    retries = retried_transients(values)
    aborted = text.count("simulation(s) aborted")
    if returncode != 0 or "failed to load" in text or aborted > retries:
        return f"ngspice stopped with code {returncode} after {aborted} aborted and {retries:g} retried transients"
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scenario", choices=["receiver", "receiver40", "false_wake", "ripple", "rf_step", "digital_path"])
    parser.add_argument("--half-step", action="store_true", help="run at half the integration step")
    args = parser.parse_args()
    case = scenario(args.scenario)
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    table = folder / f"{case.name}.txt"
    # the co-simulation model names its library from the project's root, which signoff fills in only for decks
    correlator = folder / "correlator.spice"
    correlator.write_text((ROOT / "cells" / "correlator.spice").read_text().replace("$ROOT", str(ROOT)))
    table.unlink(missing_ok=True)
    try:
        current = 0.0 if case.carrier else frame_current(os.environ.get("SIGNOFF_CORNER", ""))
        source = deck(case, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner_vdd, corner_temp,
                      table, correlator, args.half_step, current)
    except MeasurementError as error:
        print(f"{case.name}: {error}", file=sys.stderr)
        return 1
    path = folder / f"{case.name}.sp"
    path.write_text(source)
    log = folder / f"{case.name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{case.name}: ngspice took {used.ru_utime + used.ru_stime:.0f} CPU seconds", file=sys.stderr)
    text = log.read_text(errors="replace")
    try:
        failure = run_verdict(text, done.returncode)
        values = echoed(text)
    except MeasurementError as error:
        print(f"{case.name}: {error}; see {log}", file=sys.stderr)
        return 1
    if failure:
        print(f"{case.name}: {failure}; see {log}", file=sys.stderr)
        return 1
    try:
        if case.name == "rf_step":
            result = rf_figures(values)
        else:
            waveforms = read_table(table)
            result = figures(case, waveforms, values, corner_vdd)
            lines = edge_lines(waveforms, corner_vdd / 2)
            (folder / "edges.txt").write_text("\n".join(lines) + "\n")
    except MeasurementError as error:
        print(f"{case.name}: {error}; see {log}", file=sys.stderr)
        return 1
    if case.name == "digital_path":
        for line in lines:
            print(f"edge {line}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
