import argparse
import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.chain import detector_noise, fit_limit, threshold  # noqa: E402
from model.detector import ModelError, conversion_gain, fit_detector, open_circuit_peak, thermal_voltage  # noqa: E402
from model.receiver import Receiver  # noqa: E402

CARRIER = 750e6
BIT = 5e-6
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (0.0, 70.0)

# the receiver bench's 8-bit signature and the correlator bench's 40-bit one, first bit first
SIGNATURES = {8: "10010100", 40: "1001010011010101101010011010110101010100"}
# the specification sets no tolerance for the 40-bit rows, so they are judged at the strictest
TOLERANCE = 0
AGREEMENT_DBM = -44.0
DETECTION_DBM = -50.0
# RFIN amplitudes of the detector fit, about -50 and -40 dBm through the match
FIT_AMPLITUDES = (0.02, 0.06)

# levels are read 1.0 to 1.5 us after the carrier starts, once the detector's 1 MHz pole has settled.
# the detector keeps rising by some 5 % until the first sample, half a bit after DATA rises, so the
# model's '1' level errs low
WINDOW = (1.0e-6, 1.5e-6)
# the step check repeats a shorter run at half the step, read while the detector still rises
CHECK_STOP = 0.5e-6
CHECK_WINDOW = (0.3e-6, 0.5e-6)
STEP_LIMIT_PCT = 1.0
# at a truncation tolerance of 3 halving the step moved the detector level by 1.2 %, at 2 by 0.5 %
TRTOL = 2

# noise below 1 kHz changes little within a 40-bit frame of 200 us and is left out
NOISE_BAND = (1e3, 100e6)

SWEEP_DBM = [-56.0 + 1.0 * index for index in range(17)]


class BenchError(RuntimeError):
    pass


def bias_lines():
    return [
        "* reference current from the chip",
        "iref vdd iref 1u",
        "rref vdd iref 10meg",
        "cref vdd iref 1p",
        "",
        "* power-down released",
        "rpd pd 0 10k",
        "xbias vdd 0 iref pd pdb nb pb bias",
    ]


def threshold_pins():
    lines = [".func bit(c, k) {floor((c + 128) / pow(2, k)) - 2 * floor((c + 128) / pow(2, k + 1))}"]
    for index in range(7):
        lines.append(f"vthr{index} thrlevel{index} 0 {{vsup * bit(thr_code, {index})}}")
        lines.append(f"rthr{index} thrlevel{index} thr{index} 10k")
    return lines


def core_lines():
    return [
        "xafe vdd 0 rfin nb pd thr0 thr1 thr2 thr3 thr4 thr5 thr6 detp detn outp outn afe",
        "xcomparator vdd 0 outp outn nb pd data comparator",
        "cdata data 0 10f",
    ]


def head(title, header, netlist, parameters):
    return [
        f"abbwake model: {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param {parameters}",
        "vsupply vdd 0 {vsup}",
        "",
        *bias_lines(),
        "",
    ]


def control_head():
    return [".control", "set num_threads=1", "option numdgt=8"]


def echo(*names):
    return [f"echo {name} = $&{name}" for name in names]


