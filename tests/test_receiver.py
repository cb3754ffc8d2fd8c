import numpy as np
import pytest

import receiver
from waveform import MeasurementError


def table(case, wake_at=None, stop_at=None, clk_edges=(), one_mv=60.0, idle_ua=4.0, pd_na=30.0,
          false_start=True, abort_at=None, threshold_mv=14.0):
    time = np.arange(0, case.stop + 5e-9, 10e-9)
    def step(at):
        return np.where(time >= at, 1.2, 0.0) if at is not None else np.zeros_like(time)
    def pulse(begin, width):
        return np.where((time >= begin) & (time < begin + width), 1.2, 0.0)
    clk = np.zeros_like(time)
    for edge in clk_edges:
        clk[(time >= edge) & (time < edge + 1e-6)] = 1.2
    data = np.zeros_like(time)
    start = np.zeros_like(time)
    stop = step(stop_at)
    if case.false_start and false_start:
        data += pulse(case.false_start + 0.6e-6, 1e-6)
        start += pulse(case.false_start + 0.6e-6, 30e-9)
        clk[(time >= case.false_start + 3.1e-6) & (time < case.false_start + 4.1e-6)] = 1.2
        aborted = case.false_start + 3.2e-6 if abort_at is None else abort_at
        stop = np.maximum(stop, pulse(aborted, case.frame_start - aborted))
    current = np.where(time < receiver.RELEASE, pd_na * 1e-9, idle_ua * 1e-6)
    # the trimmed idle DETP - DETN lies threshold_mv below the trip, which the table puts at 0
    detn = np.full_like(time, 0.95 + threshold_mv * 1e-3)
    frame = case.frame_start
    detn[(time >= frame) & (time < frame + receiver.BIT)] -= one_mv * 1e-3
    return {"time": time, "v(wake)": step(wake_at), "v(data)": data, "v(clk)": clk, "v(xdut.start)": start,
            "v(xdut.detp)": np.full_like(time, 0.95), "v(xdut.detn)": detn, "v(xdut.stop)": stop,
            "i(vmeter)": current}


VALUES = {"trims_done": 1, "thr_trim": 2.0, "thr_zero": -12.0, "thr_step_mv": 2.0, "ftrim_trim": 31.0, "ftrim_error_pct": 0.4}


def test_receiver_figures_have_known_answers():
    case = receiver.scenario("receiver")
    result = receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6), VALUES, 1.2)
    assert result["wake"] == 1
    assert result["wake_time_us"] == pytest.approx(88.0, abs=0.02)
    assert result["pd_current_na"] == pytest.approx(30.0, rel=0.02)
    assert result["idle_current_ua"] == pytest.approx(4.0, rel=1e-6)
    assert result["one_level_mv"] == pytest.approx(60.0, rel=0.01)
    assert result["threshold_ratio"] == pytest.approx(14.0 / 60.0, rel=0.01)
    assert result["false_start_aborted"] == 1 and result["thr_step_mv"] == 2.0


def test_threshold_ratio_is_read_in_the_check_not_from_the_trim_codes():
    case = receiver.scenario("receiver")
    # the trim's codes and step (VALUES) would give (2 + 12) * 2 mV = 28 mV; the check holds 7 mV
    result = receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6, threshold_mv=7.0), VALUES, 1.2)
    assert result["threshold_ratio"] == pytest.approx(7.0 / 60.0, rel=0.01)
    # an idle level above the trip reads as a negative threshold, not as its size
    result = receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6, threshold_mv=-7.0), VALUES, 1.2)
    assert result["threshold_ratio"] == pytest.approx(-7.0 / 60.0, rel=0.01)


def test_a_wake_before_the_frame_is_no_correct_wake():
    case = receiver.scenario("receiver")
    result = receiver.figures(case, table(case, wake_at=30e-6, stop_at=90e-6), VALUES, 1.2)
    assert result["wake"] == 0


def test_no_wake_prints_no_wake_time():
    case = receiver.scenario("receiver")
    result = receiver.figures(case, table(case, stop_at=60e-6), VALUES, 1.2)
    assert result["wake"] == 0 and "wake_time_us" not in result


