"""Start-up settling time of VREF."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("time", "vdd", "vref", "drop", "sense")
START_COLUMNS = ("vbg",)
ENABLE_COLUMNS = ("en",)
REGISTER_COLUMNS = ("code", "code_loaded", "code_vref")
MODES = ("ramp", "dip", "step", "enable")

BAND = 0.01
EDGE = 0.01
VREF_MIN = 0.556
VREF_MAX = 0.644
DROP_MIN = 0.45
SENSE_MAX = 0.1

# The start-up counts as armed once its sense node passes this level, and as
# released when the node falls below SENSE_MAX again.
SENSE_ARMED = 0.2

# With the register in the loop, VREF must sit within one nominal trim step of
# the loaded code's DC value, so that a load that never took cannot pass.
STEP_V = 0.0016
MID_CODE = 32

# A supply step smaller than this, or than this share of the whole swing, is
# taken for ripple and never for the final rise.
MIN_RISE_V = 0.1
MIN_RISE_SHARE = 0.1

# After the register leaves mid code or the loaded code, the target keeps the old
# value beside the new one for this long, because the buffer needs time to follow
# a step. A code scrambled by a dip below retention gets no such hold.
FOLLOW_S = 50e-6

# An overshoot or droop that cannot be judged, because the core never came up or
# VREF never passed half its target, reads as this share, far past any limit.
UNJUDGED_PCT = 100.0


class SettleError(Exception):
    pass


@dataclass(frozen=True)
class Excursion:
    over_pct: float
    droop_pct: float


@dataclass(frozen=True)
class Settling:
    seconds: float
    reason: str | None
    rise_start: float
    target: float
    vref_end: float
    peak: float
    excursion: Excursion


def read_settle(path):
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path} not found")

    # Check the header
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SettleError(f"{path} is empty")
    names = tuple(name.lower() for name in lines[0].split())
    layouts = [COLUMNS + start + register for start in ((), START_COLUMNS) for register in ((), REGISTER_COLUMNS)]
    layouts.append(COLUMNS + START_COLUMNS + ENABLE_COLUMNS)
    if names not in layouts:
        raise SettleError(f"{path} has columns {' '.join(names)}, expected {' '.join(COLUMNS)}, "
                          f"then {' '.join(START_COLUMNS)} for the start-up's releases, "
                          f"then {' '.join(REGISTER_COLUMNS)} with the register in the loop")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SettleError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SettleError(f"{path} line {number} is not numeric: {line.strip()}") from None
    if not rows:
        raise SettleError(f"{path} holds no data")
    waves = dict(zip(names, (np.array(column) for column in zip(*rows))))

    # Keep the later of two samples at the same time
    # ngspice can write a breakpoint twice when it cuts its step there.
    kept = np.append(waves["time"][1:] != waves["time"][:-1], True)
    return {name: wave[kept] for name, wave in waves.items()}


def crossing(t0, t1, v0, v1, level):
    if v1 == v0:
        return t1
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def rise_start(time, vdd):
    swing = float(vdd.max() - vdd.min())
    edge = EDGE * swing
    end = float(vdd[-1])
    least_rise = max(MIN_RISE_V, MIN_RISE_SHARE * swing)

    # Find the lowest level before the final rise
    later_min = np.minimum.accumulate(vdd[::-1])[::-1]
    after = later_min[1:]
    turns = np.nonzero((vdd[:-1] > after + edge) & (end - after >= least_rise))[0]
    floor = float(after[turns[-1]]) if turns.size else float(later_min[0])
    if end - floor < least_rise:
        raise SettleError(f"the supply never rises (it ends at {end:.3f} V from a low of {floor:.3f} V)")

    # Interpolate the last exit from the floor
    level = floor + edge
    last = int(np.nonzero(vdd <= level)[0][-1])
    return crossing(time[last], time[last + 1], vdd[last], vdd[last + 1], level), last, swing


def core_fault(drop, sense, where):
    if not drop > DROP_MIN:
        return f"core check failed {where}, drop is {drop:.3f} V and must be above {DROP_MIN} V"
    if not sense < SENSE_MAX:
        return f"core check failed {where}, sense is {sense:.3f} V and must be below {SENSE_MAX} V"
    return None


def window_fault(volts, what, shift=0.0):
    """A VREF outside the mid-code window, moved by shift for a code other than 32."""
    low, high = VREF_MIN + shift, VREF_MAX + shift
    if not low <= volts <= high:
        return f"{what} is {volts:.4f} V, outside {low:.4f} to {high:.4f} V"
    return None


def register_fault(code, loaded, code_vref, index, volts, where):
    read = int(round(float(code[index])))
    expected = int(round(float(loaded[index])))
    if read != expected:
        return f"the register reads {read} {where}, not the loaded code {expected}"
    if not abs(volts - float(code_vref[index])) <= STEP_V:
        return (f"VREF {where} is {(volts - float(code_vref[index])) * 1e3:+.2f} mV from the loaded code's "
                f"DC value {float(code_vref[index]):.4f} V, more than one step")
    return None


def step_start(time, vdd):
    """Start of the first supply step after the supply has reached its final level."""
    swing = float(vdd.max() - vdd.min())
    edge = EDGE * swing
    end = float(vdd[-1])
    reached = np.nonzero(np.abs(vdd - end) <= edge)[0]
    if not reached.size:
        raise SettleError("the supply never reaches its final level")
    first = int(reached[0])
    plateau = float(vdd[first])
    left = np.nonzero(np.abs(vdd[first:] - plateau) > edge)[0]
    if not left.size:
        raise SettleError("step mode, but the supply never steps after reaching its final level")
    index = first + int(left[0])
    if abs(float(vdd[index:].max() - vdd[index:].min())) < MIN_RISE_V:
        raise SettleError("step mode, but the supply step is smaller than the ripple limit")
    level = plateau + math.copysign(edge, vdd[index] - plateau)
    return crossing(time[index - 1], time[index], vdd[index - 1], vdd[index], level), index


def code_target(time, target, code, code_at_target, held_codes):
    """VREF target of the code at every sample, and the highest and lowest target held over the buffer's follow time."""
    code = np.round(code)
    shifted = target + (code - code_at_target) * STEP_V

    # Hold each target of a held code for FOLLOW_S after it was last in effect
    high, low = shifted.copy(), shifted.copy()
    for change in np.nonzero(np.diff(shifted))[0] + 1:
        if code[change - 1] not in held_codes:
            continue
        until = int(np.searchsorted(time, time[change - 1] + FOLLOW_S, side="right"))
        high[change:until] = np.maximum(high[change:until], shifted[change - 1])
        low[change:until] = np.minimum(low[change:until], shifted[change - 1])
    return shifted, high, low


