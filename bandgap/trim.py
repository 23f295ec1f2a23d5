"""Production trim of VREF.

The trim runs at 27 C and 1.8 V. The buffer's output resistance is about
1 MOhm, so the measuring path must load VREF with no more than
TESTER_MAX_LOAD_A (0.1 nA DC, leakage included), which moves VREF by about
0.1 mV. That calls for an input resistance of at least 6 GOhm at 0.6 V. A
10 MOhm meter would pull VREF down by about 55 mV and trim the part to the
wrong code.
"""

import math
from dataclasses import dataclass
from numbers import Real

TESTER_MAX_LOAD_A = 0.1e-9

SEARCH_CODES = 2

# Treat errors within 1 pV as equal so that float rounding never picks the code.
TIE_V = 1e-12


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    volts: float
    measurements: list
    target: float = 0.600

    @property
    def error(self):
        return self.volts - self.target


def check_measuring_path(input_resistance_ohm, leakage_a=0.0, volts=0.600):
    """DC load in amperes that a measuring path puts on VREF.

    A path that loads VREF with more than TESTER_MAX_LOAD_A raises TrimError.
    """
    load = volts / input_resistance_ohm + abs(leakage_a)
    if not load <= TESTER_MAX_LOAD_A:
        raise TrimError(
            f"the measuring path loads VREF with {load:.3g} A, "
            f"more than the {TESTER_MAX_LOAD_A:.3g} A allowed")
    return load


def reading(measure, code):
    volts = measure(code)
    if isinstance(volts, bool) or not isinstance(volts, Real) or not math.isfinite(volts):
        raise TrimError(f"code {code} measured {volts!r}, which is not a finite voltage")
    return float(volts)


def trim(measure, target=0.600, step=0.0016, mid=32, codes=64):
    """Trim code closest to target.

    The code is computed from the reading at mid code and the nominal step,
    rounded half up, and clamped to the code range. It is then walked one code
    at a time toward the target for at most two codes while each step gets
    closer. Codes already measured are not measured again. The measured code
    with the smallest error is chosen, and a tie goes to the lower code.

    A part whose computed code lies more than two codes outside the range is
    refused after the first measurement, as is any reading that is not a
    finite voltage.
    """
    if not step > 0 or not 0 <= mid < codes:
        raise ValueError("step must be positive and mid must lie inside the code range")
    readings = {}

    def take(code):
        if code not in readings:
            readings[code] = reading(measure, code)
        return readings[code]

    # Measure at mid code
    first = take(mid)

    # Compute the code from the nominal step
    computed = mid + math.floor((target - first) / step + 0.5)
    if not -SEARCH_CODES <= computed <= codes - 1 + SEARCH_CODES:
        raise TrimError(
            f"VREF is {first:.4f} V at code {mid}, which calls for code {computed}, "
            f"outside the trim range 0 to {codes - 1}")
    code = min(max(computed, 0), codes - 1)
    volts = take(code)

    # Walk toward the target while it gets closer
    for _ in range(SEARCH_CODES):
        if volts == target:
            break
        following = code + (1 if volts < target else -1)
        if not 0 <= following < codes:
            break
        following_volts = take(following)
        if abs(following_volts - target) >= abs(volts - target):
            break
        code, volts = following, following_volts

    # Choose the closest reading, lower code on a tie
    least = min(abs(volts - target) for volts in readings.values())
    chosen = min(code for code, volts in readings.items() if abs(volts - target) <= least + TIE_V)
    return TrimResult(chosen, readings[chosen], list(readings.items()), target)