def test_a_running_oscillator_in_the_idle_window_fails():
    case = receiver.scenario("receiver")
    with pytest.raises(MeasurementError):
        receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6, clk_edges=[47e-6]), VALUES, 1.2)


def test_false_wake_needs_the_frame_ended():
    case = receiver.scenario("false_wake")
    assert receiver.figures(case, table(case, stop_at=60e-6), VALUES, 1.2)["wake"] == 0
    assert receiver.figures(case, table(case, wake_at=70e-6, stop_at=60e-6), VALUES, 1.2)["wake"] == 1
    with pytest.raises(MeasurementError):
        receiver.figures(case, table(case), VALUES, 1.2)


def test_ripple_counts_late_data_edges_only():
    case = receiver.scenario("ripple")
    quiet = table(case)
    quiet["v(data)"] = np.where((quiet["time"] > 5e-6) & (quiet["time"] < 8e-6), 1.2, 0.0)
    assert receiver.SETTLE + receiver.RELEASE > 8e-6
    assert receiver.figures(case, quiet, VALUES, 1.2)["wake"] == 0
    late = table(case)
    late["v(data)"] = np.where((late["time"] > 40e-6) & (late["time"] < 40.1e-6), 1.2, 0.0)
    result = receiver.figures(case, late, VALUES, 1.2)
    assert result["wake"] == 1 and result["data_edges"] == 1


def test_an_unfinished_trim_fails():
    case = receiver.scenario("receiver")
    with pytest.raises(MeasurementError):
        receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6), {"trims_done": 0}, 1.2)
    with pytest.raises(KeyError):
        receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6), {"trims_done": 1}, 1.2)


def test_false_start_must_start_and_abort_a_frame():
    case = receiver.scenario("receiver")
    assert receiver.aborted_false_start(case, table(case, wake_at=90e-6, stop_at=90e-6), 0.6)
    assert not receiver.aborted_false_start(case, table(case, wake_at=90e-6, stop_at=90e-6, false_start=False), 0.6)
    # a frame that runs to its second clock edge before STOP is no abort on the first sample
    late = table(case, wake_at=90e-6, stop_at=90e-6, abort_at=case.false_start + 9e-6)
    late["v(clk)"][(late["time"] >= case.false_start + 8e-6) & (late["time"] < case.false_start + 8.5e-6)] = 1.2
    assert not receiver.aborted_false_start(case, late, 0.6)


def test_false_start_comes_after_the_threshold_settles():
    case = receiver.scenario("receiver")
    assert case.false_start - receiver.RELEASE >= 30e-6
    assert case.frame_start - case.false_start >= 3 * receiver.BIT


def test_rf_step_figures_have_known_answers():
    rms = 0.035 / np.sqrt(2)
    values = {"setting_step": 45e-12, "half_step": 22e-12, "setting_rms": rms, "half_rms": rms * 1.01, "ac_peak": 0.0354}
    result = receiver.rf_figures(values)
    assert result["step_ps"] == pytest.approx(45.0) and result["half_step_ps"] == pytest.approx(22.0)
    assert result["rfin_peak_mv"] == pytest.approx(35.0)
    assert result["halving_db"] == pytest.approx(20 * np.log10(1 / 1.01))
    assert result["halving_db"] < 0
    assert result["ac_db"] == pytest.approx(20 * np.log10(0.035 / 0.0354))
    swapped = receiver.rf_figures(dict(values, setting_rms=rms * 1.01, half_rms=rms))
    assert swapped["halving_db"] == pytest.approx(-result["halving_db"])


def test_rf_step_fails_on_a_missing_or_empty_figure():
    values = {"setting_step": 45e-12, "half_step": 22e-12, "setting_rms": 0.025, "half_rms": 0.0252, "ac_peak": 0.0354}
    for name in values:
        with pytest.raises(MeasurementError):
            receiver.rf_figures({key: value for key, value in values.items() if key != name})
        with pytest.raises(MeasurementError):
            receiver.rf_figures(dict(values, **{name: 0.0}))


