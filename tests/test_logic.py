"""Logic bench tests."""

import shutil

import pytest

from bandgap.logic import LogicError, bench, read_figures

BENCH_END = """pass reload: code held
failures = 0
reset_unknowns = 0
trim_reg_tb.sv:168: $finish called at 1693726579 (1ps)
"""


def test_reads_both_counts():
    assert read_figures(BENCH_END) == {"failures": 0, "reset_unknowns": 0}


def test_reads_nonzero_counts():
    figures = read_figures("failures = 8\nreset_unknowns = 3\n")
    assert figures == {"failures": 8, "reset_unknowns": 3}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "reset_unknowns = 0\n",
    "",
    "failures = 0\nfailures = 1\nreset_unknowns = 0\n",
    "failures = x\nreset_unknowns = 0\n",
    "failures = -1\nreset_unknowns = 0\n",
    "FAIL failures = 0\nreset_unknowns = 0\n",
])
def test_refuses_missing_or_bad_counts(text):
    with pytest.raises(LogicError):
        read_figures(text)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_bench_passes(tmp_path):
    print("running the trim register bench")
    assert bench(tmp_path) == {"failures": 0, "reset_unknowns": 0}
