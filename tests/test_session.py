"""ngspice pipe session."""

import pytest

from bandgap.session import Session, SessionError

DECK = """session test
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.end
"""


def test_divider_and_alter(tmp_path):
    print("session: divider reads 0.75 V, then 1.5 V after alter")
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    with Session(deck, tmp_path) as session:
        session.operating_point()
        assert session.value("v(b)") == pytest.approx(0.75, rel=1e-6)
        session.command("alter v1 dc=2")
        session.operating_point()
        assert session.value("v(b)") == pytest.approx(1.5, rel=1e-6)


def test_unknown_vector_fails(tmp_path):
    print("session: an unknown vector must fail")
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    with Session(deck, tmp_path) as session:
        session.operating_point()
        with pytest.raises(SessionError):
            session.value("v(nowhere)")
