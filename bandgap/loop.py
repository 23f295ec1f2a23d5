"""Loop gain and phase margin by Tian's double injection.

The deck opens the loop with a 0 V source whose positive node is the load
side (the node that feeds the loop input) and whose negative node is the
driver side (the node that the loop output drives), for example
``vinj fb out dc 0 ac 1``. A current source from ground pushes current into
the driver side, for example ``iinj 0 out dc 0 ac 0``. The first AC run has
1 V on the voltage source and no current, the second has 1 A on the current
source and 0 V on the voltage source.

loop.dat is written by ngspice ``wrdata`` with ``wr_singlescale`` set, so it
holds seven columns and an optional header line:

| column | quantity                                              | run     |
| ------ | ----------------------------------------------------- | ------- |
| 1      | frequency in Hz                                       | both    |
| 2, 3   | real and imaginary part of the driver side voltage    | voltage |
| 4, 5   | real and imaginary part of the load side voltage      | voltage |
| 6, 7   | real and imaginary part of the current through vinj   | current |

The current through vinj is ngspice's branch current, positive from the load
side through the source into the driver side.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = 7


class LoopError(ValueError):
    pass


def loop_gain(v_driver, v_load, i_driver, i_load):
    """Loop gain T from the two injections.

    v_driver and v_load are the voltages either side of the series source in
    the voltage run. i_driver and i_load are the currents that flow from the
    injection node into the driver side and into the load side in the current
    run. T is positive real at low frequency for negative feedback.
    """
    v_driver, v_load = np.asarray(v_driver), np.asarray(v_load)
    i_driver, i_load = np.asarray(i_driver), np.asarray(i_load)

    # Tv = -v_driver/v_load and Ti = i_driver/i_load, combined as
    # (Tv Ti - 1)/(Tv + Ti + 2) with both ratios cleared of their
    # denominators, so an ideal driver (i_load = 0) stays finite.
    numerator = -(v_driver * i_driver + v_load * i_load)
    denominator = i_driver * v_load - v_driver * i_load + 2 * v_load * i_load
    return numerator / denominator


def loop_gain_from_runs(v_driver, v_load, i_vinj):
    """Loop gain from the deck's quantities, with unit injections."""
    i_vinj = np.asarray(i_vinj)
    return loop_gain(v_driver, v_load, 1 + i_vinj, -i_vinj)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency in Hz at the first crossing."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise LoopError("frequency and loop gain must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain or frequency holds non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must be positive and strictly increasing")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain starts below unity ({magnitude[0]:.3g} at {freq[0]:.3g} Hz)")
    if gain[0].real <= 0:
        raise LoopError("loop gain is not positive at the lowest frequency, so the loop is not "
                        "negative feedback there (check the injection polarity)")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LoopError(f"loop gain never crosses unity up to {freq[-1]:.3g} Hz "
                        f"(|T| = {magnitude[-1]:.3g} there)")

    # Interpolate log|T| and the unwrapped phase on a log frequency axis.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    k = below[0]
    log_f = np.log(freq[k - 1:k + 1])
    log_m = np.log(magnitude[k - 1:k + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    ugf = math.exp(log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at_ugf = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at_ugf, ugf


def read_loop(path):
    """Frequency and loop gain from a loop.dat file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise LoopError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != COLUMNS:
            raise LoopError(f"{path}:{number}: {len(values)} columns, expected {COLUMNS}")
        rows.append(values)
    if not rows:
        raise LoopError(f"{path} holds no data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds non-finite values")
    v_driver = data[:, 1] + 1j * data[:, 2]
    v_load = data[:, 3] + 1j * data[:, 4]
    i_vinj = data[:, 5] + 1j * data[:, 6]
    gain = loop_gain_from_runs(v_driver, v_load, i_vinj)
    if not np.all(np.isfinite(gain)):
        raise LoopError(f"{path} gives a non-finite loop gain (injection runs are degenerate)")
    return data[:, 0], gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin from a Tian double-injection run.")
    parser.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding loop.dat (default $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)

    path = Path(args.dir) / "loop.dat"
    try:
        print(f"loop: reading {path}", file=sys.stderr)
        freq, gain = read_loop(path)
        pm, ugf = phase_margin(freq, gain)
    except LoopError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    print(f"loop: {len(freq)} points, dc gain {20 * math.log10(abs(gain[0])):.1f} dB", file=sys.stderr)
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_hz = {ugf:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
