"""The trimmed bench's reading of one operating point, against a stand-in session."""

import pytest

from bandgap.trim import TrimError
from bandgap.trimmed import OP_TRIES, Part


class Session:
    """Answers each operating point from a list of (vref, vtap, drop, sense, sentinel) states."""

    def __init__(self, states):
        self.states = list(states)
        self.solved = 0
        self.state = None
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return []

    def operating_point(self):
        self.state = self.states[min(self.solved, len(self.states) - 1)]
        self.solved += 1

    def value(self, expression):
        vref, vtap, drop, sense, sentinel = self.state
        return {"v(vref)": vref, "v(xbg.vtap)": vtap, "i(vprobe)": sentinel,
                "v(xbg.vbg)-v(xbg.xcore.a)": drop, "v(xbg.xstart.sense)": sense}[expression]


GOOD = (0.6001, 0.6003, 0.70, 1e-8, 0.0)
STOPPED = (0.2134, 0.4279, 0.48, 1e-7, 0.0)
LOADED = (0.5993, 0.5995, 0.70, 1e-8, -1e-12)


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
    session = Session([(0.0002, 0.0001, 0.01, 1e-8, 0.0)])
    with pytest.raises(TrimError, match="core check"):
        Part(session).read()


def test_residual_gmin_resets_and_solves_again():
    session = Session([LOADED, GOOD])
    part = Part(session)
    part.set(0, 1.8, 28)
    assert part.read() == pytest.approx(0.6001)
    assert session.solved == 2
    reset = session.commands.index("reset")
    after = session.commands[reset + 1:]
    assert "option reltol=1e-6" in after and "option temp=0" in after and "alter vsup dc=1.8" in after
    assert "alter vt2 dc=1.8" in after and "alter vt0 dc=0.0" in after


def test_residual_gmin_that_stays_fails():
    session = Session([LOADED])
    part = Part(session)
    part.set(70, 1.6, 33)
    with pytest.raises(TrimError, match="sentinel"):
        part.read()
    assert session.solved == OP_TRIES
