"""ngspice pipe session."""

import math

import pytest

from bandgap.session import Session, SessionError, read_nodes

DECK = """session test
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.end
"""


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(DECK)
    return path


def test_divider_and_alter(deck, tmp_path):
    print("session: divider reads 0.75 V, then 1.5 V after alter")
    with Session(deck, tmp_path) as session:
        session.operating_point()
        assert session.value("v(b)") == pytest.approx(0.75, rel=1e-6)
        session.command("alter v1 dc=2")
        session.operating_point()
        assert session.value("v(b)") == pytest.approx(1.5, rel=1e-6)


def test_unknown_vector_fails(deck, tmp_path):
    print("session: an unknown vector must fail")
    with Session(deck, tmp_path) as session:
        session.operating_point()
        with pytest.raises(SessionError):
            session.value("v(nowhere)")


RC = """session test with a capacitor
v1 a 0 1
r1 a b 1k
c1 b 0 1u
r2 b 0 3k
.end
"""


@pytest.fixture
def rc(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text(RC)
    return path


def test_node_voltages(deck, tmp_path):
    print("session: the divider's node voltages read 1 V and 0.75 V")
    with Session(deck, tmp_path) as session:
        session.operating_point()
        assert session.nodes() == pytest.approx({"a": 1.0, "b": 0.75})


def test_transient_from_seeded_initial_conditions(rc, tmp_path):
    print("session: the RC node charges from 0 V towards 0.75 V with a 0.75 ms time constant")
    with Session(rc, tmp_path) as session:
        seeded = session.seeded(".ic", {"a": 1.0, "b": 0.0})
        assert seeded.read_text().splitlines()[-2:] == [".ic v(b)=0.0", ".end"]
        with session.circuit(seeded):
            session.transient(1e-5, 1e-3)
            assert session.nodes()["b"] == pytest.approx(0.75 * (1 - math.exp(-1 / 0.75)), abs=1e-5)
        session.operating_point()
        assert session.value("v(b)") == pytest.approx(0.75, rel=1e-6)


def test_nodeset_leaves_the_solution(rc, tmp_path):
    print("session: a .nodeset far from the solution still solves to 0.75 V, then the first circuit is back")
    with Session(rc, tmp_path) as session:
        with session.circuit(session.seeded(".nodeset", {"b": 0.2})):
            session.operating_point()
            assert session.value("v(b)") == pytest.approx(0.75, rel=1e-6)
            assert len(session.circuits) == 2
        assert session.circuits == ["session test with a capacitor"]


def test_lost_circuit_fails(rc, tmp_path):
    print("session: a circuit list that differs from the session's must fail")
    with Session(rc, tmp_path) as session:
        session.circuits.append("a circuit never loaded")
        with pytest.raises(SessionError, match="circuits"):
            session.check_circuits()


def test_deck_without_end_fails(tmp_path):
    print("session: a deck that does not close with .end cannot be seeded")
    path = tmp_path / "open.sp"
    path.write_text(DECK.replace(".end\n", ""))
    with Session(path, tmp_path) as session:
        with pytest.raises(SessionError, match=".end"):
            session.seeded(".ic", {"b": 0.5})


@pytest.mark.parametrize("text", [
    "",
    "* Intermediate Transient Solution\n",
    ".ic v(b) = 0.75\n.ic v(a) =\n",
    ".ic v(b) = 0.7q5\n",
    ".ic v(b) = nan\n",
    "v(b) = 0.75\n",
])
def test_garbled_node_voltages_fail(tmp_path, text):
    print(f"session: garbled node voltages {text!r} must fail")
    path = tmp_path / "nodes.ic"
    path.write_text(text)
    with pytest.raises(SessionError):
        read_nodes(path)


def test_node_voltages_as_written(tmp_path):
    print("session: node voltages in wrnodev's format are read by name")
    path = tmp_path / "nodes.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: x\n.ic v(xbg.vtap) = 0.608099\n.ic v(vref) = -1.2e-03\n")
    assert read_nodes(path) == {"xbg.vtap": 0.608099, "vref": -0.0012}
