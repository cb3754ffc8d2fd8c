import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# the package model/ and the bench benches/model.py share a name, and conftest puts benches first
sys.path.insert(0, str(ROOT))
sys.modules.pop("model", None)
from model.chain import baseband_level, detector_noise, fit_limit, threshold, threshold_range  # noqa: E402
from model.clock import sample_offsets, worst_sample_offset  # noqa: E402
from model.detector import (ModelError, bessel_i0, conversion_gain, detector_level, fit_detector,  # noqa: E402
                            open_circuit_peak, rfin_amplitude, thermal_voltage)
from model.frame import (bit_errors, detection_probability, false_alarm_probability, mismatch_distribution,  # noqa: E402
                         log10_q, q_function)
from model.receiver import Receiver  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UT = thermal_voltage(27)


def receiver(**changes):
    fields = dict(match_gain=9.2, detector_scale=0.25, detector_slope=1.3, thermal_voltage=UT, design_threshold=0.024,
                  trimmed_threshold=0.0245, threshold_step=0.0017, chain_gain=14.0, chain_limit=0.38, noise=0.0005,
                  clock=[(0.02, 0.01), (0.025, -0.012)])
    fields.update(changes)
    return Receiver(**fields)


@pytest.mark.parametrize("x, value", [(0.0, 0.5), (1.0, 0.158655254), (2.0, 0.022750132), (3.0, 1.349898e-3),
                                      (-1.0, 0.841344746)])
def test_q_function_at_known_points(x, value):
    assert q_function(x) == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("x, value", [(3.0, -2.869698), (10.0, -23.118053), (29.0, -184.48283)])
def test_log10_q_matches_the_q_function(x, value):
    assert log10_q(x) == pytest.approx(value, abs=2e-3)


def test_log10_q_runs_on_where_q_underflows():
    # Q(40) is about 10^-349.4, below the smallest double
    assert q_function(40.0) == 0.0
    assert log10_q(40.0) == pytest.approx(-349.43, abs=0.02)
    assert log10_q(30.0) == pytest.approx(math.log10(q_function(30.0)), abs=1e-6)


def test_false_alarm_bound_uses_the_lower_threshold():
    low = receiver(design_threshold=0.020).false_alarm_bound_log10()
    high = receiver(design_threshold=0.024).false_alarm_bound_log10()
    assert low > high
    assert receiver().false_alarm_bound_log10() == pytest.approx(log10_q((0.024 - 0.00085) / 0.0005), abs=1e-9)


@pytest.mark.parametrize("x, value", [(0.0, 1.0), (1.0, 1.266065878), (2.0, 2.279585302), (5.0, 27.23987182)])
def test_bessel_i0_at_known_points(x, value):
    assert bessel_i0(x) == pytest.approx(value, rel=1e-8)


def test_detector_is_square_law_at_small_amplitude():
    amplitude = 1e-3
    small = detector_level(amplitude, 0.25, 1.3, UT)
    assert small == pytest.approx(conversion_gain(0.25, 1.3, UT) * amplitude ** 2, rel=1e-3)
    assert detector_level(2 * amplitude, 0.25, 1.3, UT) / small == pytest.approx(4.0, rel=1e-3)
    # the Bessel law rises faster than the square law at large amplitude
    assert detector_level(0.05, 0.25, 1.3, UT) > conversion_gain(0.25, 1.3, UT) * 0.05 ** 2


def test_conversion_gain_of_a_quarter_volt_load():
    assert conversion_gain(0.25, 1.3, 0.025) == pytest.approx(0.25 / (4 * 0.0325 ** 2))


def test_detector_fit_recovers_its_law_in_either_order():
    points = [(amplitude, detector_level(amplitude, 0.25, 1.3, UT)) for amplitude in (0.018, 0.058)]
    for pair in (points, points[::-1]):
        scale, slope = fit_detector(*pair, UT)
        assert scale == pytest.approx(0.25, rel=1e-6) and slope == pytest.approx(1.3, rel=1e-6)


