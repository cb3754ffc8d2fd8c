import math

import numpy as np
import pytest

from waveform import MeasurementError, crossings, level_at, mean, open_circuit_peak, read_table


def square(period, high, time):
    return np.where((time % period) < period / 2, high, 0.0)


def test_crossings_find_rising_and_falling_edges_of_a_sine():
    time = np.linspace(0, 10e-6, 20001)
    values = 0.6 - 0.5 * np.cos(2 * math.pi * 200e3 * time)
    rising = crossings(time, values, 0.6, rising=True)
    falling = crossings(time, values, 0.6, rising=False)
    assert rising[0] == pytest.approx(1.25e-6, abs=2e-9)
    assert falling[0] == pytest.approx(3.75e-6, abs=2e-9)
    assert rising[1] - rising[0] == pytest.approx(5e-6, rel=1e-6)


def test_crossings_interpolate_between_samples():
    assert crossings([0.0, 1.0], [0.0, 1.0], 0.25) == [pytest.approx(0.25)]
    assert crossings([0.0, 1.0], [1.0, 0.0], 0.25, rising=False) == [pytest.approx(0.75)]


def test_crossings_reject_unequal_arrays():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_mean_of_a_square_wave_is_half_its_height_on_an_uneven_grid():
    time = np.sort(np.concatenate((np.linspace(0, 4e-6, 4001), np.linspace(1e-6, 1.01e-6, 500)[1:-1])))
    values = square(1e-6, 2.0, time)
    assert mean(time, values, 0.0, 4e-6) == pytest.approx(1.0, rel=2e-3)
    assert mean(time, values, 0.0, 0.4e-6) == pytest.approx(2.0, rel=1e-6)


def test_mean_rejects_a_window_outside_the_run():
    with pytest.raises(MeasurementError):
        mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_level_at_interpolates_and_rejects_outside_times():
    assert level_at([0.0, 2.0], [0.0, 1.0], 1.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        level_at([0.0, 2.0], [0.0, 1.0], 3.0)


def test_open_circuit_peak_of_minus_44_dbm_is_4_mv():
    assert open_circuit_peak(-44) == pytest.approx(3.99e-3, rel=2e-3)
    assert open_circuit_peak(-30) / open_circuit_peak(-44) == pytest.approx(10 ** (14 / 20), rel=1e-9)
    with pytest.raises(MeasurementError):
        open_circuit_peak(-44, 0.0)


def test_read_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(wake) v(data)\n 0 0 1.2\n 1e-6 1.2 0\n 2e-6 1.2 0\n")
    table = read_table(path)
    assert list(table) == ["time", "v(wake)", "v(data)"]
    assert table["v(data)"][0] == 1.2


@pytest.mark.parametrize("text", ["", " time v(wake)\n 0 x\n 1 2\n", " time a\n 0 1\n 0 2\n", " time a b\n 0 1\n 1 2\n"])
def test_read_table_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
