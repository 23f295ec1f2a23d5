"""Interactive ngspice session over a pipe."""

import math
import re
import subprocess
from contextlib import contextmanager
from pathlib import Path

SENTINEL = "__session_done__"
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
NODE = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")
CIRCUIT = re.compile(r"^(Current)?\s+(\d+)\s+(.*)$")


class SessionError(Exception):
    pass


class Session:
    """One ngspice process that keeps its circuit, and its mismatch draw, between commands."""

    def __init__(self, deck, workdir, log=None):
        self.deck = Path(deck)
        self.workdir = Path(workdir)
        self.circuits = [title(self.deck)]
        self.log = open(log, "w") if log else None
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, text):
        if self.process.poll() is not None:
            raise SessionError(f"ngspice ended with code {self.process.returncode}")
        self.process.stdin.write(f"{text}\necho {SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SessionError(f"ngspice stopped during '{text}':\n" + "\n".join(lines[-20:]))
            if self.log:
                self.log.write(line)
            if line.strip() == SENTINEL:
                break
            lines.append(line.rstrip())
        for line in lines:
            if re.search(r"\berror\b|\bfatal\b|singular matrix|timestep too small|no convergence", line, re.I):
                raise SessionError(f"ngspice failed during '{text}': {line}")
        return lines

    def value(self, expression):
        """Print one expression and return it as a float."""
        for line in self.command(f"print {expression}"):
            found = VALUE.match(line)
            if found:
                number = float(found.group(2))
                if not math.isfinite(number):
                    raise SessionError(f"{expression} is {number}")
                return number
        raise SessionError(f"ngspice printed no value for {expression}")

    def operating_point(self):
        lines = self.command("op")
        if not any("No. of Data Rows" in line for line in lines):
            raise SessionError("the operating point did not converge:\n" + "\n".join(lines[-10:]))

    def transient(self, step, stop):
        """Run a transient from the initial conditions of the deck, not from an operating point."""
        lines = self.command(f"tran {step:g} {stop:g} uic")
        if not any("No. of Data Rows" in line for line in lines):
            raise SessionError("the transient did not finish:\n" + "\n".join(lines[-10:]))

    def nodes(self):
        """Node voltages of the present solution, by node name."""
        path = self.workdir / "nodes.ic"
        path.unlink(missing_ok=True)
        self.command(f"wrnodev {path}")
        if not path.exists():
            raise SessionError(f"ngspice wrote no node voltages to {path}")
        return read_nodes(path)

    def seeded(self, card, nodes):
        """Write the session's deck again with every node voltage given as .ic or .nodeset."""
        if card not in (".ic", ".nodeset"):
            raise ValueError(f"{card} is not a card for node voltages")
        lines = self.deck.read_text().splitlines()
        while lines and not lines[-1].strip():
            lines.pop()
        if len(lines) < 2 or lines[-1].strip().lower() != ".end":
            raise SessionError(f"{self.deck} does not close with .end")
        seeds = [f"{card} v({name})={volts!r}" for name, volts in nodes.items()]
        path = self.workdir / f"seeded_{card[1:]}.sp"
        text = [f"{self.circuits[0]} ({card} from a saved solution)", *lines[1:-1], *seeds, ".end"]
        path.write_text("\n".join(text) + "\n")
        return path

    @contextmanager
    def circuit(self, deck):
        """Load deck as a new circuit for the block inside, then remove it and check that the one before is current."""
        self.command(f"source {deck}")
        self.circuits.append(title(deck))
        try:
            self.check_circuits()
            yield
        finally:
            self.command("remcirc")
            self.circuits.pop()
            self.check_circuits()

    def check_circuits(self):
        listed = []
        current = None
        for line in self.command("setcirc"):
            found = CIRCUIT.match(line)
            if found:
                listed.append(found.group(3).strip())
                if found.group(1):
                    current = found.group(3).strip()
        if len(listed) != len(self.circuits) or (current or "").lower() != self.circuits[-1].lower():
            raise SessionError(f"ngspice holds the circuits {listed} with '{current}' current, "
                               f"expected {self.circuits} with the last current")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if self.log:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def title(deck):
    return Path(deck).read_text().split("\n", 1)[0].strip()


def read_nodes(path):
    """Node voltages from a file of .ic lines as ngspice's wrnodev writes them."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = NODE.match(line)
        if not found:
            raise SessionError(f"{path} holds a line that is not a node voltage: {line}")
        try:
            volts = float(found.group(2))
        except ValueError:
            raise SessionError(f"{path} gives {found.group(1)} as {found.group(2)}") from None
        if not math.isfinite(volts):
            raise SessionError(f"{path} gives {found.group(1)} as {volts}")
        nodes[found.group(1)] = volts
    if not nodes:
        raise SessionError(f"{path} holds no node voltages")
    return nodes
