"""Flow bench tests."""

import pytest

from bandgap.flow import FlowError, count_drc, read_finish_counts, read_settings, read_timing

TIMING = """corner fast
setup_slack_ns = 37.3264
hold_slack_ns = 0.1144
max_slew_violations = 0
max_capacitance_violations = 2
[INFO ANT-0002] Found 0 net violations.
antenna_violations = 1
"""

FINISH = """max slew violation count 0
max fanout violation count 1
max cap violation count 0
setup violation count 0
hold violation count 3
"""

DRC = """violation type: Short
	srcs: net1 net2
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
violation type: Metal Spacing
	srcs: net3
	bbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer met2
"""


def test_reads_settings():
    text = "make[1]: Entering directory\nRESULTS_DIR: ./results/sky130hd/trim_top/base\nSDC_FILE: /p/flow/trim_top.sdc\n"
    assert read_settings(text, ("RESULTS_DIR", "SDC_FILE")) == {
        "RESULTS_DIR": "./results/sky130hd/trim_top/base", "SDC_FILE": "/p/flow/trim_top.sdc"}


def test_refuses_an_empty_setting():
    with pytest.raises(FlowError):
        read_settings("SDC_FILE: \n", ("SDC_FILE",))


def test_reads_timing():
    figures = read_timing(TIMING)
    assert figures["setup_slack_ns"] == pytest.approx(37.3264)
    assert figures["hold_slack_ns"] == pytest.approx(0.1144)
    assert figures["max_capacitance_violations"] == 2
    assert figures["antenna_violations"] == 1


def test_reads_a_negative_slack():
    figures = read_timing(TIMING.replace("hold_slack_ns = 0.1144", "hold_slack_ns = -0.0210"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.021)


@pytest.mark.parametrize("name", ["setup_slack_ns", "hold_slack_ns", "antenna_violations"])
def test_refuses_missing_timing(name):
    text = "\n".join(line for line in TIMING.splitlines() if not line.startswith(name))
    with pytest.raises(FlowError):
        read_timing(text)


def test_refuses_unreadable_slack():
    with pytest.raises(FlowError):
        read_timing(TIMING.replace("37.3264", "INF?"))


def test_counts_drc():
    assert count_drc(DRC) == 2
    assert count_drc("") == 0


def test_reads_finish_counts():
    assert sum(read_finish_counts(FINISH).values()) == 4


def test_refuses_missing_finish_count():
    with pytest.raises(FlowError):
        read_finish_counts(FINISH.replace("hold violation count 3\n", ""))
