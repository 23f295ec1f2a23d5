"""Settling measure tests."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bandgap.settle import (STEP_V, SettleError, code_target, count_releases, excursion, main, measure, read_settle,
                            measure_enable, settle_time)

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-6
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def pwl(time, points):
    times, volts = zip(*points)
    return np.interp(time, times, volts)


def grid(stop, *breaks):
    return np.unique(np.round(np.concatenate((np.arange(0.0, stop + STEP / 2, STEP), breaks)), 12))


def ramp_run(ramp=10e-6, start=0.1e-3, tau=0.2e-3, final=0.6012, stop=4e-3, drop=0.55, sense=0.0):
    time = grid(stop, start, start + ramp)
    vdd = pwl(time, [(0, 0), (start, 0), (start + ramp, 1.8), (stop, 1.8)])
    vref = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, vdd, vref, np.full_like(time, drop), np.full_like(time, sense)


def dip_run(tau=0.25e-3, final=0.6, power_up=False, stop=3e-3):
    fall, bottom, rise = 1.0e-3, 1.1e-3, 1.11e-3
    time = grid(stop, fall, fall + 1e-6, bottom, rise)
    if power_up:
        vdd = pwl(time, [(0, 0), (0.05e-3, 0), (0.06e-3, 1.8), (fall, 1.8), (fall + 1e-6, 0.3),
                         (bottom, 0.3), (rise, 1.8), (stop, 1.8)])
    else:
        vdd = pwl(time, [(0, 1.8), (fall, 1.8), (fall + 1e-6, 0.3), (bottom, 0.3), (rise, 1.8), (stop, 1.8)])

    # Collapse during the dip, then recover from the knee
    low = 0.6 * math.exp(-(bottom - fall) / 20e-6)
    vref = np.full_like(time, 0.6)
    during = (time >= fall) & (time < bottom)
    vref[during] = 0.6 * np.exp(-(time[during] - fall) / 20e-6)
    after = time >= bottom
    vref[after] = final - (final - low) * np.exp(-(time[after] - bottom) / tau)

    # Expect the recovery edge to start at the 1% crossing above 0.3 V
    swing = 1.8 if power_up else 1.5
    start = bottom + (rise - bottom) * 0.01 * swing / 1.5
    exit_time = bottom + tau * math.log((0.6 - low) / 0.006)
    return (time, vdd, vref, np.full_like(time, 0.55), np.zeros_like(time)), exit_time - start


def write_dat(path, columns, names=("time", "vdd", "vref", "drop", "sense")):
    lines = [" ".join(f"{name:<24}" for name in names)]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run_cli(folder, mode, env=None, use_dir=True):
    args = [sys.executable, "-m", "bandgap.settle", "--mode", mode]
    if use_dir:
        args += ["--dir", str(folder)]
    run = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, env=env)
    print(f"settle cli {mode}: exit {run.returncode}\n{run.stdout}{run.stderr}")
    return run


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def test_fast_ramp_known_answer():
    tau = 0.2e-3
    seconds, reason = settle_time(*ramp_run(tau=tau), "ramp")
    expected = tau * math.log(100) - 0.01 * 10e-6
    print(f"fast ramp: {seconds * 1e3:.5f} ms, expected {expected * 1e3:.5f} ms")
    assert reason is None
    assert seconds == pytest.approx(expected, rel=1e-3)


def test_slow_ramp_counts_from_ramp_start():
    tau = 0.3e-3
    seconds, reason = settle_time(*ramp_run(ramp=1e-3, tau=tau), "ramp")
    expected = tau * math.log(100) - 0.01 * 1e-3
    print(f"slow ramp: {seconds * 1e3:.5f} ms, expected {expected * 1e3:.5f} ms")
    assert reason is None
    assert seconds == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("final", [0.664, 0.536])
def test_end_outside_window_reads_run_length(final):
    seconds, reason = settle_time(*ramp_run(final=final), "ramp")
    print(f"end at {final} V: {seconds * 1e3:.3f} ms, {reason}")
    assert seconds == pytest.approx(4e-3)
    assert "outside" in reason


@pytest.mark.parametrize("drop, sense", [(0.3, 0.0), (0.55, 1.0)])
def test_core_check_reads_run_length(drop, sense):
    seconds, reason = settle_time(*ramp_run(drop=drop, sense=sense), "ramp")
    print(f"drop {drop} V, sense {sense} V: {seconds * 1e3:.3f} ms, {reason}")
    assert seconds == pytest.approx(4e-3)
    assert "core check" in reason


@pytest.mark.parametrize("power_up", [False, True])
def test_dip_known_answer(power_up):
    columns, expected = dip_run(power_up=power_up)
    seconds, reason = settle_time(*columns, "dip")
    print(f"dip, power-up {power_up}: {seconds * 1e3:.5f} ms, expected {expected * 1e3:.5f} ms")
    assert reason is None
    assert seconds == pytest.approx(expected, rel=1e-3)


def test_dip_core_check_before_dip():
    columns, _ = dip_run()
    time, vdd, vref, drop, sense = columns
    sense = np.where(time <= 1.0e-3, 1.0, 0.0)
    seconds, reason = settle_time(time, vdd, vref, drop, sense, "dip")
    print(f"dip with a parked core: {seconds * 1e3:.3f} ms, {reason}")
    assert seconds == pytest.approx(3e-3)
    assert "before the dip" in reason


def test_dip_recovering_to_wrong_level():
    columns, _ = dip_run(final=0.58)
    seconds, reason = settle_time(*columns, "dip")
    print(f"dip recovering to 0.58 V: {seconds * 1e3:.3f} ms, {reason}")
    assert seconds == pytest.approx(3e-3)
    assert "band" in reason


def test_in_band_through_rise_is_zero():
    columns, _ = dip_run()
    time, vdd, vref, drop, sense = columns
    seconds, reason = settle_time(time, vdd, np.full_like(time, 0.6), drop, sense, "dip")
    print(f"dip with VREF held: {seconds * 1e3:.3f} ms")
    assert reason is None
    assert seconds == 0.0


def test_out_of_band_at_rise_start_is_not_zero():
    columns, _ = dip_run()
    time, vdd, vref, drop, sense = columns
    vref = np.full_like(time, 0.6)
    vref[np.searchsorted(time, 1.1e-3)] = 0.5
    seconds, reason = settle_time(time, vdd, vref, drop, sense, "dip")
    print(f"dip with one low sample at the knee: {seconds * 1e6:.3f} us")
    assert reason is None
    assert 0 < seconds < 1e-6


def test_dip_mode_needs_a_dip():
    with pytest.raises(SettleError, match="dip"):
        settle_time(*ramp_run(), "dip")


@pytest.mark.parametrize("shape", ["flat", "falls"])
def test_supply_that_never_rises(shape):
    time, vdd, vref, drop, sense = ramp_run()
    vdd = np.full_like(time, 1.8) if shape == "flat" else vdd[::-1].copy()
    with pytest.raises(SettleError, match="never rises"):
        settle_time(time, vdd, vref, drop, sense, "ramp")


def test_bad_samples_are_refused():
    time, vdd, vref, drop, sense = ramp_run()
    broken = vref.copy()
    broken[100] = math.nan
    with pytest.raises(SettleError, match="non-finite"):
        settle_time(time, vdd, broken, drop, sense, "ramp")
    stalled = time.copy()
    stalled[200] = stalled[199]
    with pytest.raises(SettleError, match="increase"):
        settle_time(stalled, vdd, vref, drop, sense, "ramp")


def overshoot(columns, at, height, width=5e-6):
    time, vdd, vref, drop, sense = columns
    bump = height * np.exp(-(((time - at) / width) ** 2))
    return time, vdd, vref + bump, drop, sense


@pytest.mark.parametrize("early, late", [(0.08, 0.03), (0.03, 0.08)])
def test_peak_is_the_highest_of_two_overshoots(early, late):
    columns = ramp_run(tau=20e-6)
    columns = overshoot(columns, 0.5e-3, early)
    columns = overshoot(columns, 2.0e-3, late)
    result = measure(*columns, "ramp")
    expected = 0.6012 + max(early, late)
    print(f"peak with bumps {early} then {late} V: {result.peak:.5f} V, expected {expected:.5f} V")
    assert result.peak == pytest.approx(expected, abs=2e-4)


def test_peak_of_dip_recovery():
    columns, _ = dip_run(tau=20e-6)
    columns = overshoot(columns, 1.5e-3, 0.05)
    result = measure(*columns, "dip")
    print(f"dip peak: {result.peak:.5f} V")
    assert result.peak == pytest.approx(0.65, abs=2e-4)


def test_peak_without_overshoot_is_the_final_value():
    result = measure(*ramp_run(), "ramp")
    print(f"plain ramp peak: {result.peak:.5f} V, end {result.vref_end:.5f} V")
    assert result.peak == pytest.approx(result.vref_end, abs=1e-9)


def test_cli_reports_settle_ms(tmp_path):
    write_dat(tmp_path / "settle.dat", ramp_run())
    run = run_cli(tmp_path, "ramp")
    assert run.returncode == 0
    assert figures(run.stdout)["settle_ms"] == pytest.approx(0.2 * math.log(100) - 0.0001, rel=1e-3)
    assert figures(run.stdout)["vref_peak_v"] == pytest.approx(0.6012 * (1 - math.exp(-3.9 / 0.2)), rel=1e-4)


def test_cli_reads_signoff_dir(tmp_path):
    columns, expected = dip_run()
    write_dat(tmp_path / "settle.dat", columns)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = run_cli(tmp_path, "dip", env=env, use_dir=False)
    assert run.returncode == 0
    assert figures(run.stdout)["settle_ms"] == pytest.approx(expected * 1e3, rel=1e-3)


def test_cli_failed_run_prints_length_and_reason(tmp_path):
    write_dat(tmp_path / "settle.dat", ramp_run(sense=1.0))
    run = run_cli(tmp_path, "ramp")
    assert run.returncode == 0
    assert figures(run.stdout)["settle_ms"] == pytest.approx(4.0)
    reasons = [line for line in run.stdout.splitlines() if "core check" in line]
    assert len(reasons) == 1 and not FIGURE.match(reasons[0])


def test_cli_main_in_process(tmp_path, capsys):
    write_dat(tmp_path / "settle.dat", ramp_run())
    assert main(["--mode", "ramp", "--dir", str(tmp_path)]) == 0
    assert "settle_ms" in figures(capsys.readouterr().out)


@pytest.mark.parametrize("case, message", [
    ("missing", "not found"),
    ("garbled", "not numeric"),
    ("wrong name", "columns"),
    ("header only", "no data"),
    ("short row", "fields"),
    ("nan", "non-finite"),
    ("flat supply", "never rises"),
])
def test_cli_refuses_bad_files(tmp_path, case, message):
    path = tmp_path / "settle.dat"
    columns = list(ramp_run())
    if case == "garbled":
        write_dat(path, columns)
        lines = path.read_text().splitlines()
        lines[20] = "2.0e-05 0.0 abc 0.55 0.0"
        path.write_text("\n".join(lines) + "\n")
    elif case == "wrong name":
        write_dat(path, columns, names=("time", "vdd", "vref", "drop", "sens"))
    elif case == "header only":
        write_dat(path, [column[:0] for column in columns])
    elif case == "short row":
        write_dat(path, columns)
        path.write_text(path.read_text() + "5.0e-03 1.8 0.6\n")
    elif case == "nan":
        columns[2][10] = math.nan
        write_dat(path, columns)
    elif case == "flat supply":
        columns[1] = np.full_like(columns[0], 1.8)
        write_dat(path, columns)
    run = run_cli(tmp_path, "ramp")
    assert run.returncode != 0
    assert "settle_ms" not in run.stdout
    assert message in run.stderr


def with_register(run, code, loaded=13, code_vref=0.5696, offset=0.0):
    """A run with the register in the loop, VREF moved to the loaded code's value."""
    time, vdd, vref, drop, sense = run
    vref = vref * (code_vref / 0.6) + offset
    full = np.ones_like(time)
    return (time, vdd, vref, drop, sense), {"code": code * full if np.isscalar(code) else code,
                                            "code_loaded": loaded * full, "code_vref": code_vref * full}