@pytest.mark.parametrize("points", [
    [(0.018, 0.02), (0.058, 0.01)],
    [(0.018, 0.02), (0.018, 0.03)],
    [(0.018, 0.02), (0.058, 0.02 * (0.058 / 0.018) ** 2 * 0.99)],
])
def test_detector_fit_fails_without_a_rising_super_square_law(points):
    with pytest.raises(ModelError):
        fit_detector(*points, UT)


def test_rfin_amplitude_from_available_power():
    assert open_circuit_peak(-44) == pytest.approx(3.99e-3, rel=2e-3)
    assert rfin_amplitude(-44, 9.0) == pytest.approx(9.0 * math.sqrt(8 * 50 * 1e-3 * 10 ** -4.4))
    with pytest.raises(ModelError):
        open_circuit_peak(-44, 0.0)


def test_baseband_limits_with_its_sign():
    assert baseband_level(0.03, 0.02, 14.0, 0.4) == pytest.approx(0.4 * math.tanh(14 * 0.01 / 0.4))
    assert baseband_level(0.01, 0.02, 14.0, 0.4) == pytest.approx(-baseband_level(0.03, 0.02, 14.0, 0.4))
    assert baseband_level(1.0, 0.02, 14.0, 0.4) == pytest.approx(0.4, rel=1e-9)


def test_limit_fit_recovers_the_tanh_limit_on_either_side():
    output = 0.4 * math.tanh(14 * 0.05 / 0.4)
    assert fit_limit(0.05, output, 14.0) == pytest.approx(0.4, rel=1e-6)
    assert fit_limit(-0.05, -output, 14.0) == pytest.approx(0.4, rel=1e-6)
    with pytest.raises(ModelError):
        fit_limit(0.05, 14.0 * 0.05, 14.0)
    with pytest.raises(ModelError):
        fit_limit(0.05, -output, 14.0)


def test_threshold_follows_the_crossing_and_keeps_half_a_step():
    assert threshold(14, -13.2, -13.0, 0.002) == pytest.approx(13.8 * 0.002)
    assert threshold(14, -13.0, -13.2, 0.002) == pytest.approx(14.2 * 0.002)
    assert threshold_range(0.024, 0.002) == pytest.approx((0.023, 0.025))


def test_noise_is_referred_through_the_gain():
    assert detector_noise(7e-3, 14.0) == pytest.approx(0.5e-3)
    with pytest.raises(ModelError):
        detector_noise(7e-3, 0.0)


def test_bit_errors_take_the_margin_on_each_side():
    p_10, p_01 = bit_errors(0.03, 0.01, 0.01)
    assert p_10 == pytest.approx(q_function(2.0)) and p_01 == pytest.approx(q_function(1.0))
    swapped = bit_errors(0.03, 0.02, 0.01)
    assert swapped == pytest.approx((q_function(1.0), q_function(2.0)))


def binomial_sum(bits, p, tolerance):
    return sum(math.comb(bits, k) * p ** k * (1 - p) ** (bits - k) for k in range(tolerance + 1))


def test_mismatch_distribution_of_equal_bits_is_binomial():
    counts = mismatch_distribution([0.1] * 8)
    assert len(counts) == 9 and sum(counts) == pytest.approx(1.0)
    assert counts[0] == pytest.approx(0.43046721) and counts[1] == pytest.approx(0.38263752)
    assert counts[2] == pytest.approx(math.comb(8, 2) * 0.01 * 0.9 ** 6)
    assert sum(mismatch_distribution([0.02] * 40)[:3]) == pytest.approx(binomial_sum(40, 0.02, 2))


def test_detection_needs_the_first_one_and_allows_tol_elsewhere():
    signature = bench.SIGNATURES[8]
    assert detection_probability(signature, 0.1, 0.1, 1) == pytest.approx(0.9 * (0.9 ** 7 + 7 * 0.1 * 0.9 ** 6))
    for tolerance in range(4):
        assert detection_probability(signature, 0.05, 0.05, tolerance) == pytest.approx(
            0.95 * binomial_sum(7, 0.05, tolerance))
    # '10010100' holds two more ones and five zeros, so swapping the error sides changes the answer
    ones_worse = detection_probability(signature, 0.1, 0.01, 0)
    zeros_worse = detection_probability(signature, 0.01, 0.1, 0)
    assert ones_worse == pytest.approx(0.9 ** 3 * 0.99 ** 5)
    assert zeros_worse == pytest.approx(0.99 ** 3 * 0.9 ** 5)