def input_deck(header, netlist, corner_vdd):
    """Input admittance of the core at the carrier, then the match loaded by it."""
    lines = head("input admittance and match gain", header, netlist, f"vsup={corner_vdd} thr_code=0")
    lines += [
        *threshold_pins(),
        *core_lines(),
        "",
        "* test current into RFIN, with a DC path the coupling capacitor lacks",
        "itest 0 rfin dc 0 ac 1",
        "rdc rfin 0 1g",
        "",
        "* the match alone, loaded by the core's admittance once it is known",
        f'.include "{ROOT}/benches/match.spice"',
        "vantenna antenna 0 dc 0 ac 1",
        "rantenna antenna source 50",
        "xmatch source load lmatch",
        "rload load 0 1meg",
        "cload load 0 100f",
        "",
        *control_head(),
        f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let admittance = 1 / v(rfin)",
        f"let input_capacitance = imag(admittance) / {2 * math.pi * CARRIER:.10g}",
        "let input_resistance = 1 / real(admittance)",
        *echo("input_capacitance", "input_resistance"),
        "alter rload = $&input_resistance",
        "alter cload = $&input_capacitance",
        f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let match_gain = abs(v(load))",
        *echo("match_gain"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search(temperature, prefix):
    """The project's threshold search at one supply and temperature, its results kept under prefix."""
    return [
        f"set thr_temp = {temperature:g}",
        f'.include "{ROOT}/benches/trim_threshold.inc"',
        f"let {prefix}_zero = thr_zero",
        f"let {prefix}_code = thr_trim",
        f"let {prefix}_step = thr_step_mv / 1000",
        f"let {prefix}_gain = thr_gain",
        f"let {prefix}_clamped = thr_clamped",
        f"let {prefix}_design = thr_design",
        *echo(*[f"{prefix}_{name}" for name in ("zero", "code", "step", "gain", "clamped", "design")]),
    ]


def threshold_deck(header, netlist, corner_vdd, corner_temp, raw):
    """Threshold trim at 1.2 V and 27 C, the DAC step, gain and limit at the corner, and .noise at the crossing.

    raw is the file, in the run's folder, that receives the integrated noise of every generator."""
    lines = head("threshold, chain and noise", header, netlist, f"vsup={corner_vdd} thr_code=0")
    lines += [
        *threshold_pins(),
        *core_lines(),
        "",
        "* antenna through the match, quiet",
        f'.include "{ROOT}/benches/match.spice"',
        "vantenna antenna 0 dc 0 ac 1",
        "rantenna antenna source 50",
        "xmatch source rfin lmatch",
        "",
        *control_head(),
        "set thr_outp = outp",
        "set thr_outn = outn",
        "set thr_detp = detp",
        "set thr_detn = detn",
        "",
        "* trim at 1.2 V and 27 C",
        f"alterparam vsup={TRIM_VDD:g}",
        *search(TRIM_TEMP, "trim"),
        "",
        "* crossing, dac step and gain at the corner",
        f"alterparam vsup={corner_vdd:g}",
        *search(corner_temp, "corner"),
        "",
        "* limited output at the lowest code",
        "alterparam thr_code=-64",
        "reset",
        f"option temp={corner_temp:g}",
        "op",
        "let limit_output = v(outp) - v(outn)",
        *echo("limit_output"),
        "",
        "* noise with the chain balanced at its crossing",
        "let balance_code = floor(corner_zero + 0.5)",
        *echo("balance_code"),
        "alterparam thr_code=$&balance_code",
        "reset",
        f"option temp={corner_temp:g}",
        "op",
        "let balance_output = v(outp) - v(outn)",
        *echo("balance_output"),
        "* KLU gives wrong .noise results, and a reset undoes an option",
        "option sparse",
        f"noise v(outp,outn) vantenna dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
        "let output_noise = onoise_total",
        *echo("output_noise"),
        "set filetype=ascii",
        f"write {raw.name} all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def carrier_run(name, amplitude, stop, window, limit=""):
    return [
        f"alterparam amplitude={amplitude:.6g}",
        "reset",
        "save v(rfin) v(detp) v(detn)",
        f"tran 10n {stop:g} 0 {limit or '100n'}",
        "let detector = v(detp) - v(detn)",
        f"let {name}_idle = detector[0]",
        f"meas tran {name}_level avg detector from={window[0]:g} to={window[1]:g}",
        f"meas tran {name}_rms rms v(rfin) from={window[0]:g} to={window[1]:g}",
        f"let inside = (time ge {window[0]:g}) and (time le {window[1]:g})",
        f"let {name}_step = {window[1] - window[0]:g} / (mean(inside) * length(time))",
        *echo(f"{name}_idle", f"{name}_level", f"{name}_rms", f"{name}_step"),
    ]


def detector_deck(header, netlist, corner_vdd, code, amplitudes):
    """Detector transients at two RF levels at RFIN, and the higher one again at half the step."""
    lines = head("detector at two levels", header, netlist, f"vsup={corner_vdd} thr_code={code} amplitude=0")
    lines += [
        *threshold_pins(),
        *core_lines(),
        "",
        "* carrier straight into RFIN, whose level is read back from the run",
        f"vrf carrier 0 sin(0 {{amplitude}} {CARRIER:g} 0 0 0)",
        "rcarrier carrier rfin 50",
        "",
        f".options method=trap trtol={TRTOL}",
        *control_head(),
        *carrier_run("low", amplitudes[0], WINDOW[1], WINDOW),
        *carrier_run("high", amplitudes[1], WINDOW[1], WINDOW),
        f"meas tran high_early avg detector from={CHECK_WINDOW[0]:g} to={CHECK_WINDOW[1]:g}",
        *echo("high_early"),
        "let half_limit = high_step / 2",
        "set half_limit = $&half_limit",
        *carrier_run("half", amplitudes[1], CHECK_STOP, CHECK_WINDOW, "$half_limit"),
        "rusage traniter trantime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compare_deck(header, netlist, corner_vdd, code, open_circuit):
    """Transistors at -44 dBm: antenna, match, afe and comparator."""
    lines = head("transistors at the agreement level", header, netlist, f"vsup={corner_vdd} thr_code={code}")
    lines += [
        *threshold_pins(),
        *core_lines(),
        "",
        "* antenna and match",
        f'.include "{ROOT}/benches/match.spice"',
        f"vrf antenna 0 sin(0 {open_circuit:.6g} {CARRIER:g} 0 0 0)",
        "rantenna antenna source 50",
        "xmatch source rfin lmatch",
        "",
        f".options method=trap trtol={TRTOL}",
        *control_head(),
        "save v(rfin) v(detp) v(detn) v(outp) v(outn)",
        f"tran 10n {WINDOW[1]:g} 0 100n",
        "let detector = v(detp) - v(detn)",
        "let output = v(outp) - v(outn)",
        "let detector_idle = detector[0]",
        "let output_idle = output[0]",
        f"meas tran detector_level avg detector from={WINDOW[0]:g} to={WINDOW[1]:g}",
        f"meas tran output_level avg output from={WINDOW[0]:g} to={WINDOW[1]:g}",
        f"meas tran rfin_rms rms v(rfin) from={WINDOW[0]:g} to={WINDOW[1]:g}",
        *echo("detector_idle", "detector_level", "output_idle", "output_level", "rfin_rms"),
        "rusage traniter trantime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_check(index, supply, temperature):
    """One run at a supply and temperature: the DATA edge and the first two rising CLK edges."""
    stop = 1.2e-6 + 1.9 * BIT
    names = [f"edge{index}", f"first{index}", f"second{index}"]
    return [
        f"alterparam vsup={supply:g}",
        "alterparam code=$best",
        "reset",
        f"option temp={temperature:g}",
        f"tran 2n {stop:g}",
        f"meas tran edge{index} when v(data)={supply / 2:g} rise=1",
        f"meas tran first{index} when v(clk)={supply / 2:g} rise=1",
        f"meas tran second{index} when v(clk)={supply / 2:g} rise=2",
        *echo(*names),
    ]


def oscillator_deck(header, netlist, conditions):
    """FTRIM set at 1.2 V and 27 C as benches/oscillator.spice sets it, then the clock at each condition."""
    lines = [
        "abbwake model: bit clock after trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "* gear with steps of 2 ns at most, because a longer step into a trip stalls the solver",
        ".options method=gear",
        f".param vsup={TRIM_VDD:g} code=32",
        *[f".param b{k}='floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)})'" for k in range(6)],
        "vsupply vdd 0 {vsup}",
        "",
        "* reference current from the chip",
        "iref vdd iref 1u",
        "riref vdd iref 10meg",
        "ciref vdd iref 1p",
        "",
        "* power-down released at 0.1 us, so the run latch starts cleared",
        "vpd pdlevel 0 pwl(0 {vsup} 0.1u {vsup} 0.102u 0)",
        "rpd pdlevel pd 10k",
        "xbias vdd 0 iref pd pdb nb pb bias",
        "",
        "* one rising data edge once the bias has settled",
        "vdata datalevel 0 pwl(0 0 1.2u 0 1.202u {vsup})",
        "rdata datalevel data 1k",
        "",
        "* static pins",
        "vstop stoplevel 0 0",
        "rstop stoplevel stop 10k",
        *[line for k in range(6) for line in (f"vtrim{k} trimlevel{k} 0 {{vsup*b{k}}}", f"rtrim{k} trimlevel{k} trim{k} 10k")],
        "",
        "xosc vdd 0 data stop pd pdb nb pb trim0 trim1 trim2 trim3 trim4 trim5 start clk relaxosc",
        "cclk clk 0 5f",
        "cstart start 0 5f",
        "",
        *control_head(),
        "save v(clk) v(data)",
        "",
        "* untrimmed ramp period",
        "alterparam code=32",
        "reset",
        f"option temp={TRIM_TEMP:g}",
        "tran 2n 14u",
        "meas tran rise32 when v(clk)=0.6 rise=1",
        "meas tran second32 when v(clk)=0.6 rise=2",
        "let period = second32 - rise32",
        "set period32 = $&period",
        "",
        "* linear prediction, C(k) proportional to 33 + k units, then a walk while the error falls",
        "* each step measures under names of its own, so no earlier measurement stands in for a failed one",
        "let guess = floor((33 + 32) * 5u / $period32 - 33 + 0.5)",
        "let guess = min(63, max(0, guess))",
        "set code = $&guess",
        "set direction = 0",
        "set best = -1",
        "set besterror = 1e9",
        "set steps = 0",
        "while $steps < 8",
        "  alterparam code=$code",
        "  reset",
        f"  option temp={TRIM_TEMP:g}",
        "  let stop = 1.4u + 1.7 * $period32 * (33 + $code) / 65",
        "  tran 2n $&stop",
        "  meas tran rise_$steps when v(clk)=0.6 rise=1",
        "  meas tran second_$steps when v(clk)=0.6 rise=2",
        "  let frequency = 1 / (second_$steps - rise_$steps)",
        "  echo code $code frequency $&frequency",
        "  let error = abs(frequency - 200k)",
        "  if error < $besterror",
        "    set besterror = $&error",
        "    set best = $code",
        "  else",
        "    break",
        "  end",
        "  if $direction = 0",
        "    if frequency > 200k",
        "      set direction = 1",
        "    else",
        "      set direction = -1",
        "    end",
        "  end",
        "  let next = $code + $direction",
        "  if next < 0 or next > 63",
        "    break",
        "  end",
        "  set code = $&next",
        "  let count = $steps + 1",
        "  set steps = $&count",
        "end",
        "echo ftrim_code = $best",
        "",
        "* the clock at each supply and temperature",
    ]
    for index, (supply, temperature) in enumerate(conditions):
        lines += clock_check(index, supply, temperature)
    lines += ["rusage traniter trantime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


NUMBER = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$")
FAILURES = ("simulation(s) aborted", "timestep too small", "failed to load", "no such vector", "error:")


def read_values(text, names):
    """The echoed 'name = value' lines of a log. Each name must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def check_log(text, code):
    lowered = text.lower()
    for sign in FAILURES:
        if sign in lowered:
            raise BenchError(f"ngspice reported '{sign}'")
    if code != 0:
        raise BenchError(f"ngspice stopped with code {code}")


def simulate(folder, name, deck, names):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    try:
        check_log(text, done.returncode)
        return read_values(text, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}; see {log}") from None


def noise_contributions(path):
    """Integrated output noise of every generator, in V, from an ASCII raw file of the noise2 plot."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if "Plotname: Integrated Noise" not in lines:
        raise BenchError(f"{path} holds no integrated noise")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
        words = " ".join(lines[values_at:]).split()
        values = [float(word) for word in words[1:count + 1]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file of one point") from None
    if len(values) != count:
        raise BenchError(f"{path} holds {len(values)} values for {count} names")
    return dict(zip(names, values))


def resistor_share(contributions):
    """Share of the output noise power that the kit's poly resistors make."""
    total = contributions.get("v(onoise_total)")
    if not total or total <= 0:
        raise BenchError("the noise run gave no total output noise")
    # each kit resistor is a subcircuit whose r3_cmc device is named nr1
    resistors = [value for name, value in contributions.items()
                 if name.startswith("v(onoise_total_") and name.endswith(".nr1)")]
    if not resistors:
        raise BenchError("the noise run lists no kit resistor")
    return sum(value ** 2 for value in resistors) / total ** 2


def clock_conditions(values, supplies_and_temperatures):
    """(first-sample offset, relative period error) at each condition, in bits."""
    conditions = []
    for index, (supply, temperature) in enumerate(supplies_and_temperatures):
        edge, first, second = (values[f"{name}{index}"] for name in ("edge", "first", "second"))
        if not 0 < edge < first < second:
            raise BenchError(f"no clock after the data edge at {supply:g} V and {temperature:g} C")
        conditions.append(((first - edge) / BIT - 0.5, (second - first) / BIT - 1))
    return conditions


def level_change(values, name):
    return values[f"{name}_level"] - values[f"{name}_idle"]


def decibels(model, transistors):
    """Distance of two levels of one sign, in dB."""
    if model * transistors <= 0:
        raise BenchError(f"a level of {model:g} V (model) against {transistors:g} V (transistors) has no ratio")
    return abs(20 * math.log10(model / transistors))


def run(folder, header, netlist, corner_vdd, corner_temp):
    ut = thermal_voltage(corner_temp)

    # match gain with the core's own admittance
    entry = simulate(folder, "input", input_deck(header, netlist, corner_vdd),
                     ["input_capacitance", "input_resistance", "match_gain"])

    # threshold, chain and noise
    raw = folder / "noise.raw"
    raw.unlink(missing_ok=True)
    names = [f"{prefix}_{name}" for prefix in ("trim", "corner")
             for name in ("zero", "code", "step", "gain", "clamped", "design")]
    names += ["limit_output", "balance_code", "balance_output", "output_noise"]
    chain = simulate(folder, "threshold", threshold_deck(header, netlist, corner_vdd, corner_temp, raw), names)
    if chain["trim_clamped"] or chain["corner_clamped"]:
        raise BenchError("the chain's zero crossing lies outside the threshold code range")
    step = chain["corner_step"]
    if step <= 0:
        raise BenchError(f"the dac step is {step:g} V")
    code = int(chain["trim_code"])
    share = resistor_share(noise_contributions(raw))
    if share <= 0:
        raise BenchError("the poly resistors make no noise in .noise")

    # detector law from two RF levels
    detector = simulate(folder, "detector", detector_deck(header, netlist, corner_vdd, code, FIT_AMPLITUDES),
                        [f"{name}_{value}" for name in ("low", "high", "half") for value in ("idle", "level", "rms", "step")]
                        + ["high_early"])
    early = detector["high_early"] - detector["high_idle"]
    step_change = 100 * abs((detector["half_level"] - detector["half_idle"]) / early - 1)
    if step_change >= STEP_LIMIT_PCT:
        raise BenchError(f"halving the step moves the detector level by {step_change:.2f} %")
    points = [(detector[f"{name}_rms"] * math.sqrt(2), level_change(detector, name)) for name in ("low", "high")]
    scale, slope = fit_detector(*points, ut)

    # transistors at the agreement level
    compare = simulate(folder, "compare", compare_deck(header, netlist, corner_vdd, code, open_circuit_peak(AGREEMENT_DBM)),
                       ["detector_idle", "detector_level", "output_idle", "output_level", "rfin_rms"])

    # bit clock
    supplies_and_temperatures = [(supply, temperature) for supply in SUPPLIES for temperature in TEMPERATURES]
    clock = simulate(folder, "clock", oscillator_deck(header, netlist, supplies_and_temperatures),
                     [f"{name}{index}" for index in range(len(supplies_and_temperatures))
                      for name in ("edge", "first", "second")])

    design = threshold(chain["corner_design"], chain["trim_zero"], chain["corner_zero"], step)
    receiver = Receiver(
        match_gain=entry["match_gain"],
        detector_scale=scale,
        detector_slope=slope,
        thermal_voltage=ut,
        design_threshold=design,
        trimmed_threshold=(code - chain["corner_zero"]) * step,
        threshold_step=step,
        chain_gain=chain["corner_gain"],
        chain_limit=fit_limit((chain["corner_zero"] + 64) * step, chain["limit_output"], chain["corner_gain"]),
        noise=detector_noise(chain["output_noise"], chain["corner_gain"]),
        clock=clock_conditions(clock, supplies_and_temperatures),
    )
    (folder / "model.json").write_text(json.dumps(asdict(receiver), indent=1) + "\n")

    transistor_one = compare["detector_level"] - compare["detector_idle"]
    transistor_output = compare["output_level"]
    worst_error = max(abs(error) for _, error in receiver.clock)
    return {
        # model against transistors
        "amplitude_error_db": decibels(receiver.baseband(AGREEMENT_DBM), transistor_output),
        "detector_level_error_db": decibels(receiver.one_level(AGREEMENT_DBM), transistor_one),
        # model
        "detection_probability": receiver.detection(DETECTION_DBM, SIGNATURES[40], TOLERANCE),
        "false_alarm_probability": receiver.false_alarm(SIGNATURES[40], TOLERANCE),
        # the probability itself underflows to 0 once the threshold is 38 sigma or more
        "false_alarm_bound_log10": receiver.false_alarm_bound_log10(),
        "sample_offset_ui": receiver.sample_offset(),
        "one_level_mv": 1e3 * receiver.one_level(AGREEMENT_DBM),
        "baseband_mv": 1e3 * receiver.baseband(AGREEMENT_DBM),
        "detection_one_level_mv": 1e3 * receiver.one_level(DETECTION_DBM),
        "threshold_mv": 1e3 * design,
        "sigma_n_mv": 1e3 * receiver.noise,
        "sigma_n_comparator_mv": 1e3 * chain["output_noise"],
        "conversion_gain_per_v": conversion_gain(scale, slope, ut),
        "detector_slope": slope,
        "match_gain_db": 20 * math.log10(receiver.match_gain),
        "chain_gain": receiver.chain_gain,
        "chain_limit_mv": 1e3 * receiver.chain_limit,
        "clock_error_pct": 100 * worst_error,
        # block-run checks
        "step_change_pct": step_change,
        "resistor_noise_pct": 100 * share,
        # transistors
        "transistor_one_level_mv": 1e3 * transistor_one,
        "transistor_baseband_mv": 1e3 * transistor_output,
        "transistor_rfin_mv": 1e3 * compare["rfin_rms"] * math.sqrt(2),
    }


def load_receiver(path):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    try:
        fields = json.loads(path.read_text())
        fields["clock"] = [tuple(pair) for pair in fields["clock"]]
        return Receiver(**fields)
    except (ValueError, TypeError, KeyError) as error:
        raise BenchError(f"{path}: {error}") from None


def sweep(runs, target):
    """P_D against RF power for both signature lengths and TOL 0 to 3, at each corner's model."""
    rows = []
    for corner, path in runs:
        receiver = load_receiver(path)
        for bits, signature in SIGNATURES.items():
            for tolerance in range(4):
                for power in SWEEP_DBM:
                    rows.append({"corner": corner, "bits": bits, "tolerance": tolerance, "power_dbm": power,
                                 "detection_probability": receiver.detection(power, signature, tolerance),
                                 "false_alarm_probability": receiver.false_alarm(signature, tolerance)})
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


def print_sweep(rows):
    for corner in dict.fromkeys(row["corner"] for row in rows):
        print(f"{corner}: detection probability (model)")
        print("  bits TOL " + " ".join(f"{power:7.0f}" for power in SWEEP_DBM) + "  dBm")
        for bits in SIGNATURES:
            for tolerance in range(4):
                line = [row["detection_probability"] for row in rows
                        if (row["corner"], row["bits"], row["tolerance"]) == (corner, bits, tolerance)]
                print(f"  {bits:4d} {tolerance:3d} " + " ".join(f"{value:7.4f}" for value in line))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", nargs="+", metavar="CORNER=MODEL_JSON",
                        help="print P_D against power from model bench runs instead of running one")
    parser.add_argument("--csv", default="build/model_sweep/detection.csv")
    args = parser.parse_args()
    try:
        if args.sweep:
            runs = [item.split("=", 1) for item in args.sweep]
            if any(len(pair) != 2 for pair in runs):
                raise BenchError("each sweep input is CORNER=PATH")
            print_sweep(sweep(runs, args.csv))
            return 0
        folder = Path(os.environ["SIGNOFF_DIR"])
        figures = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (BenchError, ModelError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: simulations took {used.ru_utime + used.ru_stime:.0f} CPU seconds", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
