import importlib.util
from pathlib import Path

import pytest

from waveform import MeasurementError

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", PLOTS)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

OSCILLATOR_LOG = """rise1               =  3.781445e-06
fall1               =  6.264719e-06
edge                =  1.201008e-06
first               =  {first}
fourth              =  {fourth}
ftrim_code = 32
"""


def oscillator_run(folder, supply, temperature, first, fourth):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt, {supply} V, {temperature} C\n.end\n")
    (folder / "run.log").write_text(OSCILLATOR_LOG.format(first=first, fourth=fourth))


def test_clock_frequency_is_three_periods_over_the_edge_span(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(OSCILLATOR_LOG.format(first="1.0e-06", fourth="1.6e-05"))
    assert plots.clock_frequency(log) == pytest.approx(200e3, rel=1e-9)
    log.write_text(OSCILLATOR_LOG.format(first="1.0e-06", fourth="1.75e-05"))
    assert plots.clock_frequency(log) == pytest.approx(181.818e3, rel=1e-5)


def test_clock_frequency_rejects_swapped_missing_or_garbled_edges(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(OSCILLATOR_LOG.format(first="1.6e-05", fourth="1.0e-06"))
    with pytest.raises(MeasurementError):
        plots.clock_frequency(log)
    log.write_text(OSCILLATOR_LOG.format(first="1.0e-06", fourth="nan"))
    with pytest.raises(MeasurementError):
        plots.clock_frequency(log)
    log.write_text(OSCILLATOR_LOG.format(first="1.0e-06", fourth="1.6e-05").replace("fourth", "third"))
    with pytest.raises(MeasurementError):
        plots.clock_frequency(log)
    with pytest.raises(MeasurementError, match="missing"):
        plots.clock_frequency(tmp_path / "absent.log")


def test_clock_points_read_each_run_with_its_own_conditions(tmp_path):
    oscillator_run(tmp_path / "tt_temp_70_vdd_1.32", 1.32, 70, "1.0e-06", "1.6e-05")
    oscillator_run(tmp_path / "tt_temp_0_vdd_1.08", 1.08, 0, "1.0e-06", "1.5e-05")
    points = sorted(plots.clock_points(tmp_path))
    assert [point[:3] for point in points] == [(1.08, 0.0, 32.0), (1.32, 70.0, 32.0)]
    assert points[0][3] == pytest.approx(3 / 14e-6)
    assert points[1][3] == pytest.approx(200e3)


def test_clock_points_fail_without_runs_or_conditions(tmp_path):
    with pytest.raises(MeasurementError, match="no oscillator run"):
        plots.clock_points(tmp_path / "absent")
    oscillator_run(tmp_path / "tt", 1.2, 27, "1.0e-06", "1.6e-05")
    (tmp_path / "tt" / "run.sp").write_text("* another title\n")
    with pytest.raises(MeasurementError, match="conditions"):
        plots.clock_points(tmp_path)


def test_detector_levels_read_the_echoed_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("s11_db = -12\nrf -60 dBm detector 1.5 mV rfin 5.8 mV\n"
                   "rf -50 dBm detector 15 mV rfin 18 mV\nrf -40 dBm detector 120 mV rfin 58 mV\n")
    assert plots.detector_levels(log) == [(-60.0, 1.5, 5.8), (-50.0, 15.0, 18.0), (-40.0, 120.0, 58.0)]


def test_detector_levels_fail_on_garbled_short_or_missing_runs(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rf -60 dBm detector 1.5 mV rfin 5.8 mV\nrf -50 dBm detector garbage mV rfin 18 mV\n"
                   "rf -40 dBm detector 120 mV rfin 58 mV\n")
    with pytest.raises(MeasurementError):
        plots.detector_levels(log)
    log.write_text("rf -60 dBm detector 1.5 mV rfin 5.8 mV\nrf -50 dBm detector 15 mV rfin 18 mV\n")
    with pytest.raises(MeasurementError):
        plots.detector_levels(log)
    log.write_text("rf -40 dBm detector 1.5 mV rfin 5.8 mV\nrf -50 dBm detector 15 mV rfin 18 mV\n"
                   "rf -60 dBm detector 120 mV rfin 58 mV\n")
    with pytest.raises(MeasurementError):
        plots.detector_levels(log)
    with pytest.raises(MeasurementError, match="missing"):
        plots.detector_plot(tmp_path / "absent.log", tmp_path / "out.png")


def test_detection_rows_skip_the_comment_and_check_their_columns(tmp_path):
    path = tmp_path / "detection.csv"
    path.write_text("# generated\ncorner,bits,tolerance,power_dbm,detection_probability\n"
                    "tt,40,0,-50,0.995\ntt,40,0,-55,0.2\n")
    rows = plots.detection_rows(path)
    assert [(row["power_dbm"], row["detection_probability"]) for row in rows] == [(-50, 0.995), (-55, 0.2)]
    path.write_text("corner,bits,power_dbm\ntt,40,-50\n")
    with pytest.raises(MeasurementError, match="columns"):
        plots.detection_rows(path)
    path.write_text("corner,bits,tolerance,power_dbm,detection_probability\ntt,40,0,-50,1.5\n")
    with pytest.raises(MeasurementError):
        plots.detection_rows(path)
    path.write_text("corner,bits,tolerance,power_dbm,detection_probability\ntt,40,0,-50\n")
    with pytest.raises(MeasurementError):
        plots.detection_rows(path)


@pytest.mark.parametrize("maker", [
    lambda folder: plots.detection_plot(folder / "detection.csv", folder / "out.png"),
    lambda folder: plots.trim_plot(folder / "run.log", folder / "out.png"),
    lambda folder: plots.receiver_plot(folder / "receiver.txt", folder / "out.png"),
    lambda folder: plots.clock_plot(folder / "oscillator", folder / "out.png"),
    lambda folder: plots.layout_plot(folder / "afe.gds"),
])
def test_a_missing_run_file_fails_with_its_name(tmp_path, maker):
    with pytest.raises(MeasurementError, match="absent|missing|no oscillator run"):
        maker(tmp_path / "absent")
    assert not (tmp_path / "absent" / "out.png").exists()


def test_the_command_fails_on_a_missing_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["plots.py", "trim", "--runs", str(tmp_path)])
    assert plots.main() == 1
    assert "missing" in capsys.readouterr().err
