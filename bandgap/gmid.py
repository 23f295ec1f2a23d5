"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps."""

import argparse
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

from bandgap.kit import CORNERS, model_lines

LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 2.0
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def deck(corner, device, length, outfile):
    spec = CORNERS[corner]
    model = DEVICES[device]
    area = WIDTH * 0.29
    perim = 2 * (WIDTH + 0.29)
    # the pfet is swept by its source at VDD so the gate voltage reads as VSG
    if device == "nfet":
        dut = f"xm d g 0 0 {model} w={WIDTH} l={length} ad={area} as={area} pd={perim} ps={perim}"
        drain = "vd d 0 {0}".format(spec["vdd"] / 2)
        gate = "vg g 0 0"
    else:
        dut = f"xm d g s s {model} w={WIDTH} l={length} ad={area} as={area} pd={perim} ps={perim}"
        drain = "vd s d {0}\nvs s 0 {1}".format(spec["vdd"] / 2, spec["vdd"])
        gate = "vg s g 0"
    return f"""gm/ID sweep {device} L={length} {corner}
{model_lines(corner)}
.option temp={spec['temp']} tnom=27
{dut}
{drain}
{gate}
.control
set wr_singlescale
set wr_vecnames
dc vg 0.05 1.2 0.01
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata {outfile} id gm
.endc
.end
"""


def sweep(corner, device, length, workdir):
    out = Path(workdir) / f"{device}_{corner}_{length}.dat"
    deck_file = Path(workdir) / f"{device}_{corner}_{length}.sp"
    deck_file.write_text(deck(corner, device, length, out))
    run = subprocess.run(["ngspice", "-b", str(deck_file)], capture_output=True, text=True)
    if run.returncode != 0 or not out.is_file():
        raise RuntimeError(f"ngspice failed on {deck_file}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    rows = []
    lines = out.read_text().split("\n")
    for line in lines[1:]:
        parts = line.split()
        if len(parts) < 3:
            continue
        vgs, current, gm = (float(x) for x in parts[:3])
        if current <= 0:
            raise RuntimeError(f"non-positive drain current in {out}")
        rows.append((vgs, current / WIDTH, gm / current))
    if not rows:
        raise RuntimeError(f"no sweep points in {out}")
    return rows


def build(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    target = outdir / "gmid.csv"
    with tempfile.TemporaryDirectory() as work, open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "vgs_v", "id_per_um_a", "gm_id_per_v"])
        for corner in CORNERS:
            for device in DEVICES:
                for length in LENGTHS:
                    print(f"gmid: {device} L={length} at {corner}", flush=True)
                    for vgs, jd, gmid in sweep(corner, device, length, work):
                        writer.writerow([corner, device, length, f"{vgs:.3f}", f"{jd:.4e}", f"{gmid:.3f}"])
    return target


def lookup(table, corner, device, length, current_per_um):
    """VGS and gm/ID of a device at a current density, from a built table."""
    points = [r for r in table if r["corner"] == corner and r["device"] == device
              and float(r["l_um"]) == length]
    if not points:
        raise KeyError(f"no table for {device} L={length} at {corner}")
    points.sort(key=lambda r: float(r["id_per_um_a"]))
    for low, high in zip(points, points[1:]):
        j0, j1 = float(low["id_per_um_a"]), float(high["id_per_um_a"])
        if j0 <= current_per_um <= j1:
            share = (current_per_um - j0) / (j1 - j0)
            vgs = float(low["vgs_v"]) + share * (float(high["vgs_v"]) - float(low["vgs_v"]))
            gmid = float(low["gm_id_per_v"]) + share * (float(high["gm_id_per_v"]) - float(low["gm_id_per_v"]))
            return vgs, gmid
    raise ValueError(f"{current_per_um:.3e} A/um lies outside the {device} L={length} sweep at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    target = build(args.out)
    print(f"gmid: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
