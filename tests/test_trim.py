"""Trim procedure tests."""

import math

import numpy as np
import pytest

from bandgap.trim import TESTER_MAX_LOAD_A, TrimError, check_measuring_path, trim


class Part:
    def __init__(self, volts):
        self.volts = volts
        self.codes = []

    def __call__(self, code):
        assert isinstance(code, int) and 0 <= code <= 63, f"asked for code {code!r}"
        self.codes.append(code)
        return self.volts(code)


def linear(v_mid, step):
    return Part(lambda code: v_mid + step * (code - 32))


def needing(code, step):
    """Linear part whose exact trim code is the given (fractional) code."""
    return linear(0.600 - step * (code - 32), step)


def check(part, result):
    errors = {code: abs(volts - 0.600) for code, volts in result.measurements}
    print(f"trim: measured {part.codes}, chose {result.code} at {result.volts:.5f} V")
    assert len(part.codes) <= 4
    assert len(part.codes) == len(set(part.codes))
    assert [code for code, _ in result.measurements] == part.codes
    assert errors[result.code] == min(errors.values())


@pytest.mark.parametrize("exact, step, chosen, codes", [
    # Nominal step, no walk needed
    (32.0, 1.6e-3, 32, [32]),
    (40.0, 1.6e-3, 40, [32, 40]),
    # Walk one or two codes down and up
    (22.0, 1.45e-3, 22, [32, 23, 22]),
    (52.0, 1.75e-3, 52, [32, 54, 53, 52]),
    # Near code 0, computed code clamped from -2
    (1.0, 1.75e-3, 1, [32, 0, 1]),
    # Near code 0, the walk stops after two codes
    (2.0, 1.45e-3, 3, [32, 5, 4, 3]),
    # Near code 63, computed code clamped from 65
    (62.0, 1.75e-3, 62, [32, 63, 62]),
    # Near code 63, the walk stops after two codes
    (61.0, 1.45e-3, 60, [32, 58, 59, 60]),
    # Crossing the target, later code closer
    (40.3, 1.75e-3, 40, [32, 41, 40]),
    (26.4, 1.45e-3, 26, [32, 27, 26]),
    # Crossing the target, earlier code closer
    (40.7, 1.75e-3, 41, [32, 42, 41, 40]),
    (26.6, 1.45e-3, 27, [32, 27, 26]),
])
def test_linear_parts(exact, step, chosen, codes):
    part = needing(exact, step)
    result = trim(part)
    check(part, result)
    assert result.code == chosen
    assert part.codes == codes


def test_exact_step_lands_on_best_code():
    for exact in np.arange(0.0, 63.01, 0.25):
        part = needing(float(exact), 1.6e-3)
        result = trim(part)
        assert abs(result.volts - 0.600) <= 0.8e-3 + 1e-12, f"code {exact}"
        assert len(part.codes) <= 4
    print("trim: nominal step lands within half a step from code 0 to 63")


def test_tie_goes_to_lower_code():
    readings = {32: 0.599, 33: 0.601, 34: 0.603}
    part = Part(readings.get)
    result = trim(part)
    check(part, result)
    assert part.codes == [32, 33]
    assert result.code == 32


@pytest.mark.parametrize("readings, chosen", [
    # A step back gets closer, then the next one does not
    ({32: 0.590, 38: 0.6030, 37: 0.6025, 36: 0.6040}, 37),
    # Mid code is already best and the next code jumps away
    ({32: 0.5995, 33: 0.6050}, 32),
    # Computed code is worse than mid code
    ({32: 0.5980, 33: 0.6060, 31: 0.5900}, 32),
])
def test_non_monotonic_parts(readings, chosen):
    part = Part(readings.__getitem__)
    result = trim(part)
    check(part, result)
    assert result.code == chosen


@pytest.mark.parametrize("seed", range(20))
def test_noisy_part(seed):
    rng = np.random.default_rng(seed)
    v_mid = rng.uniform(0.560, 0.640)
    part = Part(lambda code: v_mid + 1.6e-3 * (code - 32) + rng.uniform(-0.2e-3, 0.2e-3))
    result = trim(part)
    check(part, result)
    assert abs(result.volts - 0.600) <= 1.0e-3


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "0.6", True])
@pytest.mark.parametrize("when", ["first", "second"])
def test_bad_measurement_refused(bad, when):
    def reading(code):
        return bad if when == "first" or code != 32 else 0.590

    with pytest.raises(TrimError, match="not a finite voltage"):
        trim(Part(reading))
    print(f"trim: {bad!r} on the {when} measurement refused")


@pytest.mark.parametrize("v_mid", [0.70, 0.50, 0.6 + 35 * 1.6e-3, 0.6 - 34 * 1.6e-3])
def test_untrimmable_part(v_mid):
    part = Part(lambda code: v_mid)
    with pytest.raises(TrimError, match="outside the trim range"):
        trim(part)
    assert part.codes == [32]
    print(f"trim: {v_mid:.4f} V at mid code refused")


@pytest.mark.parametrize("v_mid, code", [(0.6 + 34 * 1.6e-3, 0), (0.6 - 33 * 1.6e-3, 63)])
def test_edge_of_trim_range_accepted(v_mid, code):
    part = linear(v_mid, 1.6e-3)
    result = trim(part)
    check(part, result)
    assert result.code == code


def test_measuring_path_load():
    assert check_measuring_path(10e9) == pytest.approx(60e-12)
    assert check_measuring_path(math.inf, leakage_a=50e-12) <= TESTER_MAX_LOAD_A
    with pytest.raises(TrimError):
        check_measuring_path(10e6)
    with pytest.raises(TrimError):
        check_measuring_path(100e9, leakage_a=0.2e-9)


def test_low_impedance_meter_trims_wrong():
    part = Part(lambda code: (0.600 + 1.6e-3 * (code - 32)) * 10e6 / (10e6 + 1e6))
    with pytest.raises(TrimError):
        trim(part)
    print("trim: a 10 MOhm meter makes a centred part look untrimmable")