def test_false_alarm_of_a_noise_started_frame():
    signature = bench.SIGNATURES[8]
    assert false_alarm_probability(signature, 0.1, 0) == pytest.approx(0.1 ** 3 * 0.9 ** 5)
    assert false_alarm_probability(signature, 0.1, 1) > false_alarm_probability(signature, 0.1, 0)
    with pytest.raises(ModelError):
        false_alarm_probability("0110", 0.1, 0)


def test_signatures_start_with_one_and_have_their_lengths():
    for bits, signature in bench.SIGNATURES.items():
        assert len(signature) == bits and signature[0] == "1"


def test_sample_offsets_drift_from_the_first():
    assert sample_offsets(0.02, 0.01) == pytest.approx([0.02, 0.03, 0.04])
    assert sample_offsets(0.02, -0.05) == pytest.approx([0.02, -0.03, -0.08])


def test_worst_sample_offset_in_either_order():
    conditions = [(0.02, 0.01), (0.02, -0.05), (0.03, 0.0)]
    assert worst_sample_offset(conditions) == pytest.approx(0.08)
    assert worst_sample_offset(conditions[::-1]) == pytest.approx(0.08)
    assert worst_sample_offset([(0.06, 0.0), (0.02, 0.01)]) == pytest.approx(0.06)
    with pytest.raises(ModelError):
        worst_sample_offset([])


def test_receiver_picks_the_worst_threshold_for_each_probability():
    part = receiver(noise=0.01)
    low, high = part.thresholds()
    one = part.one_level(-50)
    detections = [detection_probability(bench.SIGNATURES[40], *bit_errors(one, level, part.noise), 0)
                  for level in (low, high)]
    alarms = [false_alarm_probability(bench.SIGNATURES[40], bit_errors(0.0, level, part.noise)[1], 0)
              for level in (low, high)]
    assert detections[0] != detections[1] and alarms[0] != alarms[1]
    assert part.detection(-50, bench.SIGNATURES[40], 0) == min(detections)
    assert part.false_alarm(bench.SIGNATURES[40], 0) == max(alarms)
    flipped = receiver(noise=0.01, threshold_step=-0.0017)
    assert flipped.detection(-50, bench.SIGNATURES[40], 0) == min(detections)
    assert flipped.false_alarm(bench.SIGNATURES[40], 0) == max(alarms)


def test_receiver_baseband_uses_its_own_trimmed_threshold():
    part = receiver()
    expected = baseband_level(part.one_level(-44), 0.0245, 14.0, 0.38)
    assert part.baseband(-44) == pytest.approx(expected)
    assert part.sample_offset() == pytest.approx(0.04)


def test_decibels_are_unsigned_and_need_levels_of_one_sign():
    assert bench.decibels(0.2, 0.1) == pytest.approx(20 * math.log10(2))
    assert bench.decibels(0.1, 0.2) == pytest.approx(20 * math.log10(2))
    assert bench.decibels(-0.1, -0.2) == pytest.approx(20 * math.log10(2))
    for pair in [(0.1, -0.2), (-0.1, 0.2), (0.0, 0.1)]:
        with pytest.raises(bench.BenchError):
            bench.decibels(*pair)


def test_values_are_read_once_each_and_garbage_fails():
    text = "noise\nmatch_gain = 9.2\ninput_resistance = 5.3e5\n"
    assert bench.read_values(text, ["match_gain", "input_resistance"]) == {"match_gain": 9.2, "input_resistance": 5.3e5}
    for broken in ["match_gain = abc\ninput_resistance = 1\n", "input_resistance = 1\n",
                   "match_gain = 1\nmatch_gain = 2\ninput_resistance = 1\n", "match_gain = nan\ninput_resistance = 1\n",
                   "match_gain =\ninput_resistance = 1\n"]:
        with pytest.raises(bench.BenchError):
            bench.read_values(broken, ["match_gain", "input_resistance"])


