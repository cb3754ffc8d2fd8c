import math

import pytest

import edges
from waveform import MeasurementError

RUN = "1.0e-06 v(data) rise\n3.5e-06 v(clk) rise\n6.0e-06 v(clk) fall\n9.0e-06 v(wake) rise\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_equal_sequences_report_their_largest_shift(tmp_path):
    shifted = RUN.replace("3.5e-06", "3.52e-06")
    result = edges.compare(edges.read_edges(write(tmp_path, "a", RUN)), edges.read_edges(write(tmp_path, "b", shifted)))
    assert result["same_sequence"] == 1 and result["edges"] == 4
    assert result["largest_shift_ns"] == pytest.approx(20.0)
    reverse = edges.compare(edges.read_edges(write(tmp_path, "b", shifted)), edges.read_edges(write(tmp_path, "a", RUN)))
    assert reverse["largest_shift_ns"] == pytest.approx(20.0)


def test_an_extra_or_swapped_edge_is_a_different_sequence(tmp_path):
    extra = RUN + "9.5e-06 v(clk) rise\n"
    swapped = RUN.replace("v(clk) rise", "v(clk) fall", 1)
    for other in (extra, swapped):
        for first, second in ((RUN, other), (other, RUN)):
            result = edges.compare(edges.read_edges(write(tmp_path, "a", first)), edges.read_edges(write(tmp_path, "b", second)))
            assert result["same_sequence"] == 0 and math.isnan(result["largest_shift_ns"])


def test_missing_garbled_or_unordered_edges_fail(tmp_path):
    with pytest.raises(MeasurementError):
        edges.read_edges(tmp_path / "none")
    for text in ("", "1e-6 v(data) up\n", "soon v(data) rise\n", "2e-6 v(data) rise\n1e-6 v(clk) rise\n"):
        with pytest.raises(MeasurementError):
            edges.read_edges(write(tmp_path, "bad", text))
