"""The trimmed bench's reading of one operating point, against a stand-in session."""

from contextlib import contextmanager

import pytest

from bandgap.session import SessionError
from bandgap.trim import TrimError
from bandgap.trimmed import OP_TRIES, SETTLE_TIME, SETTLE_TRIES, Part


class Session:
    """Answers each operating point from a list of (vref, vtap, drop, sense, sentinel) states.

    Operating points in a circuit loaded with .nodeset cards take their states from a second list,
    and a transient in a circuit loaded with .ic cards ends on SETTLED.
    """

    def __init__(self, states, seeded=(), garbled=False):
        self.states = list(states)
        self.seeded_states = list(seeded)
        self.garbled = garbled
        self.solved = 0
        self.solved_seeded = 0
        self.state = None
        self.commands = []
        self.loaded = []
        self.stack = []
        self.transients = []

    def command(self, text):
        self.commands.append(text)
        return []

    def operating_point(self):
        if self.stack and self.stack[-1][0] == ".nodeset":
            self.state = self.seeded_states[min(self.solved_seeded, len(self.seeded_states) - 1)]
            self.solved_seeded += 1
        else:
            self.state = self.states[min(self.solved, len(self.states) - 1)]
            self.solved += 1

    def value(self, expression):
        vref, vtap, drop, sense, sentinel = self.state
        return {"v(vref)": vref, "v(xbg.vtap)": vtap, "i(vprobe)": sentinel,
                "v(xbg.vbg)-v(xbg.xcore.a)": drop, "v(xbg.xstart.sense)": sense}[expression]

    def nodes(self):
        if self.stack and self.stack[-1][0] == ".ic":
            if self.garbled:
                raise SessionError("nodes.ic holds a line that is not a node voltage: .ic v(vref) = 0.6q")
            return dict(SETTLED)
        return {"vref": self.state[0], "xbg.vtap": self.state[1]}

    def seeded(self, card, nodes):
        return card, dict(nodes)

    @contextmanager
    def circuit(self, deck):
        self.loaded.append(deck)
        self.stack.append(deck)
        try:
            yield
        finally:
            self.stack.pop()

    def transient(self, step, stop):
        assert self.stack[-1][0] == ".ic"
        self.transients.append((stop, self.commands[-8:]))


GOOD = (0.6001, 0.6003, 0.70, 1e-8, 0.0)
SOLVED = (0.5995, 0.5996, 0.70, 1e-8, 0.0)
STOPPED = (0.2134, 0.4279, 0.48, 1e-7, 0.0)
LOADED = (0.5993, 0.5995, 0.70, 1e-8, -1e-12)
DEAD = (0.5995, 0.5996, 0.01, 1e-8, 0.0)
SETTLED = {"vref": 0.59951, "xbg.vtap": 0.59962}


def good_first(states, **options):
    """A session whose first point is an equilibrium, read at 27 C and 1.8 V."""
    session = Session([GOOD, *states], **options)
    part = Part(session)
    part.set(27, 1.8, 38)
    assert part.read() == pytest.approx(0.6001)
    part.set(0, 1.95, 38)
    return session, part


def test_equilibrium_read_once():
    print("trimmed: an equilibrium is read on the first operating point")
    session = Session([GOOD])
    assert Part(session).read() == pytest.approx(0.6001)
    assert session.solved == 1
    assert not session.loaded


def test_stopped_point_solved_again():
    print("trimmed: a point that stops twice is read on the third operating point")
    session = Session([STOPPED, STOPPED, GOOD])
    assert Part(session).read() == pytest.approx(0.6001)
    assert session.solved == 3


def test_stopped_point_fails_without_an_earlier_point():
    print("trimmed: a first point that never settles fails the sample")
    session = Session([STOPPED])
    with pytest.raises(TrimError, match="equilibrium.*no earlier point"):
        Part(session).read()
    assert session.solved == OP_TRIES
    assert not session.loaded


def test_stopped_point_solved_from_a_settled_transient(capsys):
    print("trimmed: a stopped point settles from the last good point and is solved from the transient's end")
    session, part = good_first([STOPPED], seeded=[SOLVED])
    assert part.read() == pytest.approx(0.5995)
    assert session.solved == 1 + OP_TRIES and session.solved_seeded == 1
    assert session.loaded == [(".ic", {"vref": 0.6001, "xbg.vtap": 0.6003}), (".nodeset", SETTLED)]
    assert not session.stack
    ((stop, before),) = session.transients
    assert stop == SETTLE_TIME
    assert "option temp=0" in before and "alter vsup dc=1.95" in before and "alter vt5 dc=1.95" in before
    assert "solved again from a settled transient" in capsys.readouterr().out

    assert part.good == {"vref": 0.5995, "xbg.vtap": 0.5996}


def test_point_that_never_settles_fails():
    print("trimmed: a point still stopped after every settled transient fails the sample")
    session, part = good_first([STOPPED], seeded=[STOPPED])
    with pytest.raises(TrimError, match=f"equilibrium.*off the tap.*after {SETTLE_TRIES} settled"):
        part.read()
    assert len(session.transients) == SETTLE_TRIES
    assert session.loaded[2] == (".ic", SETTLED)
    assert not session.stack


def test_residual_gmin_in_the_seeded_circuit_fails():
    print("trimmed: a seeded operating point with a residual conductance fails the sample")
    session, part = good_first([STOPPED], seeded=[LOADED])
    with pytest.raises(TrimError, match="sentinel"):
        part.read()


def test_core_check_after_settling():
    print("trimmed: a settled point must pass the core check too")
    session, part = good_first([STOPPED], seeded=[DEAD])
    with pytest.raises(TrimError, match="core check"):
        part.read()
    assert not session.stack


def test_garbled_node_voltages_fail():
    print("trimmed: garbled node voltages from the settling run fail the sample")
    session, part = good_first([STOPPED], seeded=[SOLVED], garbled=True)
    with pytest.raises(TrimError, match="settling run failed.*not a node voltage"):
        part.read()
    assert session.solved_seeded == 0
    assert not session.stack


def test_garbled_print_fails():
    print("trimmed: a value that ngspice does not print fails the run")

    class Garbled(Session):
        def value(self, expression):
            raise SessionError(f"ngspice printed no value for {expression}")

    with pytest.raises(SessionError):
        Part(Garbled([GOOD])).read()


def test_core_check_after_equilibrium():
    print("trimmed: an equilibrium with a dead core fails the core check")
    session = Session([(0.0002, 0.0001, 0.01, 1e-8, 0.0)])
    with pytest.raises(TrimError, match="core check"):
        Part(session).read()


def test_residual_gmin_resets_and_solves_again():
    print("trimmed: a residual conductance resets the circuit, which gets every setting again")
    session = Session([LOADED, GOOD])
    part = Part(session)
    part.load(1e-10)
    part.set(0, 1.8, 28)
    assert part.read() == pytest.approx(0.6001)
    assert session.solved == 2
    reset = session.commands.index("reset")
    after = session.commands[reset + 1:]
    assert "option reltol=1e-6" in after and "option temp=0" in after and "alter vsup dc=1.8" in after
    assert "alter vt2 dc=1.8" in after and "alter vt0 dc=0.0" in after
    assert "alter itester dc=1e-10" in after


def test_residual_gmin_that_stays_fails():
    print("trimmed: a residual conductance that stays fails the sample")
    session = Session([LOADED])
    part = Part(session)
    part.set(70, 1.6, 33)
    with pytest.raises(TrimError, match="sentinel"):
        part.read()
    assert session.solved == OP_TRIES