def excursion(time, vref, target, start, scale, lowest=None, momentary=None):
    """Highest rise of VREF above its target from start, and its largest fall once past half the target.

    target is one value or one per sample. Where the target moves with the register's
    code, lowest is the lowest target held at each sample and momentary the target of
    the code at that sample. Both figures are in percent of scale.
    """
    target = np.broadcast_to(np.asarray(target, dtype=float), time.shape)
    lowest = target if lowest is None else np.broadcast_to(np.asarray(lowest, dtype=float), time.shape)
    momentary = target if momentary is None else np.broadcast_to(np.asarray(momentary, dtype=float), time.shape)
    after = time >= start
    if not after.any():
        raise SettleError("nothing is recorded after the start of the excursion window")
    over = max(0.0, float((vref[after] - target[after]).max()))

    # Judge the fall from the first sample past half the target
    past = np.nonzero(after & (vref >= 0.5 * lowest))[0]
    if not past.size:
        return Excursion(100 * over / scale, UNJUDGED_PCT)
    first = int(past[0])

    # Scale the running maximum with each code step and freeze it while VREF follows,
    # so that a planned step, even one taken while the core is still parked, is no fall
    highest = float(vref[first])
    frozen_until = -math.inf
    droop = 0.0
    for index in range(first, time.size):
        if index > first and momentary[index] != momentary[index - 1]:
            highest *= float(momentary[index] / momentary[index - 1])
            frozen_until = float(time[index]) + FOLLOW_S
        if time[index] > frozen_until:
            highest = max(highest, float(vref[index]))
        droop = max(droop, min(highest, float(lowest[index])) - float(vref[index]))
    return Excursion(100 * over / scale, 100 * droop / scale)


