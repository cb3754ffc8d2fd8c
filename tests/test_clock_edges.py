import sys

import numpy as np
import pytest

import clock_edges
from waveform import MeasurementError, read_table

SUPPLY = 1.2
PERIOD = 4.8e-6
LATENCY = 2.3e-6
# the start from idle comes later than a realigned clock
START_LATENCY = LATENCY + 70e-9
FIRST = 1.2e-6
# start from idle, reference window, two falling-edge windows, one ending on a shifted rise, and the last window
LENGTHS = [START_LATENCY + 1.75 * PERIOD, LATENCY + 2.75 * PERIOD, 2 * PERIOD, LATENCY + 1.75 * PERIOD,
           2 * PERIOD - 250e-9, 2 * PERIOD]
LABELS = ["start", "reference", "fall 0.5 1e-06", "fall 0.95 1e-09", "realign -2.5e-07", "last"]


def data_rises(lengths=LENGTHS):
    return list(FIRST + np.concatenate(([0.0], np.cumsum(lengths[:-1]))))


def stop_of(lengths=LENGTHS):
    return FIRST + sum(lengths)


def expected(lengths=LENGTHS):
    rises = data_rises(lengths)
    ends = rises[1:] + [stop_of(lengths)]
    latencies = [START_LATENCY] + [LATENCY] * (len(rises) - 1)
    return [start + latency + k * PERIOD for start, end, latency in zip(rises, ends, latencies) for k in range(4)
            if start + latency + k * PERIOD < end]


def ramps(transitions, stop, step=20e-9):
    """Time and level of a logic signal from (time, rising) transitions with 1 ns ramps."""
    points = [(0.0, 0.0)]
    for moment, rising in sorted(transitions):
        points += [(moment, SUPPLY * (not rising)), (moment + 1e-9, SUPPLY * rising)]
    times = np.array([moment for moment, _ in points] + [stop])
    levels = np.array([level for _, level in points] + [points[-1][1]])
    return times, levels


def table(tmp_path, clk_rises, width=100e-9, lengths=LENGTHS, name="run.txt", until=None):
    """A wrdata table of DATA and of CLK pulses of one width (a runt is a (time, width) pair)."""
    stop = stop_of(lengths)
    rises = data_rises(lengths)
    data = [(moment, True) for moment in rises] + [(moment + PERIOD, False) for moment in rises]
    clk = []
    for rise in clk_rises:
        rise, pulse = rise if isinstance(rise, tuple) else (rise, width)
        clk += [(rise, True), (rise + pulse, False)]
    data_times, data_levels = ramps(data, stop)
    clk_times, clk_levels = ramps(clk, stop)
    grid = np.unique(np.round(np.concatenate((np.arange(0, stop, 20e-9), data_times, clk_times, [stop])), 13))
    grid = grid[grid <= np.round(stop if until is None else until, 13)]
    rows = np.column_stack((grid, np.interp(grid, data_times, data_levels), np.interp(grid, clk_times, clk_levels)))
    path = tmp_path / name
    np.savetxt(path, rows, fmt="%.12e", header="time v(data) v(clk)", comments="")
    return path


def plan(tmp_path, lengths=LENGTHS, labels=LABELS):
    path = tmp_path / "clock_edges_plan.txt"
    lines = [f"supply {SUPPLY}"] + [f"window {label}" for label in labels] + [f"stop {stop_of(lengths):.12g}"]
    path.write_text("\n".join(lines) + "\n")
    return clock_edges.read_plan(path)


def judge(tmp_path, clk_rises, **options):
    lengths = options.pop("lengths", LENGTHS)
    return clock_edges.judge(read_table(table(tmp_path, clk_rises, lengths=lengths, **options)), plan(tmp_path, lengths))


def test_a_clean_clock_has_no_wrong_edge_and_gives_its_period(tmp_path):
    for width in (100e-9, PERIOD / 2):
        verdict = judge(tmp_path, expected(), width=width)
        assert verdict.wrong == 0 and verdict.faults == []
        assert verdict.events == len(LENGTHS) - 2
        assert verdict.period == pytest.approx(PERIOD, rel=1e-4)
        assert verdict.latency == pytest.approx(LATENCY, rel=1e-3)