def test_threshold_pins_hold_then_step_in_code_order():
    changes = receiver.code_changes()
    assert changes[0] == (receiver.RELEASE + receiver.SETTLE, "thr_low")
    times = [moment for moment, _ in changes]
    assert all(later - earlier >= receiver.DWELL - 1e-12 for earlier, later in zip(times[1:], times[2:]))
    wave = receiver.threshold_wave(6)
    assert wave.startswith("pwl(0 {vsup * thr_bit(thr_hold, 6)}") and "thr_step(32)" in wave


def test_bursts_follow_the_signature_first_bit_first():
    bursts = receiver.bursts_of("10010100", 50e-6)
    assert np.allclose(bursts, [(50e-6, 55e-6), (65e-6, 70e-6), (75e-6, 80e-6)], rtol=0, atol=1e-12)
    assert np.allclose(receiver.bursts_of("0110", 0.0), [(5e-6, 15e-6)], rtol=0, atol=1e-12)
    case = receiver.scenario("receiver")
    assert case.bursts[1:] == receiver.bursts_of(receiver.SIGNATURE, case.frame_start)


def test_signature_pins_put_the_first_bit_on_sig0():
    bits = receiver.signature_bits("10010100")
    assert bits[:8] == [1, 0, 0, 1, 0, 1, 0, 0] and len(bits) == 40 and sum(bits[8:]) == 0
    # SIG[7:0] = 8'b00101001
    assert sum(bit << index for index, bit in enumerate(receiver.signature_bits(receiver.SIGNATURE))) == 0b00101001


def slipped_frame_wakes(signature, slip):
    """A false start read as '1', '0', '0' ahead of the frame, so the frame's first bits meet signature[slip:]."""
    return signature.startswith("100"[:slip]) and signature[slip:] == signature[:len(signature) - slip]


def test_a_frame_slipped_by_the_false_start_cannot_match():
    case = receiver.scenario("receiver")
    slip = round((case.frame_start - case.false_start) / receiver.BIT)
    assert slip == 3
    assert slipped_frame_wakes("10010010", slip)
    assert not slipped_frame_wakes(receiver.SIGNATURE, slip)
    assert receiver.scenario("digital_path").signature == receiver.SIGNATURE == "10010100"


def test_the_signature_is_valid():
    signature = receiver.SIGNATURE
    assert signature[0] == "1" and len(signature) == 8
    assert max(len(gap) for gap in signature.split("1")[1:]) <= 2


def test_false_wake_sends_exactly_two_wrong_bits():
    case = receiver.scenario("false_wake")
    sent = "10000000"
    assert case.bursts == receiver.bursts_of(sent, case.frame_start)
    wrong = [index for index, (bit, expected) in enumerate(zip(sent, case.signature)) if bit != expected]
    assert wrong == [3, 5] and case.tolerance == 0


def test_envelope_has_real_edges():
    text = receiver.envelope([(1e-6, 2e-6)], edge=10e-9)
    assert text.split() == ["0", "0", "1e-06", "0", "1.01e-06", "1", "2e-06", "1", "2.01e-06", "0"]


def test_echoed_values_are_read_and_garbage_fails():
    assert receiver.echoed("thr_trim = 3\nnoise line\nftrim_trim = 31\n") == {"thr_trim": 3.0, "ftrim_trim": 31.0}
    with pytest.raises(MeasurementError):
        receiver.echoed("thr_trim = three\n")


def test_a_finished_run_has_no_verdict_against_it():
    assert receiver.run_verdict("coarse_retries = 0\nfine_retries = 0\ntrims_done = 1\n", 0) is None