def measure(time, vdd, vref, drop, sense, mode, code=None, code_loaded=None, code_vref=None):
    if mode not in MODES:
        raise SettleError(f"unknown mode {mode}, expected one of {', '.join(MODES)}")
    register = (code, code_loaded, code_vref)
    if any(wave is None for wave in register) and not all(wave is None for wave in register):
        raise SettleError("the register's code, loaded code and code value come together")
    in_loop = code is not None

    # Check the waveforms
    waves = [np.asarray(wave, dtype=float) for wave in (time, vdd, vref, drop, sense)
             + (register if in_loop else ())]
    time, vdd, vref, drop, sense = waves[:5]
    if any(wave.ndim != 1 or wave.size != time.size for wave in waves):
        raise SettleError("the waveforms must be one-dimensional and of equal length")
    if time.size < 2:
        raise SettleError("at least two samples are needed")
    if not all(np.isfinite(wave).all() for wave in waves):
        raise SettleError("the waveforms contain non-finite values")
    if not (np.diff(time) > 0).all():
        raise SettleError("time does not increase at every sample")

    if mode == "step":
        start, start_index = step_start(time, vdd)
    else:
        start, start_index, swing = rise_start(time, vdd)
    run_length = float(time[-1])
    vref_end = float(vref[-1])
    peak = float(vref.max())

    # Pick the target
    # With the register in the loop the window follows the loaded code by its nominal
    # step, because a sample whose mid code sits 20 mV low is then 50 mV low at code 13.
    faults = [core_fault(drop[-1], sense[-1], "at the end of the run")]
    shift = 0.0
    if in_loop:
        code, code_loaded, code_vref = waves[5:]
        faults.append(register_fault(code, code_loaded, code_vref, -1, vref_end, "at the end of the run"))
        shift = (round(float(code_loaded[-1])) - MID_CODE) * STEP_V
    if mode == "ramp":
        target = vref_end
        faults.append(window_fault(vref_end, "VREF at the end of the run", shift))
        target_code_index = -1
    elif mode == "step":
        before = max(start_index - 1, 0)
        target = float(vref[before])
        faults.append(core_fault(drop[before], sense[before], "before the step"))
        faults.append(window_fault(target, "VREF before the step", shift))
        faults.append(window_fault(vref_end, "VREF at the end of the run", shift))
        target_code_index = before
    else:
        level_before = np.maximum.accumulate(vdd)
        falls = np.nonzero(vdd < level_before - EDGE * swing)[0]
        if not falls.size or falls[0] > start_index:
            raise SettleError("dip mode, but the supply does not dip before its final rise")
        before = falls[0] - 1
        target = float(vref[before])
        faults.append(core_fault(drop[before], sense[before], "before the dip"))
        faults.append(window_fault(target, "VREF before the dip", shift))
        if in_loop:
            faults.append(register_fault(code, code_loaded, code_vref, before, target, "before the dip"))
        faults.append(window_fault(vref_end, "VREF at the end of the run", shift))
        target_code_index = before

    # Fail a dead or parked run on its run length
    faults = [fault for fault in faults if fault]
    if faults:
        unjudged = Excursion(UNJUDGED_PCT, UNJUDGED_PCT)
        return Settling(run_length, "; ".join(faults), start, target, vref_end, peak, unjudged)

    # Follow the register's code with the target
    if in_loop:
        held_codes = (MID_CODE, round(float(code_loaded[-1])))
        momentary, high, low = code_target(time, target, code, round(float(code[target_code_index])), held_codes)
        excursions = excursion(time, vref, high, start, abs(target), lowest=low, momentary=momentary)
    else:
        excursions = excursion(time, vref, target, start, abs(target))

    # Resample from the rise start
    first = int(np.searchsorted(time, start, side="right"))
    after_time = np.concatenate(([start], time[first:]))
    after_vref = np.concatenate(([np.interp(start, time, vref)], vref[first:]))

    # Find the last band exit
    tolerance = BAND * abs(target)
    outside = np.nonzero(np.abs(after_vref - target) > tolerance)[0]
    if not outside.size:
        return Settling(0.0, None, start, target, vref_end, peak, excursions)
    last = int(outside[-1])
    if last == after_vref.size - 1:
        reason = f"VREF ends at {vref_end:.4f} V, outside the 1% band around {target:.4f} V"
        return Settling(run_length, reason, start, target, vref_end, peak, excursions)
    edge = target + math.copysign(tolerance, after_vref[last] - target)
    leaves = crossing(after_time[last], after_time[last + 1], after_vref[last], after_vref[last + 1], edge)
    return Settling(leaves - start, None, start, target, vref_end, peak, excursions)


@dataclass(frozen=True)
class Releases:
    count: int
    lowest_vbg: float | None
    first: float | None
    firing_vbg: float | None = None


