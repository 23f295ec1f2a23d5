"""gm/ID table lookup."""

import pytest

from bandgap.gmid import lookup


def table():
    rows = []
    for vgs, current, gmid in [(0.3, 1e-9, 25.0), (0.4, 1e-8, 22.0), (0.5, 1e-7, 15.0)]:
        rows.append({"corner": "tt", "device": "pfet", "l_um": "1.0", "vgs_v": str(vgs),
                     "id_per_um_a": str(current), "gm_id_per_v": str(gmid)})
    return rows


def test_interpolates_between_points():
    print("gmid: lookup halfway between two sweep points")
    vgs, gmid = lookup(table(), "tt", "pfet", 1.0, 5.5e-9)
    assert vgs == pytest.approx(0.35)
    assert gmid == pytest.approx(23.5)


def test_rows_in_any_order():
    print("gmid: lookup on reversed rows")
    vgs, _ = lookup(list(reversed(table())), "tt", "pfet", 1.0, 1e-8)
    assert vgs == pytest.approx(0.4)


def test_outside_sweep_fails():
    print("gmid: a density outside the sweep must fail")
    with pytest.raises(ValueError):
        lookup(table(), "tt", "pfet", 1.0, 1e-6)


def test_missing_table_fails():
    print("gmid: a corner with no table must fail")
    with pytest.raises(KeyError):
        lookup(table(), "ss_cold", "pfet", 1.0, 1e-8)