def test_each_retried_trim_accounts_for_one_aborted_transient():
    aborted = "tran simulation(s) aborted\n"
    assert receiver.run_verdict(aborted + "coarse_retries = 1\nfine_retries = 0\n", 0) is None
    assert receiver.run_verdict(2 * aborted + "coarse_retries = 0\nfine_retries = 2\n", 0) is None
    assert "2 aborted and 1 retried" in receiver.run_verdict(2 * aborted + "coarse_retries = 1\n", 0)
    assert "1 aborted and 0 retried" in receiver.run_verdict(aborted + "fine_retries = 0\n", 0)
    assert receiver.run_verdict(aborted + "fine_retries = 0\ncheck_retries = 1\n", 0) is None
    assert "2 aborted and 1 retried" in receiver.run_verdict(2 * aborted + "check_retries = 1\n", 0)


def test_a_stopped_check_runs_again_with_trap_on_the_carrier_and_gear_without_it():
    control = receiver.check_control(receiver.scenario("receiver"), 1.2, 27.0, "table.txt")
    trans = [line.strip() for line in control if line.strip().startswith("tran ")]
    assert trans == ["tran 0.5n 0.000102 0 5e-09", "tran 0.5n 0.000102 0 2.5e-09", "tran 0.5n 0.000102 0 1.25e-09"]
    assert control.count("if time[length(time) - 1] lt 0.000101999") == 2
    assert [line.strip() for line in control if "method" in line] == ["option method=trap"] * 3
    assert control.index("echo check_retries = $check_retries") > control.index("  set check_retries = 2")
    for name in ("digital_path", "ripple"):
        case = receiver.scenario(name)
        control = receiver.check_control(case, 1.2, 27.0, "table.txt")
        assert [line.strip() for line in control if "method" in line] == ["option method=trap"] * 2 + ["option method=gear"]
        assert [line.strip() for line in control if line.strip().startswith("tran ")][1:] == \
            [f"tran 0.5n {case.stop:.9g} 0 2.5e-09"] * 2


def test_a_crash_or_a_missing_library_or_a_failed_trim_is_a_verdict():
    assert "code 1" in receiver.run_verdict("trims_done = 1\n", 1)
    assert receiver.run_verdict("d_cosim failed to load simulation binary.\n", 0)
    assert "stopped short 3 times" in receiver.run_verdict("trim_failed = 7\n", 1)
    with pytest.raises(MeasurementError):
        receiver.run_verdict("fine_retries = two\n", 0)


def test_trim_retries_run_trap_at_half_and_a_quarter_of_the_step_then_fail():
    lines = receiver.trim_transient("fine", 87.5e-6, "v(data)", False)
    trans = [line.strip() for line in lines if line.strip().startswith("tran ")]
    methods = [line.strip() for line in lines if line.strip().startswith("option method")]
    assert trans == ["tran 20n 8.75e-05 0 5e-09", "tran 20n 8.75e-05 0 2.5e-09", "tran 20n 8.75e-05 0 1.25e-09"]
    assert methods == ["option method=trap"] * 3
    assert lines[-3:] == ["  echo trim_failed = 7", "  quit 1", "end"]
    assert lines.count("if time[length(time) - 1] lt 8.7499e-05") == 3


def test_the_check_runs_at_its_own_reltol_and_an_eighth_of_it_at_half_step():
    for name, expected in (("ripple", "0.001"), ("receiver", "0.0003"), ("false_wake", "0.0003")):
        control = receiver.check_control(receiver.scenario(name), 1.2, 27.0, "table.txt")
        assert [line.strip() for line in control if "reltol" in line] == [f"option reltol={expected}"] * 3
    half = receiver.check_control(receiver.scenario("receiver"), 1.2, 27.0, "table.txt", half_step=True)
    assert [line.strip() for line in half if "reltol" in line] == ["option reltol=3.75e-05"] * 3
    # and at half the largest step, in the first run and in each rerun
    trans = [line.strip() for line in half if line.strip().startswith("tran ")]
    assert trans == ["tran 0.5n 0.000102 0 2.5e-09", "tran 0.5n 0.000102 0 1.25e-09", "tran 0.5n 0.000102 0 6.25e-10"]
    trims = [line.strip() for line in receiver.trim_transient("fine", 87.5e-6, "v(data)", True) if line.strip().startswith("tran ")]
    assert trims == ["tran 20n 8.75e-05 0 2.5e-09", "tran 20n 8.75e-05 0 1.25e-09", "tran 20n 8.75e-05 0 6.25e-10"]