def count_releases(time, sense, vbg, start=None):
    """Arm-to-release cycles of the start-up from start on, and the lowest VBG after the first."""
    time, sense, vbg = (np.asarray(wave, dtype=float) for wave in (time, sense, vbg))
    if not (time.ndim == sense.ndim == vbg.ndim == 1 and time.size == sense.size == vbg.size):
        raise SettleError("time, sense and vbg must be one-dimensional and of equal length")
    if time.size < 2 or not all(np.isfinite(wave).all() for wave in (time, sense, vbg)):
        raise SettleError("time, sense and vbg need at least two finite samples")
    if not (np.diff(time) > 0).all():
        raise SettleError("time does not increase at every sample")

    # Walk the sense node with hysteresis
    first = int(np.searchsorted(time, start)) if start is not None else 0
    armed = False
    count = 0
    first_release = None
    firing_vbg = None
    for index in range(first, time.size):
        if not armed and sense[index] > SENSE_ARMED:
            armed = True
        elif armed and sense[index] < SENSE_MAX:
            armed = False
            count += 1
            if first_release is None:
                first_release = index
        if armed:
            firing_vbg = float(vbg[index]) if firing_vbg is None else max(firing_vbg, float(vbg[index]))
    if first_release is None:
        return Releases(count, None, None, firing_vbg)
    return Releases(count, float(vbg[first_release:].min()), float(time[first_release]), firing_vbg)


@dataclass(frozen=True)
class Wake:
    seconds: float
    reason: str | None
    rise: float
    target: float
    releases: Releases
    excursion: Excursion


def enable_edges(time, vdd, en):
    """Times at which EN rises and falls through half the supply."""
    # EN counts only while the supply is up, so that noise on a dead supply makes no edge
    vdd = np.asarray(vdd, dtype=float)
    level = np.asarray(en, dtype=float) - 0.5 * vdd
    high = (level > 0) & (vdd > 0.5 * vdd.max())
    rises, falls = [], []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        edge = crossing(time[index], time[index + 1], level[index], level[index + 1], 0.0)
        (rises if high[index + 1] else falls).append(edge)
    return rises, falls


def measure_enable(time, vdd, vref, drop, sense, vbg, en):
    """Settling after each rise of EN, against VREF just before EN next falls or the run ends."""
    waves = [np.asarray(wave, dtype=float) for wave in (time, vdd, vref, drop, sense, vbg, en)]
    time, vdd, vref, drop, sense, vbg, en = waves
    if any(wave.ndim != 1 or wave.size != time.size for wave in waves) or time.size < 2:
        raise SettleError("the waveforms must be one-dimensional, of equal length and at least two samples")
    if not all(np.isfinite(wave).all() for wave in waves) or not (np.diff(time) > 0).all():
        raise SettleError("the waveforms contain non-finite values, or time does not increase")
    rises, falls = enable_edges(time, vdd, en)
    if not rises:
        raise SettleError("EN never rises")

    wakes = []
    for rise in rises:
        # Close the window at the next fall of EN
        later = [fall for fall in falls if fall > rise]
        end = later[0] if later else float(time[-1])
        last = int(np.searchsorted(time, end, side="left")) - 1
        first = int(np.searchsorted(time, rise, side="right"))
        if last <= first:
            raise SettleError(f"EN rises at {rise * 1e3:.4g} ms and falls again before the next sample")
        target = float(vref[last])
        releases = count_releases(time[first:last + 1], sense[first:last + 1], vbg[first:last + 1])
        length = float(time[last] - rise)

        # Fail a dead or parked wake on its window length
        faults = [core_fault(drop[last], sense[last], f"before {end * 1e3:.4g} ms"),
                  window_fault(target, f"VREF before {end * 1e3:.4g} ms")]
        faults = [fault for fault in faults if fault]
        if faults:
            unjudged = Excursion(UNJUDGED_PCT, UNJUDGED_PCT)
            wakes.append(Wake(length, "; ".join(faults), rise, target, releases, unjudged))
            continue

        # Find the last band exit
        tolerance = BAND * abs(target)
        window_time = np.concatenate(([rise], time[first:last + 1]))
        window_vref = np.concatenate(([np.interp(rise, time, vref)], vref[first:last + 1]))
        excursions = excursion(window_time, window_vref, target, rise, abs(target))
        outside = np.nonzero(np.abs(window_vref - target) > tolerance)[0]
        if not outside.size:
            wakes.append(Wake(0.0, None, rise, target, releases, excursions))
            continue
        exit_index = int(outside[-1])
        edge = target + math.copysign(tolerance, window_vref[exit_index] - target)
        leaves = crossing(window_time[exit_index], window_time[exit_index + 1],
                          window_vref[exit_index], window_vref[exit_index + 1], edge)
        wakes.append(Wake(leaves - rise, None, rise, target, releases, excursions))
    return wakes


