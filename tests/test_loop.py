# Tian loop gain and phase margin

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bandgap import loop  # noqa: E402

FREQ = np.logspace(-2, 8, 401)


def two_pole(freq, a0, f1, f2):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_answer(a0, f1, f2):
    # Solve |T|^2 = 1 for x = f^2, then add up the two pole phases.
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
    return pm, ugf


def injection_runs(freq, gm, go, c_out, g_in, c_in, g_bridge, c_bridge):
    """Voltage and current runs of a transconductor loop, solved by nodal analysis.

    The driver is gm with go and c_out on out, the load is g_in and c_in on fb,
    and g_bridge with c_bridge joins out and fb across the break. Unknowns are
    v(out), v(fb) and the branch current of vinj (fb to out through the source).
    """
    v_driver, v_load, i_vinj = [], [], []
    for f in freq:
        s = 2j * np.pi * f
        y_bridge = g_bridge + s * c_bridge
        y11 = go + s * c_out + y_bridge
        y12 = gm - y_bridge
        y21 = -y_bridge
        y22 = g_in + s * c_in + y_bridge
        matrix = np.array([[y11, y12, -1], [y21, y22, 1], [-1, 1, 0]], dtype=complex)
        voltage_run = np.linalg.solve(matrix, np.array([0, 0, 1], dtype=complex))
        current_run = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
        v_driver.append(voltage_run[0])
        v_load.append(voltage_run[1])
        i_vinj.append(current_run[2])
    return np.array(v_driver), np.array(v_load), np.array(i_vinj)


def write_loop(path, freq, v_driver, v_load, i_vinj, header=True):
    lines = [" frequency vout_v vout_v vfb_v vfb_v ivinj_i ivinj_i"] if header else []
    for row in zip(freq, v_driver, v_load, i_vinj):
        f, vd, vl, iv = row
        lines.append(" ".join(f"{x: .12e}" for x in (f, vd.real, vd.imag, vl.real, vl.imag, iv.real, iv.imag)))
    path.write_text("\n".join(lines) + "\n")


def ideal_driver_runs(gain):
    # An ideal driver draws no current from the injection node, so i(vinj) is zero.
    return -gain / (1 + gain), 1 / (1 + gain), np.zeros_like(gain)


# Phase margin of a known loop

def test_two_pole_margin():
    gain = two_pole(FREQ, 1000, 10, 20e3)
    pm, ugf = loop.phase_margin(FREQ, gain)
    pm_exact, ugf_exact = two_pole_answer(1000, 10, 20e3)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert ugf == pytest.approx(ugf_exact, rel=2e-3)


def test_two_pole_margin_resolves_gain_error():
    gain = two_pole(FREQ, 1000, 10, 20e3)
    pm_exact, ugf_exact = two_pole_answer(1000, 10, 20e3)
    pm, ugf = loop.phase_margin(FREQ, 2 * gain)
    assert abs(pm - pm_exact) > 5
    assert abs(ugf / ugf_exact - 1) > 0.2


def test_sign_swap_is_rejected():
    gain = two_pole(FREQ, 1000, 10, 20e3)
    with pytest.raises(loop.LoopError, match="not positive"):
        loop.phase_margin(FREQ, -gain)


# Tian combination

def test_tian_returns_true_loop_gain():
    gm, go, c_out, g_in, c_in = 0.6e-6, 3e-9, 5e-12, 1e-10, 0.2e-12
    runs = injection_runs(FREQ, gm, go, c_out, g_in, c_in, g_bridge=2e-9, c_bridge=30e-15)
    gain = loop.loop_gain_from_runs(*runs)

    # The bridge is shorted once the loop is closed, so the true loop gain
    # sees only the shunt elements of both sides.
    expected = gm / (go + g_in + 2j * np.pi * FREQ * (c_out + c_in))
    np.testing.assert_allclose(gain, expected, rtol=1e-9)


def test_voltage_injection_alone_is_wrong_here():
    runs = injection_runs(FREQ, 0.6e-6, 3e-9, 5e-12, 1e-10, 0.2e-12, g_bridge=2e-9, c_bridge=30e-15)
    voltage_only = -runs[0] / runs[1]
    expected = 0.6e-6 / (3e-9 + 1e-10 + 2j * np.pi * FREQ * 5.2e-12)
    assert np.max(np.abs(voltage_only / expected - 1)) > 0.1