def test_trims_keep_the_deck_reltol_and_rf_step_runs_at_the_carrier_setting():
    trims = receiver.trim_control()
    assert {line.strip() for line in trims if "reltol" in line} == {"option reltol=0.0001"}
    assert receiver.rf_step_control("table.txt").count("option reltol=0.0003") == 2


def test_the_40_bit_run_sets_len40_and_sends_its_signature():
    case = receiver.scenario("receiver40")
    assert len(case.signature) == 40 and case.signature != case.signature[::-1]
    assert max(len(gap) for gap in case.signature.split("1")) <= 2
    assert len(case.bursts) == 14 and case.bursts[0] == (case.frame_start, case.frame_start + 2 * receiver.BIT)
    assert case.stop == pytest.approx(case.frame_start + 41 * receiver.BIT)
    pins = receiver.static_pins(receiver.signature_bits(case.signature), case.len40)
    assert "vlen40 len40_drive 0 {vsup}" in pins and "vsig2 sig2_drive 0 {vsup * 0}" in pins
    assert "vlen40 len40_drive 0 0" in receiver.static_pins(receiver.signature_bits(receiver.SIGNATURE))


def test_the_40_bit_run_reads_its_wake():
    case = receiver.scenario("receiver40")
    values = {"trims_done": 1, "thr_trim": 1, "thr_step_mv": 1.0, "ftrim_trim": 32, "ftrim_error_pct": 0.5}
    time = np.arange(0, case.stop + 5e-9, 10e-9)
    waves = {name: np.zeros_like(time) for name in ("v(wake)", "v(data)", "v(clk)", "v(xdut.stop)")}
    waves["v(wake)"] = np.where(time >= case.frame_start + 40 * receiver.BIT, 1.2, 0.0)
    waves["time"] = time
    result = receiver.figures(case, waves, values, 1.2)
    assert result["wake"] == 1
    assert result["wake_time_us"] == pytest.approx((case.frame_start + 40 * receiver.BIT - receiver.RELEASE) * 1e6, abs=0.02)
    waves["v(wake)"] = np.zeros_like(time)
    assert receiver.figures(case, waves, values, 1.2)["wake"] == 0


def test_digital_path_figures_have_known_answers():
    case = receiver.scenario("digital_path")
    result = receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6, one_mv=68.0), VALUES, 1.2)
    assert result["wake"] == 1 and result["false_start_aborted"] == 1
    assert result["wake_time_us"] == pytest.approx(88.0, abs=0.02)
    assert result["one_level_mv"] == pytest.approx(68.0, rel=0.01)
    assert result["ftrim_code"] == 31.0 and result["thr_code"] == 2.0
    assert "pd_current_na" not in result and "threshold_ratio" not in result


def test_digital_path_frame_that_does_not_wake():
    case = receiver.scenario("digital_path")
    result = receiver.figures(case, table(case, stop_at=87.7e-6), VALUES, 1.2)
    assert result["wake"] == 0 and "wake_time_us" not in result
    early = receiver.figures(case, table(case, wake_at=30e-6, stop_at=90e-6), VALUES, 1.2)
    assert early["wake"] == 0


def test_digital_path_false_start_must_abort_on_its_first_sample():
    case = receiver.scenario("digital_path")
    missing = receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6, false_start=False), VALUES, 1.2)
    assert missing["false_start_aborted"] == 0 and missing["wake"] == 1
    late = table(case, wake_at=90e-6, stop_at=90e-6, abort_at=case.false_start + 9e-6)
    late["v(clk)"][(late["time"] >= case.false_start + 8e-6) & (late["time"] < case.false_start + 8.5e-6)] = 1.2
    assert receiver.figures(case, late, VALUES, 1.2)["false_start_aborted"] == 0


