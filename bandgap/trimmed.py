"""Trimmed accuracy bench: trim at 27 C and 1.8 V, then read every 10 C at three supplies."""

import os
import sys
from pathlib import Path

from bandgap.session import Session, SessionError
from bandgap.trim import TESTER_MAX_LOAD_A, TrimError, trim

ROOT = Path(__file__).resolve().parent.parent
TARGET = 0.600
TRIM_POINT = (27, 1.8)
TEMPERATURES = tuple(range(0, 71, 10))
SUPPLIES = (1.6, 1.8, 1.95)
FAILED_MV = 1000.0
FOLLOW_MAX = 0.02
OP_TRIES = 4
RESIDUAL_MAX_A = 1e-15

BENCH = """
* supply through 10 Ohm
vsup sup 0 1.8
rsup sup vdd 10

* code pins at the rails through 1 kOhm
vt0 ts0 0 0
vt1 ts1 0 0
vt2 ts2 0 0
vt3 ts3 0 0
vt4 ts4 0 0
vt5 ts5 0 1.8
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k
rt4 ts4 t4 1k
rt5 ts5 t5 1k

* EN held high from the supply through 1 kOhm
een ens 0 vdd 0 1
ren ens en 1k

xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

* production measuring path, its largest allowed DC load
itester vref 0 0

* sentinel for a conductance that gmin stepping leaves on every node
vprobe probe 0 1
"""


def write_deck(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    levels = "\n".join(f".include {ROOT / name}" for name in (
        "spice/bg_opamp.sp", "spice/bg_core.sp", "spice/bandgap.sp", "benches/loads.sp"))
    deck = Path(folder) / "trimmed.sp"
    deck.write_text(f"trimmed: trim search and the temperature and supply grid\n{header}\n{cells}\n{levels}\n{BENCH}\n.end\n")
    return deck


class Part:
    """The macro in one ngspice session, set up and read one operating point at a time."""

    def __init__(self, session):
        self.session = session
        self.supply = None
        self.code = None

        self.temperature = None
        self.options()

    def options(self):
        # Newton stops within reltol of each node, 0.6 mV on the ladder's taps by
        # default, so a point reached from another temperature and supply kept up
        # to 0.8 mV of its path. 1e-6 makes every point the same from any path.
        self.session.command("option reltol=1e-6")

    def set(self, temperature, supply, code):
        self.temperature = temperature
        self.session.command(f"option temp={temperature}")
        self.supply = supply
        self.code = code
        self.session.command(f"alter vsup dc={supply}")
        for bit in range(6):
            level = supply if (code >> bit) & 1 else 0.0
            self.session.command(f"alter vt{bit} dc={level}")

    def read(self):
        # An operating point must be an equilibrium. Where Newton fails, ngspice falls back
        # to a transient operating point that can stop before the nA-biased core has settled,
        # which shows as a buffer that does not follow its tap; such a point is solved again
        # from where it stopped, OP_TRIES times in all.
        # After true gmin stepping, ngspice can keep 1 pS from every node to ground for
        # the points that follow, which loads the 12.5 MOhm ladder and moves VREF by up
        # to 0.8 mV. The sentinel source sees that conductance, and the circuit is then
        # reset and solved again.
        for _ in range(OP_TRIES):
            self.session.operating_point()
            vref = self.session.value("v(vref)")
            follow = vref - self.session.value("v(xbg.vtap)")
            residual = abs(self.session.value("i(vprobe)"))
            if abs(follow) < FOLLOW_MAX and residual < RESIDUAL_MAX_A:
                break
            if residual >= RESIDUAL_MAX_A:
                self.session.command("reset")
                self.options()
                self.set(self.temperature, self.supply, self.code)
        else:
            raise TrimError(f"equilibrium check failed: VREF is {follow * 1000:+.1f} mV off the tap, "
                            f"{residual:.3g} A in the sentinel")
        drop = self.session.value("v(xbg.vbg)-v(xbg.xcore.a)")
        sense = self.session.value("v(xbg.xstart.sense)")
        if not (drop > 0.45 and sense < 0.1):
            raise TrimError(f"core check failed: drop {drop:.3f} V, sense {sense:.3f} V")
        return vref


def run(folder):
    deck = write_deck(folder)
    with Session(deck, folder, log=Path(folder) / "session.log") as session:
        part = Part(session)

        # trim through the tester's path
        session.command(f"alter itester dc={TESTER_MAX_LOAD_A}")
        temperature, supply = TRIM_POINT

        def measure(code):
            part.set(temperature, supply, code)
            volts = part.read()
            print(f"trimmed: code {code} reads {volts:.5f} V", flush=True)
            return volts

        result = trim(measure, target=TARGET)
        print(f"trimmed: chose code {result.code}", flush=True)

        # read the grid with the application load only
        session.command("alter itester dc=0")
        part.set(temperature, supply, result.code)
        shift = (part.read() - result.volts) * 1000
        print(f"trimmed: the tester path moved VREF by {shift:+.4f} mV", flush=True)
        worst = 0.0
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                part.set(temperature, supply, result.code)
                error = (part.read() - TARGET) * 1000
                print(f"trimmed: {temperature} C {supply} V error {error:+.3f} mV", flush=True)
                worst = max(worst, abs(error))
    return result.code, worst, abs(shift)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        code, worst, shift = run(folder)
    except TrimError as error:
        print(f"trimmed: failed, {error}")
        code, worst, shift = -1, FAILED_MV, FAILED_MV
    except (SessionError, KeyError, OSError) as error:
        print(f"trimmed: simulation failed, {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"error_mv = {worst:.4f}")
    print(f"tester_shift_mv = {shift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
