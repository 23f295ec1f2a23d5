"""The trimmed bench's reading of one operating point, against a stand-in session."""

import pytest

from bandgap.trim import TrimError
from bandgap.trimmed import OP_TRIES, Part


class Session:
    """Answers each operating point from a list of (vref, vtap, drop, sense) states."""

    def __init__(self, states):
        self.states = list(states)
        self.solved = 0
        self.state = None

    def operating_point(self):
        self.state = self.states[min(self.solved, len(self.states) - 1)]
        self.solved += 1

    def value(self, expression):
        vref, vtap, drop, sense = self.state
        return {"v(vref)": vref, "v(xbg.vtap)": vtap,
                "v(xbg.vbg)-v(xbg.xcore.a)": drop, "v(xbg.xstart.sense)": sense}[expression]


GOOD = (0.6001, 0.6003, 0.70, 1e-8)
STOPPED = (0.2134, 0.4279, 0.48, 1e-7)


def test_equilibrium_read_once():
    session = Session([GOOD])
    assert Part(session).read() == pytest.approx(0.6001)
    assert session.solved == 1


def test_stopped_point_solved_again():
    session = Session([STOPPED, STOPPED, GOOD])
    assert Part(session).read() == pytest.approx(0.6001)
    assert session.solved == 3


def test_stopped_point_fails_after_the_last_try():
    session = Session([STOPPED])
    with pytest.raises(TrimError, match="equilibrium"):
        Part(session).read()
    assert session.solved == OP_TRIES


def test_core_check_after_equilibrium():
    session = Session([(0.0002, 0.0001, 0.01, 1e-8)])
    with pytest.raises(TrimError, match="core check"):
        Part(session).read()
