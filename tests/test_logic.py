import pytest

from logic import BenchError, parse_bench, parse_reset

BENCH_LOG = """\
MISMATCH error_bit2_tol0 at 40257 ns: STOP 0 WAKE 0, model 1 0
CASE valid_8 340 0
CASE error_bit2_tol0 340 2
CASE valid_40 1620 0
TOTAL 3 2
correlator_tb.sv:341: $finish called at 6288005000 (1ps)
"""


def test_bench_log_gives_each_case_its_failures():
    assert parse_bench(BENCH_LOG) == {"valid_8": 0, "error_bit2_tol0": 2, "valid_40": 0}


def test_bench_log_sum_is_the_failure_count():
    assert sum(parse_bench(BENCH_LOG).values()) == 2


@pytest.mark.parametrize("log", [
    "",
    "TOTAL 0 0\n",
    BENCH_LOG.replace("TOTAL 3 2", "TOTAL 3 0"),
    BENCH_LOG.replace("TOTAL 3 2", "TOTAL 2 2"),
    BENCH_LOG.replace("TOTAL 3 2\n", ""),
    BENCH_LOG + "TOTAL 3 2\n",
    BENCH_LOG.replace("CASE valid_40 1620 0", "CASE valid_40 1620"),
    BENCH_LOG.replace("CASE valid_40 1620 0", "CASE valid_40 0 0"),
    BENCH_LOG.replace("CASE valid_40", "CASE valid_8"),
    BENCH_LOG.replace("TOTAL", "TIMEOUT\nTOTAL"),
    BENCH_LOG[: len(BENCH_LOG) // 2],
])
def test_garbled_bench_log_raises(log):
    with pytest.raises(BenchError):
        parse_bench(log)


def test_reset_log_gives_unknown_count():
    assert parse_reset("UNKNOWN 0 221\n$finish called\n") == 0
    assert parse_reset("UNKNOWN 4 221\n") == 4


@pytest.mark.parametrize("log", [
    "",
    "UNKNOWN 4\n",
    "UNKNOWN x 221\n",
    "UNKNOWN 0 0\n",
    "UNKNOWN 500 221\n",
    "UNKNOWN 0 221\nUNKNOWN 0 221\n",
])
def test_garbled_reset_log_raises(log):
    with pytest.raises(BenchError):
        parse_reset(log)