def test_dip_with_register_known_answer():
    run, expected = dip_run(power_up=True)
    waves, register = with_register(run, 13)
    seconds, reason = settle_time(*waves, "dip", **register)
    assert reason is None
    assert seconds == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("where", ["before", "end"])
def test_dip_with_register_that_never_took(where):
    run, _ = dip_run(power_up=True)
    time = run[0]
    code = np.where(time < 1.05e-3, 32, 13) if where == "before" else np.where(time < 1.05e-3, 13, 32)
    waves, register = with_register(run, code)
    seconds, reason = settle_time(*waves, "dip", **register)
    assert seconds == pytest.approx(time[-1])
    assert "reads 32" in reason and ("before the dip" if where == "before" else "at the end") in reason


@pytest.mark.parametrize("offset, passes", [(1.5e-3, True), (-1.7e-3, False), (2.0e-3, False)])
def test_register_vref_within_one_step_of_the_code_value(offset, passes):
    run, _ = dip_run(power_up=True)
    waves, register = with_register(run, 13, offset=offset)
    seconds, reason = settle_time(*waves, "dip", **register)
    assert (reason is None) == passes
    if not passes:
        assert "more than one step" in reason


def test_ramp_with_register_reads_the_end_code():
    waves, register = with_register(ramp_run(final=0.6), 13)
    assert settle_time(*waves, "ramp", **register)[1] is None
    register["code"] = register["code"] * 0 + 32
    assert "reads 32" in settle_time(*waves, "ramp", **register)[1]