def test_each_wrong_edge_counts_once_and_a_shift_twice(tmp_path):
    rises = expected()
    extra = rises[6] + 0.5 * PERIOD
    runt = (rises[8] + 0.3 * PERIOD, 5e-9)
    cases = {
        "extra": (sorted(rises + [extra]), 1),
        "missing": (rises[:7] + rises[8:], 1),
        "runt": (rises + [runt], 1),
        "shifted": (rises[:9] + [rises[9] + 80e-9] + rises[10:], 2),
        "within the match": (rises[:9] + [rises[9] - 40e-9] + rises[10:], 0),
        "all four": (rises[:7] + [rises[8], runt, rises[9] + 80e-9, extra] + rises[10:], 5),
        "second rise of the start moved": (rises[:1] + [rises[1] + 80e-9] + rises[2:], 2),
    }
    for name, (clock, count) in cases.items():
        verdict = judge(tmp_path, clock)
        assert verdict.wrong == count, name
    kinds = sorted(kind for _, kind in judge(tmp_path, cases["all four"][0]).faults)
    assert kinds == ["extra", "extra", "missing", "missing", "runt"]


def test_a_rise_just_before_a_realigning_edge_is_optional(tmp_path):
    for before, required in ((30e-9, False), (70e-9, True)):
        lengths = LENGTHS[:4] + [LATENCY + PERIOD + before] + LENGTHS[5:]
        rises = expected(lengths)
        late = data_rises(lengths)[5] - before
        assert any(abs(rise - late) < 1e-12 for rise in rises)
        present = judge(tmp_path, rises, lengths=lengths)
        absent = judge(tmp_path, [rise for rise in rises if abs(rise - late) > 1e-12], lengths=lengths)
        assert present.wrong == 0
        assert absent.wrong == int(required)


def test_a_stopped_transient_counts_every_window_it_did_not_finish(tmp_path):
    rises = expected()
    stopped = data_rises()[3] + 0.5 * PERIOD
    verdict = judge(tmp_path, rises, until=stopped)
    assert verdict.unreached == 3 and verdict.wrong == 3 and verdict.events == 1
    assert verdict.stopped == pytest.approx(stopped, abs=20e-9)
    shifted = rises[:5] + [rises[5] + 80e-9] + rises[6:]
    assert judge(tmp_path, shifted, until=stopped).wrong == 5
    for early in (FIRST + 0.5 * PERIOD, data_rises()[1] + PERIOD):
        assert judge(tmp_path, rises, until=early).wrong == len(LENGTHS)


def test_missing_garbled_or_short_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        clock_edges.read_plan(tmp_path / "none")
    for text in ("supply 1.2\nwindow start\nwindow reference\nwindow last\n",
                 "supply 1.2\nwindow reference\nwindow start\nwindow last\nstop 1e-3\n",
                 "supply 1.2\nwindow start\nwindow reference\nstop 1e-3\n",
                 "supply 1.2\nwindow start\nwindow reference\nwindow last\nstop soon\n",
                 "volts 1.2\nwindow start\nwindow reference\nwindow last\nstop 1e-3\n"):
        (tmp_path / "bad").write_text(text)
        with pytest.raises(MeasurementError):
            clock_edges.read_plan(tmp_path / "bad")
    path = table(tmp_path, expected())
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    with pytest.raises(MeasurementError):
        read_table(path)
    with pytest.raises(MeasurementError):
        judge(tmp_path, expected()[:3] + expected()[5:])
    with pytest.raises(MeasurementError):
        clock_edges.judge(read_table(table(tmp_path, expected())), plan(tmp_path, labels=LABELS + ["last"]))


def test_the_script_prints_the_sum_and_fails_without_every_table(tmp_path, monkeypatch, capsys):
    plan(tmp_path)
    rises = expected()
    table(tmp_path, rises, name="clock_edges_receiver.txt")
    table(tmp_path, rises[:7] + rises[8:], name="clock_edges_trims.txt")
    monkeypatch.setattr(sys, "argv", ["clock_edges.py", str(tmp_path)])
    assert clock_edges.main() != 0
    assert "wrong_clock_edges" not in capsys.readouterr().out

    table(tmp_path, rises, name="clock_edges_fine.txt", until=data_rises()[4] + PERIOD)
    assert clock_edges.main() == 0
    printed = capsys.readouterr().out
    assert "wrong_clock_edges_receiver = 0" in printed
    assert "wrong_clock_edges_trims = 1" in printed
    assert "wrong_clock_edges_fine = 2" in printed
    assert "wrong_clock_edges = 3" in printed
    assert "period_us_receiver = 4.8" in printed
