"""Interactive ngspice session over a pipe."""

import math
import re
import subprocess

SENTINEL = "__session_done__"
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class SessionError(Exception):
    pass


class Session:
    """One ngspice process that keeps its circuit, and its mismatch draw, between commands."""

    def __init__(self, deck, workdir, log=None):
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
