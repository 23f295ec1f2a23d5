"""Model bench: block parameters, then the model against the macro at mid code."""

import os
import sys
import time
from pathlib import Path

from bandgap import blocks, model
from bandgap.session import Session, SessionError
from bandgap.trim import TrimError
from bandgap.trimmed import Part, write_deck

COMPARED = tuple(range(0, 71, 10))
FAILED_MV = 1000.0


def macro(folder, supply):
    """VREF of the macro at mid code at each compared temperature."""
    deck = write_deck(folder)
    readings = {}
    with Session(deck, folder, log=Path(folder) / "macro.log") as session:
        part = Part(session)
        for temperature in COMPARED:
            part.set(temperature, supply, model.MID_CODE)
            readings[temperature] = part.read()
    return readings


def run(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    if supply not in blocks.SUPPLIES:
        raise model.ModelError(f"the corner's supply {supply} V is not on the model's grid")
    noise_temperature = min(blocks.TEMPERATURES, key=lambda t: abs(t - corner_temperature))

    # Characterise the blocks
    started = time.monotonic()

    def report(text):
        print(f"[{time.monotonic() - started:6.1f} s] {text}", flush=True)

    fitted = blocks.characterise(folder, noise_temperature, supply, report=report)
    path = Path(folder) / "model_params.json"
    fitted.save(path)
    print(f"model: parameters written to {path}", flush=True)
    fitted = model.load(path)

    # Compare with the macro
    readings = macro(folder, supply)
    worst = 0.0
    for temperature in COMPARED:
        predicted = float(fitted.vref(temperature, supply))
        difference = (predicted - readings[temperature]) * 1000
        print(f"model: {temperature} C model {predicted:.5f} V macro {readings[temperature]:.5f} V "
              f"difference {difference:+.3f} mV", flush=True)
        worst = max(worst, abs(difference))

    # Estimate the noise
    total, shares = fitted.noise_rms()
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"model: noise of {name} {value * 1e6:.2f} uV rms at the output", flush=True)
    return worst, total


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        worst, noise = run(folder)
    except TrimError as error:
        print(f"model: the macro failed its checks, {error}")
        worst, noise = FAILED_MV, 1.0
    except (SessionError, blocks.BlockError, model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model: failed, {error}", file=sys.stderr)
        return 1
    print(f"agree_mv = {worst:.4f}")
    print(f"noise_uvpp = {noise * model.PEAK_TO_RMS * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
