"""Datasheet curve readers and drawing."""

import numpy as np
import pytest
from matplotlib.image import imread

from bandgap.curves import (CORNERS, CurveError, find_points, main, read_enable, read_noise, read_psrr, read_transient,
                            read_trim_dac, read_trimmed)

CONDITIONS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.6 V, 0 C, res high, cap high",
              "ff_hot": "ff, 1.95 V, 70 C, res low, cap low"}
CELLS = "* The cells of bench {bench}\n" + "".join(
    f"* {cell}, extracted by Magic\n.subckt {cell} a vsub\n.ends\n" for cell in ("bg_res", "bg_pnp_array", "bg_inpair"))


def table(names, *columns):
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n"


def trim_dac_text(offset=0.0):
    codes = np.arange(64.0)
    return table(("v-sweep", "vout"), codes, 0.55 + offset + 1.6e-3 * codes)


def psrr_text():
    frequency = np.logspace(1, 5, 81)
    return table(("frequency", "vdb(vref)"), frequency, -70 + 20 * np.log10(1 + frequency / 100))


def noise_text():
    frequency = np.logspace(-1, 1, 41)
    return table(("frequency", "noise1.onoise_spectrum"), frequency, 80e-6 / np.sqrt(frequency))


def settle_text():
    time = np.linspace(0, 4e-3, 401)
    vdd = np.interp(time, [0, 50e-6, 60e-6, 4e-3], [0, 0, 1.8, 1.8])
    vref = np.where(time < 60e-6, 0.0, 0.6 * (1 - np.exp(-(time - 60e-6) / 2e-4)))
    return table(("time", "vdd", "vref", "drop", "sense"), time, vdd, vref,
                 np.full_like(time, 0.6), np.zeros_like(time))


def enable_text():
    time = np.linspace(0, 6e-3, 601)
    vdd = np.where(time < 60e-6, 0.0, 1.8)
    high = ((time >= 1e-3) & (time < 3.5e-3)) | (time >= 3.51e-3)
    vref = np.where(high, 0.6, 0.0)
    return table(("time", "vdd", "vref", "drop", "sense", "vbg", "en"), time, vdd, vref,
                 np.full_like(time, 0.6), np.zeros_like(time), np.where(high, 1.23, 0.0), np.where(high, vdd, 0.0))


def trimmed_text(slope=-0.02):
    lines = ["trimmed: code 32 reads 0.60425 V", "trimmed: chose code 29"]
    for temperature in range(0, 71, 10):
        for supply in (1.6, 1.8, 1.95):
            error = slope * (temperature - 27) + 0.1 * (supply - 1.8)
            lines.append(f"trimmed: {temperature} C {supply} V error {error:+.3f} mV")
    lines += ["code = 29", "error_mv = 0.9000", "tester_shift_mv = 0.1398"]
    return "\n".join(lines) + "\n"


DATA = {
    "trim_dac": ("trim_dac.dat", trim_dac_text),
    "psrr": ("psrr.dat", psrr_text),
    "noise": ("noise.dat", noise_text),
    "powerup_fast": ("settle.dat", settle_text),
    "powerup_slow": ("settle.dat", settle_text),
    "supply_dip": ("settle.dat", settle_text),
    "enable": ("settle.dat", enable_text),
}


def write_point(run, bench, folder_name, corner):
    folder = run / "spec" / bench / folder_name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS.format(bench=bench))
    if bench == "trimmed":
        (folder / "header.spice").write_text(f"* {folder_name.replace('_', ' ')}\n.temp 27\n")
        (folder / "command.log").write_text(trimmed_text())
    else:
        (folder / "run.sp").write_text(f"* run at {CONDITIONS[corner]}\n.end\n")
        (folder / "run.log").write_text(f"{bench} = 1\n")
        name, text = DATA[bench]
        (folder / name).write_text(text())
    return folder


def make_run(run, benches=(*DATA, "trimmed"), corners=CORNERS, samples=2):
    for bench in benches:
        for corner in corners:
            if bench == "trimmed":
                for sample in range(1, samples + 1):
                    write_point(run, bench, f"{corner}_sample_{sample}", corner)
            else:
                write_point(run, bench, corner, corner)
    return run


# Readers on known input

def test_trim_dac_reads_every_code(tmp_path):
    (tmp_path / "trim_dac.dat").write_text(trim_dac_text())
    codes, vref = read_trim_dac(tmp_path)
    assert list(codes) == list(range(64))
    assert np.diff(vref) * 1e3 == pytest.approx(np.full(63, 1.6))


def test_psrr_is_the_negated_gain(tmp_path):
    (tmp_path / "psrr.dat").write_text(psrr_text())
    frequency, psrr = read_psrr(tmp_path)
    assert frequency[0] == pytest.approx(10)
    assert psrr[0] == pytest.approx(70 - 20 * np.log10(1.1))


def test_noise_density(tmp_path):
    (tmp_path / "noise.dat").write_text(noise_text())
    frequency, density = read_noise(tmp_path)
    assert density[frequency.searchsorted(1.0)] == pytest.approx(80e-6)


def test_transient_columns(tmp_path):
    (tmp_path / "settle.dat").write_text(settle_text())
    time, vdd, vref, code = read_transient(tmp_path)
    assert time[-1] == pytest.approx(4e-3)
    assert vdd[-1] == pytest.approx(1.8)
    assert vref[-1] == pytest.approx(0.6, abs=1e-3)
    assert code is None


