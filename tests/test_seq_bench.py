import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import seq_bench  # noqa: E402

OUTPUT = """start_up_us = 5.526
FAIL 9226.0 ns prog_long: BREAK_ON after exactly 3 edges
checks = 25787
failures = 1
reset_checks = 181
reset_unknown_outputs = 2
seq_done = 1
tb/hoylift_tb.sv:514: $finish called at 256350000 (1ps)
"""


def test_results_read():
    figures = seq_bench.read_results(OUTPUT)
    assert figures == {"checks": 25787, "failures": 1, "reset_checks": 181,
                       "reset_unknown_outputs": 2, "start_up_us": 5.526}


def test_unfinished_run_fails():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.read_results(OUTPUT.replace("seq_done = 1", ""))


def test_missing_figure_fails():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.read_results(OUTPUT.replace("reset_unknown_outputs = 2\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.read_results(OUTPUT.replace("failures = 1", "failures = x"))


@pytest.mark.parametrize("name", ["checks", "reset_checks"])
def test_no_checks_fails(name):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.read_results(OUTPUT.replace(f"\n{name} = ", f"\n{name} = 0\nignored = "))


def test_empty_output_fails():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.read_results("")