@pytest.mark.parametrize("text, code", [("doAnalyses: TRAN:  Timestep too small\n", 0),
                                        ("simulation(s) aborted\n", 0), ("Error: no such vector x\n", 0), ("", 1)])
def test_a_failed_simulation_fails(text, code):
    with pytest.raises(bench.BenchError):
        bench.check_log(text, code)


def test_noise_raw_gives_the_resistor_share():
    contributions = bench.noise_contributions(CASES / "model_noise.txt")
    assert contributions["v(onoise_total)"] == pytest.approx(2e-3)
    assert bench.resistor_share(contributions) == pytest.approx((1e-3 ** 2 + 0.5e-3 ** 2) / 2e-3 ** 2)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Plotname: Integrated Noise", "Plotname: Noise Spectral Density Curves"),
    lambda text: text.replace("No. Variables: 5", "No. Variables: 6"),
    lambda text: text.replace("1.000000000000000e-03", "x"),
    lambda text: "",
])
def test_a_garbled_noise_raw_fails(tmp_path, edit):
    path = tmp_path / "noise.raw"
    path.write_text(edit((CASES / "model_noise.txt").read_text()))
    with pytest.raises(bench.BenchError):
        bench.noise_contributions(path)


def test_noise_without_a_kit_resistor_fails():
    with pytest.raises(bench.BenchError):
        bench.resistor_share({"v(onoise_total)": 1e-3, "v(onoise_total_n.xafe.x0.nsg13_lv_nmos)": 1e-3})
    with pytest.raises(bench.BenchError):
        bench.noise_contributions(CASES / "absent.raw")


def test_clock_conditions_from_edges():
    values = {"edge0": 1.2e-6, "first0": 1.2e-6 + 2.6e-6, "second0": 3.8e-6 + 5.1e-6,
              "edge1": 1.2e-6, "first1": 1.2e-6 + 2.5e-6, "second1": 3.7e-6 + 4.9e-6}
    conditions = bench.clock_conditions(values, [(1.08, 0.0), (1.32, 70.0)])
    assert conditions[0] == pytest.approx((0.02, 0.02))
    assert conditions[1] == pytest.approx((0.0, -0.02))
    values["second1"] = values["first1"] - 1e-9
    with pytest.raises(bench.BenchError):
        bench.clock_conditions(values, [(1.08, 0.0), (1.32, 70.0)])


def test_sweep_writes_a_table_from_saved_models(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(__import__("json").dumps(__import__("dataclasses").asdict(receiver())))
    rows = bench.sweep([("tt", path)], tmp_path / "detection.csv")
    assert len(rows) == 2 * 4 * len(bench.SWEEP_DBM)
    text = (tmp_path / "detection.csv").read_text().splitlines()
    assert text[0] == "corner,bits,tolerance,power_dbm,detection_probability,false_alarm_probability"
    powers = [row["detection_probability"] for row in rows if row["bits"] == 40 and row["tolerance"] == 0]
    assert powers == sorted(powers)
    with pytest.raises(bench.BenchError):
        bench.load_receiver(tmp_path / "absent.json")


def run_bench(tmp_path, ngspice):
    tools = tmp_path / "bin"
    tools.mkdir()
    if ngspice is not None:
        (tools / "ngspice").write_text(ngspice)
        (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("ngspice", [
    None,
    "#!/bin/sh\nexit 0\n",
    "#!/bin/sh\necho 'input_capacitance = 1e-13'\necho 'input_resistance = 5e5'\necho 'match_gain = garbled'\n",
    "#!/bin/sh\necho 'input_capacitance = 1e-13'\necho 'input_resistance = 5e5'\necho 'match_gain = 9'\nexit 1\n",
])
def test_bench_fails_without_simulator_output(tmp_path, ngspice):
    done = run_bench(tmp_path, ngspice)
    assert done.returncode != 0
    assert " = " not in done.stdout
