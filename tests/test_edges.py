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


TIED = "1.0e-06 v(data) rise\n3.5e-06 v(clk) rise\n{first}\n{second}\n3.6e-06 v(clk) fall\n"
STOP = "3.5001e-06 v(xdut.stop) rise"
WAKE = "3.5002e-06 v(wake) rise"


def test_correlator_edges_from_one_clock_edge_are_one_event_in_either_order(tmp_path):
    one = TIED.format(first=STOP, second=WAKE)
    # the other run: WAKE at the same 3.5002 us, STOP later at 3.5003 us, so the two cross in the other order
    other = TIED.format(first=WAKE, second="3.5003e-06 v(xdut.stop) rise")
    for first, second in ((one, other), (other, one)):
        result = edges.compare(edges.read_edges(write(tmp_path, "a", first)), edges.read_edges(write(tmp_path, "b", second)))
        assert result["same_sequence"] == 1
        # edges paired by signal: STOP moved by 0.2 ns and WAKE not at all (paired by place it would read 0.1 ns)
        assert result["largest_shift_ns"] == pytest.approx(0.2)


def test_a_clock_or_data_edge_between_correlator_edges_still_orders_them(tmp_path):
    split = "1.0e-06 v(data) rise\n3.5e-06 v(clk) rise\n3.5001e-06 v(xdut.stop) rise\n3.55e-06 v(data) fall\n3.5502e-06 v(wake) rise\n3.6e-06 v(clk) fall\n"
    joined = "1.0e-06 v(data) rise\n3.5e-06 v(clk) rise\n3.5001e-06 v(xdut.stop) rise\n3.5002e-06 v(wake) rise\n3.55e-06 v(data) fall\n3.6e-06 v(clk) fall\n"
    for first, second in ((split, joined), (joined, split)):
        result = edges.compare(edges.read_edges(write(tmp_path, "a", first)), edges.read_edges(write(tmp_path, "b", second)))
        assert result["same_sequence"] == 0 and math.isnan(result["largest_shift_ns"])


def test_a_missing_correlator_edge_in_a_tie_is_a_different_sequence(tmp_path):
    both = TIED.format(first=STOP, second=WAKE)
    alone = TIED.format(first=STOP, second="")
    alone = "\n".join(line for line in alone.splitlines() if line) + "\n"
    for first, second in ((both, alone), (alone, both)):
        result = edges.compare(edges.read_edges(write(tmp_path, "a", first)), edges.read_edges(write(tmp_path, "b", second)))
        assert result["same_sequence"] == 0
