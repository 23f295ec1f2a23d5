"""Flop working voltage"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "por" / "flop_retention"
CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNERS = ["tt", "ss_cold", "ff_hot"]

CONFIG = """include = "signoff/ilmtrimbandgap.limits.toml"
name = "flop"

[[bench]]
name = "flop_retention"
deck = "build/por/flop_retention/flop_retention.sp"
"""

# The sweep steps down from a level every corner passes and stops at the first
# failure, so the figure is the last level at which every check held.
DECK = """flop_retention: {cell} working voltage
{subckt}

* working voltage, steady supply: reset, load 1, reset, load 1, load 0
vwork vwork 0 1.0
bclkw clkw 0 v = v(vwork) * ((time > 70u && time < 155u) || (time > 200u && time < 245u) || time > 260u ? 1 : 0)
brstw rstw 0 v = v(vwork) * ((time > 10u && time < 50u) || (time > 110u && time < 150u) ? 0 : 1)
bdw dw 0 v = v(vwork) * (time < 245u ? 1 : 0)
xw clkw dw rstw 0 0 vwork vwork qw {cell}
cqw qw 0 2f

.control
* loop figures, made before the first run so that every plot sees them
let level = 1.0
let working = -1
let steps = 0

* step the steady supply down
while steps < 46
  alter vwork dc = level
  tran 0.2u 300u 0 1u
  meas tran w1 find v(qw) at=48u
  meas tran w2 find v(qw) at=108u
  meas tran w3 find v(qw) at=148u
  meas tran w4 find v(qw) at=238u
  meas tran w5 find v(qw) at=295u
  let half = level / 2
  if w1 lt half and w2 gt half and w3 lt half and w4 gt half and w5 lt half
    let working = level
    echo "steady $&level V: load and reset work"
  else
    echo "steady $&level V: failed ($&w1 $&w2 $&w3 $&w4 $&w5)"
    break
  end
  let level = level - 0.02
  let steps = steps + 1
  reset
end
echo "working_v = $&working"
.endc
.end
"""


def cell_text(netlist):
    # copy the cell's own subcircuit, so the deck names no machine path
    text = netlist.read_text()
    match = re.search(r"^\.subckt %s .*?^\.ends" % CELL, text, re.M | re.S)
    if not match:
        sys.exit(f"flop_retention: {CELL} not found in {netlist}")
    return match.group(0)


def main():
    netlist = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    WORK.mkdir(parents=True, exist_ok=True)

    # write the deck and its configuration
    (WORK / "flop_retention.sp").write_text(DECK.format(cell=CELL, subckt=cell_text(netlist)))
    config = WORK / "flop.toml"
    config.write_text(CONFIG)

    # run every corner, one at a time
    lines = []
    for corner in CORNERS:
        print(f"flop_retention: {corner}", flush=True)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "flop_retention", "--corner", corner]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        figures = dict(re.findall(r"\b(working_v)=([^,\s]+)", result.stdout))
        if result.returncode != 0 or len(figures) != 1:
            print(result.stdout + result.stderr)
            sys.exit(f"flop_retention: {corner} failed")
        print(f"  working_v = {figures['working_v']}", flush=True)
        lines.append(f"{corner:8} {figures['working_v']:>9}")

    # record the table with the command that made it
    record = ROOT / "runs" / "flop_retention.txt"
    record.write_text(
        f"# {CELL} working voltage, from the kit's transistor netlist\n"
        "# command: python3 benches/flop_retention.py\n"
        "# working: lowest steady supply (20 mV steps down from 1.0 V) at which RESET_B clears the\n"
        "#   power-up state and a stored 1, and a clocked load of 1 and of 0 work, 40 us a phase\n"
        "# retention is not recorded: neither a DC sweep nor a 100 us hold lost a stored bit\n"
        "#   down to 0 V, because the simulated latch keeps microvolts that noise would not\n"
        "corner   working_v\n" + "\n".join(lines) + "\n")
    print(f"flop_retention: wrote {record.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