def test_ideal_driver_gives_voltage_ratio():
    gain = two_pole(FREQ, 1000, 10, 20e3)
    np.testing.assert_allclose(loop.loop_gain_from_runs(*ideal_driver_runs(gain)), gain, rtol=1e-12)


# Command line

def run_main(folder, capsys):
    code = loop.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_main_prints_margin(tmp_path, capsys):
    gain = two_pole(FREQ, 1000, 10, 20e3)
    write_loop(tmp_path / "loop.dat", FREQ, *ideal_driver_runs(gain))
    code, out, _ = run_main(tmp_path, capsys)
    assert code == 0
    values = dict(line.split(" = ") for line in out.splitlines())
    pm_exact, ugf_exact = two_pole_answer(1000, 10, 20e3)
    assert float(values["pm_deg"]) == pytest.approx(pm_exact, abs=0.05)
    assert float(values["ugf_hz"]) == pytest.approx(ugf_exact, rel=2e-3)


def test_main_reads_network_file_without_header(tmp_path, capsys):
    runs = injection_runs(FREQ, 0.6e-6, 3e-9, 5e-12, 1e-10, 0.2e-12, g_bridge=2e-9, c_bridge=30e-15)
    write_loop(tmp_path / "loop.dat", FREQ, *runs, header=False)
    code, out, _ = run_main(tmp_path, capsys)
    assert code == 0
    ugf = float(dict(line.split(" = ") for line in out.splitlines())["ugf_hz"])
    assert ugf == pytest.approx(0.6e-6 / (2 * np.pi * 5.2e-12), rel=0.01)


def test_module_uses_signoff_dir(tmp_path):
    gain = two_pole(FREQ, 1000, 10, 20e3)
    write_loop(tmp_path / "loop.dat", FREQ, *ideal_driver_runs(gain))
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, "-m", "bandgap.loop"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "pm_deg = " in run.stdout


def test_missing_file_fails(tmp_path, capsys):
    code, _, err = run_main(tmp_path, capsys)
    assert code != 0
    assert "does not exist" in err


def test_empty_file_fails(tmp_path, capsys):
    (tmp_path / "loop.dat").write_text(" frequency vout_v vout_v vfb_v vfb_v ivinj_i ivinj_i\n")
    code, _, err = run_main(tmp_path, capsys)
    assert code != 0
    assert "no data rows" in err


def test_garbled_file_fails(tmp_path, capsys):
    gain = two_pole(FREQ, 1000, 10, 20e3)
    path = tmp_path / "loop.dat"
    write_loop(path, FREQ, *ideal_driver_runs(gain))
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:40]
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(tmp_path, capsys)
    assert code != 0
    assert "loop.dat:101" in err


def test_text_in_data_fails(tmp_path, capsys):
    gain = two_pole(FREQ, 1000, 10, 20e3)
    path = tmp_path / "loop.dat"
    write_loop(path, FREQ, *ideal_driver_runs(gain))
    path.write_text(path.read_text() + "Error: no such vector\n")
    code, _, err = run_main(tmp_path, capsys)
    assert code != 0
    assert "not a row of numbers" in err


def test_non_finite_fails(tmp_path, capsys):
    gain = two_pole(FREQ, 1000, 10, 20e3)
    v_driver, v_load, i_vinj = ideal_driver_runs(gain)
    v_driver[50] = np.nan
    write_loop(tmp_path / "loop.dat", FREQ, v_driver, v_load, i_vinj)
    code, _, err = run_main(tmp_path, capsys)
    assert code != 0
    assert "non-finite" in err


def test_never_crossing_fails(tmp_path, capsys):
    gain = two_pole(FREQ, 1e12, 1e6, 1e9)
    write_loop(tmp_path / "loop.dat", FREQ, *ideal_driver_runs(gain))
    code, _, err = run_main(tmp_path, capsys)
    assert code != 0
    assert "never crosses unity" in err


def test_starting_below_unity_fails(tmp_path, capsys):
    gain = two_pole(FREQ, 0.5, 10, 20e3)
    write_loop(tmp_path / "loop.dat", FREQ, *ideal_driver_runs(gain))
    code, _, err = run_main(tmp_path, capsys)
    assert code != 0
    assert "starts below unity" in err