def test_transient_with_register_code(tmp_path):
    lines = settle_text().splitlines()
    rows = [lines[0] + " code code_loaded code_vref"]
    rows += [f"{line} 13 13 0.5696" for line in lines[1:] if line.strip()]
    (tmp_path / "settle.dat").write_text("\n".join(rows) + "\n")
    *_, code = read_transient(tmp_path)
    assert list(np.unique(code)) == [13]


def test_trimmed_grid(tmp_path):
    (tmp_path / "command.log").write_text(trimmed_text())
    temperatures, errors = read_trimmed(tmp_path)
    assert list(temperatures) == list(range(0, 71, 10))
    assert sorted(errors) == [1.6, 1.8, 1.95]
    assert errors[1.8][0] == pytest.approx(0.54)


def test_points_from_two_runs(tmp_path):
    first = make_run(tmp_path / "first", benches=("psrr",), corners=("tt",))
    second = make_run(tmp_path / "second", benches=("psrr",))
    points = find_points([first, second], "psrr")
    assert [(point.corner, point.run.name) for point in points] == [
        ("tt", "first"), ("ss_cold", "second"), ("ff_hot", "second")]
    assert points[1].label == "ss_cold, 1.6 V, 0 C"


# Missing and garbled data

READERS = {"trim_dac.dat": read_trim_dac, "psrr.dat": read_psrr, "noise.dat": read_noise,
           "settle.dat": read_transient, "command.log": read_trimmed}


@pytest.mark.parametrize("name", READERS)
def test_missing_file_fails(tmp_path, name):
    with pytest.raises(CurveError, match="not found"):
        READERS[name](tmp_path)


GARBLED = {
    "trim_dac.dat": trim_dac_text().replace("5.5", "x5.5", 1),
    "psrr.dat": psrr_text().replace("vdb(vref)", "vref"),
    "noise.dat": "\n".join(noise_text().splitlines()[:10]) + "\n 1.0e+01\n",
    "settle.dat": settle_text().replace("vref", "vbg"),
    "command.log": "trimmed: code 32 reads 0.60425 V\ncode = 32\n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails(tmp_path, name):
    (tmp_path / name).write_text(GARBLED[name])
    with pytest.raises(CurveError):
        READERS[name](tmp_path)


def test_short_trim_sweep_fails(tmp_path):
    (tmp_path / "trim_dac.dat").write_text("".join(trim_dac_text().splitlines(keepends=True)[:40]))
    with pytest.raises(CurveError, match="at least 64"):
        read_trim_dac(tmp_path)


def test_trimmed_hole_fails(tmp_path):
    (tmp_path / "command.log").write_text(trimmed_text().replace("trimmed: 40 C 1.95 V", "trimmed: 40 C 1.95 X"))
    with pytest.raises(CurveError, match="lacks 40 C 1.95 V"):
        read_trimmed(tmp_path)


def test_failed_trim_fails(tmp_path):
    (tmp_path / "command.log").write_text("trimmed: failed, core check failed: drop 0.3 V\n" + trimmed_text())
    with pytest.raises(CurveError, match="void"):
        read_trimmed(tmp_path)


# Whole script

def test_draws_every_figure(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    out = tmp_path / "figures"
    assert main(["--run", str(run), "--out", str(out)]) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == ["enable.png", "noise.png", "powerup_fast.png", "powerup_slow.png", "psrr.png", "supply_dip.png",
                     "trim_step.png", "trim_transfer.png", "trimmed_error.png"]
    assert all(imread(path).shape[:2] == (400, 640) for path in out.iterdir())
    printed = capsys.readouterr().out
    assert f"wrote {out / 'psrr.png'}" in printed
    assert "spec/psrr/ss_cold/psrr.dat" in printed
    assert "spec/trimmed/ff_hot_sample_2/command.log" in printed


def test_missing_corner_draws_nothing(tmp_path, capsys):
    run = make_run(tmp_path / "run", benches=("noise",), corners=("tt", "ff_hot"))
    out = tmp_path / "figures"
    assert main(["--run", str(run), "--out", str(out), "--only", "noise"]) == 1
    assert not out.exists()
    assert "no noise data at ss_cold" in capsys.readouterr().err


def test_voided_bench_draws_nothing(tmp_path, capsys):
    run = make_run(tmp_path / "run", benches=("psrr",))
    (run / "spec/psrr/ss_cold/run.log").write_text("psrr: core check failed, the rejection is not read\n")
    out = tmp_path / "figures"
    assert main(["--run", str(run), "--out", str(out), "--only", "psrr"]) == 1
    assert not out.exists()


def test_schematic_core_draws_nothing(tmp_path, capsys):
    run = make_run(tmp_path / "run", benches=("noise",))
    cells = run / "spec/noise/tt/cells.spice"
    cells.write_text(cells.read_text().replace("* bg_res, extracted by Magic", "* bg_res"))
    assert main(["--run", str(run), "--out", str(tmp_path / "figures"), "--only", "noise"]) == 1
    assert "bg_res from the schematic" in capsys.readouterr().err


def test_enable_reads_en_and_vref(tmp_path):
    (tmp_path / "settle.dat").write_text(enable_text())
    time, enable, vref = read_enable(tmp_path)
    assert enable[time.searchsorted(2e-3)] == pytest.approx(1.8)
    assert vref[time.searchsorted(0.5e-3)] == pytest.approx(0.0)


def test_enable_without_en_column_fails(tmp_path):
    (tmp_path / "settle.dat").write_text(settle_text())
    with pytest.raises(CurveError, match="en column"):
        read_enable(tmp_path)


def test_run_without_spec_fails(tmp_path, capsys):
    assert main(["--run", str(tmp_path), "--out", str(tmp_path / "figures")]) == 1
    assert "holds no spec folder" in capsys.readouterr().err
