"""Logic bench tests."""

import re
import shutil

import pytest

from bandgap.logic import LogicError, bench, read_figures

BENCH_END = """reset during read: request to load 91.55 us
pass reset during read: answered within 122 us
reset during read: 2 strobes
pass reset during read: one strobe per reset
failures = 0
reset_unknowns = 0
tb/trim_reg_tb.sv:307: $finish called at 7492066399 (1ps)
"""

OTP_CASES = {"programmed", "reload", "blank", "parity error", "ready at its bound",
             "ready past its bound", "reset during read"}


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

    # Every OTP case answers request within the controller's 122 us
    log = (tmp_path / "trim_reg_tb.log").read_text()
    answers = dict(re.findall(r"^(.+): request to (?:load|trim_error) (\S+) us$", log, re.M))
    assert set(answers) == OTP_CASES
    assert all(float(value) <= 122.0 for value in answers.values())