def settle_time(time, vdd, vref, drop, sense, mode, **register):
    """Settling time in seconds and the reason for a failed run, or None."""
    result = measure(time, vdd, vref, drop, sense, mode, **register)
    return result.seconds, result.reason


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=MODES, required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or ".")
    parser.add_argument("--end-ms", type=float, help="read the waveforms up to this time only")
    args = parser.parse_args(argv)

    # Read and measure
    path = Path(args.dir) / "settle.dat"
    if args.mode == "enable":
        return report_enable(path)
    try:
        waves = read_settle(path)
        if args.end_ms is not None:
            kept = waves["time"] <= args.end_ms * 1e-3 * (1 + 1e-9)
            if np.count_nonzero(kept) < 2 or kept.all():
                raise SettleError(f"{path} does not run past {args.end_ms} ms, or ends before it starts")
            waves = {name: wave[kept] for name, wave in waves.items()}
        register = {name: waves.get(column) for name, column in zip(("code", "code_loaded", "code_vref"), REGISTER_COLUMNS)}
        result = measure(*(waves[name] for name in COLUMNS), args.mode, **register)
        releases = None
        if "vbg" in waves:
            releases = count_releases(waves["time"], waves["sense"], waves["vbg"], start=result.rise_start)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # Report the figures
    print(f"settle: {args.mode} run from {path}")
    if result.reason:
        print(f"settle: failed, {result.reason}")
    print(f"rise_start_ms = {result.rise_start * 1e3:.6g}")
    print(f"vref_target_v = {result.target:.6g}")
    print(f"vref_end_v = {result.vref_end:.6g}")
    print(f"vref_peak_v = {result.peak:.6g}")
    print(f"settle_ms = {result.seconds * 1e3:.6g}")
    print(f"vref_over_pct = {result.excursion.over_pct:.6g}")
    print(f"vref_droop_pct = {result.excursion.droop_pct:.6g}")
    if releases is not None:
        report_releases(releases)
    return 0


def report_enable(path):
    try:
        waves = read_settle(path)
        if "en" not in waves:
            raise SettleError(f"{path} has no en column, which enable mode needs")
        wakes = measure_enable(*(waves[name] for name in COLUMNS + START_COLUMNS + ENABLE_COLUMNS))
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # Report each wake, then the worst of them
    for number, wake in enumerate(wakes, start=1):
        print(f"settle: EN rise {number} at {wake.rise * 1e3:.4g} ms, VREF {wake.target:.5f} V, "
              f"settled in {wake.seconds * 1e3:.4g} ms, {wake.releases.count} releases")
        if wake.reason:
            print(f"settle: failed, {wake.reason}")
    lowest = [wake.releases.lowest_vbg for wake in wakes]
    print(f"enable_rises = {len(wakes)}")
    print(f"vref_peak_v = {float(waves['vref'].max()):.6g}")
    print(f"settle_ms = {max(wake.seconds for wake in wakes) * 1e3:.6g}")
    print(f"vref_over_pct = {max(wake.excursion.over_pct for wake in wakes):.6g}")
    print(f"vref_droop_pct = {max(wake.excursion.droop_pct for wake in wakes):.6g}")
    print(f"startup_releases = {max(wake.releases.count for wake in wakes)}")
    print(f"vbg_after_release_v = {min(0.0 if value is None else value for value in lowest):.6g}")
    firing = [wake.releases.firing_vbg for wake in wakes if wake.releases.firing_vbg is not None]
    print(f"vbg_firing_peak_v = {max(firing) if firing else 0.0:.6g}")
    return 0


def report_releases(releases):
    # A start-up that never released reads 0 V, the worst a lowest VBG can be
    if releases.first is None:
        print("settle: the start-up never released after the final rise")
    else:
        print(f"settle: first release at {releases.first * 1e3:.4g} ms")
    print(f"startup_releases = {releases.count}")
    print(f"vbg_after_release_v = {releases.lowest_vbg if releases.lowest_vbg is not None else 0.0:.6g}")
    print(f"vbg_firing_peak_v = {releases.firing_vbg if releases.firing_vbg is not None else 0.0:.6g}")


if __name__ == "__main__":
    sys.exit(main())