@pytest.mark.parametrize("mode", ["ramp", "dip"])
@pytest.mark.parametrize("code_vref, passes", [(0.5536, True), (0.5856, True), (0.5196, False), (0.6196, False)])
def test_register_window_follows_the_loaded_code(mode, code_vref, passes):
    # Code 13 sits 30.4 mV below mid code, so its window is 0.5256 to 0.6136 V
    run = dip_run(power_up=True)[0] if mode == "dip" else ramp_run(final=0.6)
    waves, register = with_register(run, 13, code_vref=code_vref)
    seconds, reason = settle_time(*waves, mode, **register)
    print(f"{mode}, code 13 at {code_vref} V: {seconds * 1e3:.3f} ms, {reason}")
    assert (reason is None) == passes
    if not passes:
        assert "outside 0.5256 to 0.6136 V" in reason


def test_register_columns_come_together():
    waves, register = with_register(ramp_run(final=0.6), 13)
    register.pop("code_vref")
    with pytest.raises(SettleError):
        settle_time(*waves, "ramp", **register)


def test_cli_reads_register_columns(tmp_path):
    run, expected = dip_run(power_up=True)
    waves, register = with_register(run, 13)
    write_dat(tmp_path / "settle.dat", waves + tuple(register.values()),
              names=("time", "vdd", "vref", "drop", "sense", "code", "code_loaded", "code_vref"))
    result = subprocess.run([sys.executable, "-m", "bandgap.settle", "--mode", "dip", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "failed" not in result.stdout
    assert float(dict(FIGURE.findall(result.stdout))["settle_ms"]) == pytest.approx(expected * 1e3, rel=1e-3)


def test_cli_reads_up_to_the_end_time(tmp_path):
    run, expected = dip_run(power_up=True)
    waves, register = with_register(run, 13)
    time = waves[0]
    later = time[-1] + np.arange(1, 101) * 1e-6
    extended = [np.concatenate((wave, np.full(100, wave[-1]))) for wave in waves + tuple(register.values())]
    extended[0] = np.concatenate((time, later))
    extended[2][-100:] = 0.6
    names = ("time", "vdd", "vref", "drop", "sense", "code", "code_loaded", "code_vref")
    write_dat(tmp_path / "settle.dat", extended, names=names)
    args = [sys.executable, "-m", "bandgap.settle", "--mode", "dip", "--dir", str(tmp_path)]
    cut = subprocess.run(args + ["--end-ms", str(time[-1] * 1e3)], cwd=ROOT, capture_output=True, text=True)
    assert cut.returncode == 0, cut.stderr
    assert float(dict(FIGURE.findall(cut.stdout))["settle_ms"]) == pytest.approx(expected * 1e3, rel=1e-3)
    whole = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    assert "failed" in whole.stdout
    beyond = subprocess.run(args + ["--end-ms", "10"], cwd=ROOT, capture_output=True, text=True)
    assert beyond.returncode != 0


def chatter_run(cycles, stop=1e-3):
    """A sense node that arms and releases the given number of times, VBG dipping after each release."""
    time = grid(stop)
    sense = np.zeros_like(time)
    vbg = np.full_like(time, 1.23)
    for cycle in range(cycles):
        arm, release = 0.1e-3 + cycle * 0.2e-3, 0.2e-3 + cycle * 0.2e-3
        sense[(time >= arm) & (time < release)] = 0.35
        vbg[(time >= arm) & (time < release)] = 0.9
        vbg[(time >= release) & (time < release + 20e-6)] = 0.8 - 0.1 * cycle
    return time, sense, vbg


@pytest.mark.parametrize("cycles", [0, 1, 3])
def test_release_count_known_answer(cycles):
    releases = count_releases(*chatter_run(cycles))
    print(f"{cycles} cycles: {releases}")
    assert releases.count == cycles
    if cycles:
        assert releases.first == pytest.approx(0.2e-3, abs=STEP)
        assert releases.lowest_vbg == pytest.approx(0.8 - 0.1 * (cycles - 1))
    else:
        assert releases.first is None and releases.lowest_vbg is None


def test_release_needs_the_node_armed_again():
    time, sense, vbg = chatter_run(1)
    # A wobble below the armed level after the release is no second release
    sense[(time > 0.5e-3) & (time < 0.6e-3)] = 0.15
    assert count_releases(time, sense, vbg).count == 1


def test_release_count_from_the_start_time():
    time, sense, vbg = chatter_run(3)
    assert count_releases(time, sense, vbg, start=0.45e-3).count == 1


@pytest.mark.parametrize("bad", ["length", "nan", "order"])
def test_release_count_refuses_bad_waves(bad):
    time, sense, vbg = chatter_run(1)
    if bad == "length":
        vbg = vbg[:-1]
    elif bad == "nan":
        sense[5] = math.nan
    else:
        time = time[::-1]
    with pytest.raises(SettleError):
        count_releases(time, sense, vbg)


def test_cli_prints_releases_with_the_vbg_column(tmp_path):
    time, vdd, vref, drop, sense = ramp_run()
    sense = np.where((time > 0.12e-3) & (time < 0.3e-3), 0.35, 0.0)
    vbg = np.where(time < 0.3e-3, 0.9, 1.23)
    write_dat(tmp_path / "settle.dat", (time, vdd, vref, drop, sense, vbg),
              names=("time", "vdd", "vref", "drop", "sense", "vbg"))
    found = figures(run_cli(tmp_path, "ramp").stdout)
    assert found["startup_releases"] == 1
    assert found["vbg_after_release_v"] == pytest.approx(1.23)


def enable_run(first_tau=0.3e-3, second_tau=0.1e-3, stop=6e-3):
    """EN low to 1 ms, high, low for 10 us from 3.5 ms; VREF settles after each rise."""
    rise1, fall, rise2 = 1e-3, 3.5e-3, 3.51e-3
    edge = 1e-9
    time = grid(stop, rise1 - edge, rise1, fall, fall + edge, rise2 - edge, rise2)
    vdd = pwl(time, [(0, 0), (50e-6, 0), (60e-6, 1.8), (stop, 1.8)])
    level = pwl(time, [(0, 0), (rise1 - edge, 0), (rise1, 1), (fall, 1), (fall + edge, 0),
                       (rise2 - edge, 0), (rise2, 1), (stop, 1)])
    en = level * vdd
    high = level > 0.5
    vref = np.zeros_like(time)
    first = (time >= rise1) & (time <= fall + edge)
    vref[first] = 0.6 * (1 - np.exp(-(time[first] - rise1) / first_tau))
    vref[(time > fall + edge) & (time < rise2)] = 0.3
    second = time >= rise2
    vref[second] = 0.6 - 0.3 * np.exp(-(time[second] - rise2) / second_tau)
    sense = np.where((time >= rise1) & (time < rise1 + 0.2e-3), 0.35, 0.0)
    vbg = np.where(high, 1.23, 0.0)
    drop = np.where(high, 0.6, 0.0)
    return time, vdd, vref, drop, sense, vbg, en


def enable_expected(first_tau=0.3e-3, second_tau=0.1e-3):
    """Exact band exits of enable_run, each against VREF at the end of its own window."""
    first_end = 3.5e-3 - 1e-3
    target = 0.6 * (1 - math.exp(-first_end / first_tau))
    first = -first_tau * math.log(math.exp(-first_end / first_tau) + 0.01 * target / 0.6)
    second_end = 6e-3 - STEP - 3.51e-3
    target = 0.6 - 0.3 * math.exp(-second_end / second_tau)
    second = -second_tau * math.log(math.exp(-second_end / second_tau) + 0.01 * target / 0.3)
    return first, second


def test_enable_known_answer():
    wakes = measure_enable(*enable_run())
    print(f"enable: {wakes}")
    assert len(wakes) == 2
    for wake, expected in zip(wakes, enable_expected()):
        assert wake.seconds == pytest.approx(expected, rel=1e-3)
    assert [wake.releases.count for wake in wakes] == [1, 0]


@pytest.mark.parametrize("slow", [0, 1])
def test_enable_worst_wake_in_either_order(tmp_path, slow):
    taus = [0.1e-3, 0.1e-3]
    taus[slow] = 0.4e-3
    write_dat(tmp_path / "settle.dat", enable_run(*taus),
              names=("time", "vdd", "vref", "drop", "sense", "vbg", "en"))
    found = figures(run_cli(tmp_path, "enable").stdout)
    assert found["settle_ms"] == pytest.approx(max(enable_expected(*taus)) * 1e3, rel=1e-3)
    assert found["enable_rises"] == 2


def test_enable_dead_wake_reads_its_window(tmp_path):
    time, vdd, vref, drop, sense, vbg, en = enable_run()
    drop = np.where(time > 3.51e-3, 0.2, drop)
    wakes = measure_enable(time, vdd, vref, drop, sense, vbg, en)
    assert wakes[1].reason and "core check" in wakes[1].reason
    assert wakes[1].seconds == pytest.approx(6e-3 - 3.51e-3, rel=1e-3)


@pytest.mark.parametrize("case", ["no en column", "never rises"])
def test_enable_refuses_bad_files(tmp_path, case):
    columns = list(enable_run())
    names = ("time", "vdd", "vref", "drop", "sense", "vbg", "en")
    if case == "no en column":
        columns, names = columns[:6], names[:6]
    else:
        columns[6] = np.zeros_like(columns[0])
    write_dat(tmp_path / "settle.dat", columns, names=names)
    run = run_cli(tmp_path, "enable")
    assert run.returncode != 0
    assert "settle_ms" not in run.stdout


# Overshoot and droop against the target

def test_overshoot_known_answer():
    columns = overshoot(ramp_run(tau=20e-6), 0.5e-3, 0.012)
    result = measure(*columns, "ramp")
    expected = 100 * 0.012 / 0.6012
    print(f"overshoot of 12 mV: {result.excursion.over_pct:.4f} %, expected {expected:.4f} %")
    assert result.excursion.over_pct == pytest.approx(expected, rel=2e-2)
    assert result.excursion.droop_pct < 1e-3


def test_rise_without_overshoot_reads_zero():
    result = measure(*ramp_run(tau=20e-6), "ramp")
    print(f"clean rise: {result.excursion}")
    assert result.excursion.over_pct == 0.0
    assert result.excursion.droop_pct == 0.0


def sag(columns, at, depth, width=20e-6):
    time, vdd, vref, drop, sense = columns
    return time, vdd, vref - depth * np.exp(-(((time - at) / width) ** 2)), drop, sense


@pytest.mark.parametrize("at, counted", [(4e-6, False), (0.9e-3, True)])
def test_droop_counts_only_past_half_the_target(at, counted):
    # With tau 20 us VREF passes half its target 14 us after the 0.1 ms start
    result = measure(*sag(ramp_run(tau=20e-6), at + 0.1e-3, 0.03, width=2e-6), "ramp")
    print(f"sag at {at * 1e3} ms: droop {result.excursion.droop_pct:.3f} %")
    if counted:
        assert result.excursion.droop_pct > 3.0
    else:
        assert result.excursion.droop_pct < 0.5


@pytest.mark.parametrize("first, second", [(0.012, 0.004), (0.004, 0.012)])
def test_droop_is_the_deepest_of_two_sags(first, second):
    columns = sag(ramp_run(tau=20e-6), 1.0e-3, first)
    columns = sag(columns, 2.5e-3, second)
    result = measure(*columns, "ramp")
    expected = 100 * max(first, second) / 0.6012
    print(f"sags {first} then {second} V: {result.excursion.droop_pct:.4f} %, expected {expected:.4f} %")
    assert result.excursion.droop_pct == pytest.approx(expected, rel=2e-2)


def test_never_past_half_is_unjudged():
    result = measure(*ramp_run(tau=20e-6, final=0.6012), "ramp")
    time, vdd, vref, drop, sense = ramp_run(tau=20e-6)
    assert result.excursion.droop_pct == 0.0
    low = excursion(time, vref * 0.4, 0.6012, 0.1e-3, 0.6012)
    assert low.droop_pct == 100.0


def test_dead_run_is_unjudged():
    result = measure(*ramp_run(drop=0.3), "ramp")
    assert result.excursion.over_pct == 100.0
    assert result.excursion.droop_pct == 100.0


def test_code_target_holds_the_higher_target_after_a_step_down():
    time = grid(1e-3)
    code = np.where(time < 0.3e-3, 32.0, 13.0)
    _, target, _ = code_target(time, 0.567, code, 13, (32, 13))
    print(f"target before {target[0]:.4f}, just after {target[np.searchsorted(time, 0.31e-3)]:.4f}, "
          f"later {target[-1]:.4f} V")
    assert target[0] == pytest.approx(0.567 + 19 * 0.0016)
    assert target[np.searchsorted(time, 0.34e-3)] == pytest.approx(0.567 + 19 * 0.0016)
    assert target[np.searchsorted(time, 0.36e-3)] == pytest.approx(0.567)


def test_code_target_follows_a_step_up_at_once():
    time = grid(1e-3)
    code = np.where(time < 0.3e-3, 13.0, 32.0)
    _, target, _ = code_target(time, 0.567, code, 13, (32, 13))
    assert target[np.searchsorted(time, 0.2e-3)] == pytest.approx(0.567)
    assert target[np.searchsorted(time, 0.301e-3)] == pytest.approx(0.567 + 19 * 0.0016)


def test_code_target_does_not_hold_a_scrambled_code():
    time = grid(1e-3)
    code = np.where(time < 0.3e-3, 50.0, 32.0)
    _, target, _ = code_target(time, 0.567, code, 13, (32, 13))
    assert target[np.searchsorted(time, 0.31e-3)] == pytest.approx(0.567 + 19 * 0.0016)


def test_planned_step_to_the_loaded_code_is_no_overshoot():
    run = ramp_run(tau=20e-6)
    time, vdd, vref, drop, sense = run
    code = np.where(time < 1e-3, 32.0, 13.0)

    # VREF sits at mid code, then follows the load to code 13 in 10 us
    mid = 0.5696 + 19 * STEP_V
    vref = np.where(time < 1e-3, mid * vref / 0.6012, 0.5696 + (mid - 0.5696) * np.exp(-(time - 1e-3) / 10e-6))
    full = np.ones_like(time)
    result = measure(time, vdd, vref, drop, sense, "ramp", code=code, code_loaded=13 * full,
                     code_vref=0.5696 * full)
    print(f"mid code then code 13: {result.excursion}, {result.reason}")
    assert result.reason is None
    assert result.excursion.over_pct < 0.1
    assert result.excursion.droop_pct < 0.1


def step_run(over=0.0, under=0.0, stop=1.5e-3):
    """1.6 V, then 1.95 V for 50 us from 1 ms, back to 1.6 V, VREF bumped on each edge."""
    time = grid(stop, 1e-3, 1.01e-3, 1.06e-3, 1.07e-3)
    vdd = pwl(time, [(0, 0), (50e-6, 0), (60e-6, 1.6), (1e-3, 1.6), (1.01e-3, 1.95), (1.06e-3, 1.95),
                     (1.07e-3, 1.6), (stop, 1.6)])
    vref = np.where(time < 60e-6, 0.0, 0.6)
    vref = vref + over * np.exp(-(((time - 1.015e-3) / 5e-6) ** 2))
    vref = vref - under * np.exp(-(((time - 1.075e-3) / 5e-6) ** 2))
    return time, vdd, vref, np.full_like(time, 0.6), np.zeros_like(time)


@pytest.mark.parametrize("over, under", [(0.009, 0.003), (0.003, 0.009)])
def test_step_known_answer(over, under):
    result = measure(*step_run(over, under), "step")
    print(f"step with {over} V up and {under} V down: {result.excursion}, start {result.rise_start * 1e3:.5f} ms")
    assert result.rise_start == pytest.approx(1e-3 + 10e-6 * 0.0195 / 0.35, rel=1e-4)
    assert result.target == pytest.approx(0.6, abs=1e-5)
    assert result.excursion.over_pct == pytest.approx(100 * over / 0.6, rel=2e-2)
    assert result.excursion.droop_pct == pytest.approx(100 * under / 0.6, rel=2e-2)


def test_step_mode_needs_a_step():
    with pytest.raises(SettleError, match="never steps"):
        measure(*ramp_run(), "step")


def test_firing_peak_known_answer():
    time, sense, vbg = chatter_run(2)
    vbg = np.where((time > 0.15e-3) & (time < 0.16e-3), 1.5, vbg)
    vbg = np.where((time > 0.35e-3) & (time < 0.36e-3), 1.7, vbg)
    vbg = np.where((time > 0.8e-3), 1.9, vbg)
    releases = count_releases(time, sense, vbg)
    print(f"firing peak: {releases.firing_vbg}")
    assert releases.firing_vbg == pytest.approx(1.7)


@pytest.mark.parametrize("first, second", [(1.5, 1.1), (1.1, 1.5)])
def test_cli_prints_the_worst_excursions_of_two_wakes(tmp_path, first, second):
    time, vdd, vref, drop, sense, vbg, en = enable_run(first_tau=20e-6, second_tau=20e-6)
    vref = vref + (first - 1) * 0.6 * np.exp(-(((time - 1.5e-3) / 5e-6) ** 2))
    vref = vref + (second - 1) * 0.6 * np.exp(-(((time - 4.5e-3) / 5e-6) ** 2))
    write_dat(tmp_path / "settle.dat", (time, vdd, vref, drop, sense, vbg, en),
              names=("time", "vdd", "vref", "drop", "sense", "vbg", "en"))
    found = figures(run_cli(tmp_path, "enable").stdout)
    assert found["vref_over_pct"] == pytest.approx(100 * (max(first, second) - 1), rel=2e-2)
    assert found["vbg_firing_peak_v"] == pytest.approx(1.23)


def test_code_target_low_envelope_holds_the_lower_target_after_a_step_up():
    time = grid(1e-3)
    code = np.where(time < 0.3e-3, 13.0, 32.0)
    _, high, low = code_target(time, 0.567, code, 13, (32, 13))
    assert low[np.searchsorted(time, 0.34e-3)] == pytest.approx(0.567)
    assert low[np.searchsorted(time, 0.36e-3)] == pytest.approx(0.567 + 19 * 0.0016)
    assert high[np.searchsorted(time, 0.34e-3)] == pytest.approx(0.567 + 19 * 0.0016)


def test_planned_step_while_parked_is_no_droop():
    time, vdd, vref, drop, sense = ramp_run(tau=20e-6, stop=3e-3)
    mid = 0.5696 + 19 * STEP_V
    code = np.where(time < 1e-3, 32.0, 13.0)

    # VREF parks at 70% of mid code, takes the code step in 10 us, then rises to code 13
    park = 0.7 * mid * (1 - np.exp(-np.maximum(time - 0.1e-3, 0) / 20e-6))
    scaled = park * np.where(time < 1e-3, 1.0, 0.5696 / mid + (1 - 0.5696 / mid) * np.exp(-(time - 1e-3) / 10e-6))
    rise = np.where(time < 2e-3, 0.0, (0.5696 - 0.7 * 0.5696) * (1 - np.exp(-(time - 2e-3) / 20e-6)))
    vref = scaled + rise
    full = np.ones_like(time)
    result = measure(time, vdd, vref, drop, sense, "ramp", code=code, code_loaded=13 * full,
                     code_vref=0.5696 * full)
    print(f"parked step: {result.excursion}, {result.reason}")
    assert result.reason is None
    assert result.excursion.droop_pct < 0.05


def test_file_with_a_repeated_time_keeps_the_later_sample(tmp_path):
    time, vdd, vref, drop, sense = ramp_run()
    index = 300
    columns = [np.insert(wave, index + 1, wave[index]) for wave in (time, vdd, vref, drop, sense)]
    columns[2][index] = 0.0
    write_dat(tmp_path / "settle.dat", columns)
    waves = read_settle(tmp_path / "settle.dat")
    print(f"repeated time: {waves['time'].size} samples kept of {columns[0].size}")
    assert waves["time"].size == time.size
    assert waves["vref"][index] == pytest.approx(vref[index])


def test_file_with_time_going_back_fails(tmp_path):
    time, vdd, vref, drop, sense = ramp_run()
    time = time.copy()
    time[300] = time[298]
    write_dat(tmp_path / "settle.dat", (time, vdd, vref, drop, sense))
    run = run_cli(tmp_path, "ramp")
    assert run.returncode != 0
    assert "increase" in run.stderr
