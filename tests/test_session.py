"""ngspice pipe session."""

import pytest

from bandgap.session import Session, SessionError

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