def test_digital_path_fails_on_a_missing_column_or_level():
    case = receiver.scenario("digital_path")
    for name in ("v(xdut.detn)", "v(xdut.stop)", "v(clk)"):
        waves = table(case, wake_at=90e-6, stop_at=90e-6)
        del waves[name]
        with pytest.raises(KeyError):
            receiver.figures(case, waves, VALUES, 1.2)
    with pytest.raises(MeasurementError):
        receiver.figures(case, table(case, wake_at=90e-6, stop_at=90e-6, one_mv=-5.0), VALUES, 1.2)


def test_digital_path_is_the_receiver_frame_without_a_carrier():
    frame = receiver.scenario("digital_path")
    carried = receiver.scenario("receiver")
    assert frame.bursts == carried.bursts and frame.stop == carried.stop and frame.signature == carried.signature
    assert (frame.frame_start, frame.false_start) == (carried.frame_start, carried.false_start)
    assert carried.carrier and not frame.carrier


def test_digital_path_deck_pulls_the_frame_from_detn_with_the_carrier_envelope():
    frame = receiver.scenario("digital_path")
    text = receiver.deck(frame, "header.spice", "netlist.spice", 1.08, 0.0, "table.txt", "correlator.spice",
                         current=70e-9)
    lines = text.splitlines()
    assert "gframe xdut.detn 0 envelope 0 {rf_on * 7e-08}" in lines and "vrf antenna carrier 0" in lines
    assert not any(line.startswith("brf ") or "pulse(" in line for line in lines)
    assert f"venvelope envelope 0 pwl({receiver.envelope(frame.bursts)})" in lines
    carried = receiver.deck(receiver.scenario("receiver"), "header.spice", "netlist.spice", 1.08, 0.0, "table.txt",
                            "correlator.spice").splitlines()
    assert not any(line.startswith("gframe") for line in carried)
    assert any(line.startswith("brf antenna carrier") for line in carried)
    # the decks differ only in the frame's source and in the setting of the check's last retry
    skipped = ("gframe", "vrf", "brf", "*", "  option method=", "  tran 0.5n")
    assert [line for line in lines if not line.startswith(skipped)] == \
        [line for line in carried if not line.startswith(skipped)]
    assert [line for line in lines if line.startswith("  option method=")][-1] == "  option method=gear"
    assert [line for line in carried if line.startswith("  option method=")][-1] == "  option method=trap"


def test_digital_path_checks_at_the_receiver_setting():
    control = receiver.check_control(receiver.scenario("digital_path"), 1.32, 70.0, "table.txt")
    assert "option reltol=0.0003" in control and "option method=trap" in control
    assert "tran 0.5n 0.000102 0 5e-09" in control and "linearize" in control
    assert "alterparam rf_on=1" in control and not any("xtrtol" in line for line in control)


def test_frame_current_per_corner_and_an_unknown_corner_fails():
    assert receiver.frame_current("tt") == pytest.approx(68.6e-9)
    assert set(receiver.FRAME_CURRENT) == {"tt", "ss_cold", "ff_hot"}
    assert all(10e-9 < current < 200e-9 for current in receiver.FRAME_CURRENT.values())
    for corner in ("ss_hot", "", "TT"):
        with pytest.raises(MeasurementError):
            receiver.frame_current(corner)
    for current in (0.0, -68.6e-9):
        with pytest.raises(MeasurementError):
            receiver.frame_lines(current)


def test_edge_lines_are_in_time_order():
    case = receiver.scenario("digital_path")
    waves = table(case, wake_at=90e-6, stop_at=89.9e-6, clk_edges=[87.66e-6])
    edges = [line.split() for line in receiver.edge_lines(waves, 0.6)]
    times = [float(moment) for moment, _, _ in edges]
    assert times == sorted(times) and all(len(edge) == 3 for edge in edges)
    clock = [(float(moment), kind) for moment, name, kind in edges if name == "v(clk)"]
    assert clock[-2][1] == "rise" and clock[-2][0] == pytest.approx(87.655e-6, abs=1e-12)
    assert clock[-1][1] == "fall" and clock[-1][0] == pytest.approx(88.655e-6, abs=1e-12)
    assert edges[-1][1:] == ["v(wake)", "rise"]
