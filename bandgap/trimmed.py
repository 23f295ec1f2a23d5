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
SETTLE_TRIES = 2
SETTLE_STEP = 1e-6
SETTLE_TIME = 1e-3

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
        self.tester = 0.0
        self.good = None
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

    def load(self, amps):
        self.tester = amps
        self.session.command(f"alter itester dc={amps}")

    def restore(self):
        # Apply every setting again, because reset and a newly loaded circuit drop them
        self.options()
        self.load(self.tester)
        self.set(self.temperature, self.supply, self.code)

    def point(self):
        return f"{self.temperature} C {self.supply} V"

    def solve(self):
        self.session.operating_point()
        vref = self.session.value("v(vref)")
        follow = vref - self.session.value("v(xbg.vtap)")
        residual = abs(self.session.value("i(vprobe)"))
        return vref, follow, residual

    def accept(self, vref):
        drop = self.session.value("v(xbg.vbg)-v(xbg.xcore.a)")
        sense = self.session.value("v(xbg.xstart.sense)")
        if not (drop > 0.45 and sense < 0.1):
            raise TrimError(f"core check failed: drop {drop:.3f} V, sense {sense:.3f} V")
        self.good = self.session.nodes()
        return vref

    def settle(self, seed):
        with self.session.circuit(self.session.seeded(".ic", seed)):
            self.restore()
            self.session.transient(SETTLE_STEP, SETTLE_TIME)
            return self.session.nodes()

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
            vref, follow, residual = self.solve()
            if balanced(follow, residual):
                return self.accept(vref)
            if residual >= RESIDUAL_MAX_A:
                self.session.command("reset")
                self.restore()
        failure = off(follow, residual)
        if self.good is None:
            raise TrimError(f"equilibrium check failed: {failure}, with no earlier point to settle from")

        # An op in the running circuit cannot be given a starting point, so the deck is
        # loaded again as a second circuit with the node voltages as .ic or .nodeset cards.
        # The deck sets the random seed, so the new circuit draws the sample's own mismatch.
        seed = self.good
        origin = "the last good point"
        for _ in range(SETTLE_TRIES):
            print(f"trimmed: point {self.point()} fails the equilibrium check ({failure}), "
                  f"settling {SETTLE_TIME * 1000:g} ms from {origin}", flush=True)
            origin = "the end of the last transient"
            try:
                seed = self.settle(seed)
                with self.session.circuit(self.session.seeded(".nodeset", seed)):
                    self.restore()
                    vref, follow, residual = self.solve()
                    if balanced(follow, residual):
                        vref = self.accept(vref)
                        print(f"trimmed: point {self.point()} solved again from a settled transient", flush=True)
                        return vref
                failure = off(follow, residual)
            except SessionError as error:
                failure = f"the settling run failed, {error}"
        raise TrimError(f"equilibrium check failed: {failure}, after {SETTLE_TRIES} settled transients")


def balanced(follow, residual):
    return abs(follow) < FOLLOW_MAX and residual < RESIDUAL_MAX_A


def off(follow, residual):
    return f"VREF is {follow * 1000:+.1f} mV off the tap, {residual:.3g} A in the sentinel"


def run(folder):
    deck = write_deck(folder)
    with Session(deck, folder, log=Path(folder) / "session.log") as session:
        part = Part(session)

        # trim through the tester's path
        part.load(TESTER_MAX_LOAD_A)
        temperature, supply = TRIM_POINT

        def measure(code):
            part.set(temperature, supply, code)
            volts = part.read()
            print(f"trimmed: code {code} reads {volts:.5f} V", flush=True)
            return volts

        result = trim(measure, target=TARGET)
        print(f"trimmed: chose code {result.code}", flush=True)

        # read the grid with the application load only
        part.load(0.0)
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
