"""Kit paths and corners shared by the design scripts."""

import os
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "res": "nom", "cap": "nom", "vdd": 1.8, "temp": 27},
    "ss_cold": {"process": "ss", "res": "high", "cap": "high", "vdd": 1.6, "temp": 0},
    "ff_hot": {"process": "ff", "res": "low", "cap": "low", "vdd": 1.95, "temp": 70},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (kit / "sky130.lib.spice").is_file():
        raise RuntimeError(f"no sky130A model library under {root}")
    return kit


def model_lines(corner):
    """Model cards for one corner, with the resistor and capacitor sets of that corner."""
    kit = pdk_root()
    spec = CORNERS[corner]
    cont = kit / "continuous"
    return "\n".join([
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{spec['process']}.spice",
        f".include {cont}/parameters_res_{spec['res']}.spice",
        f".include {cont}/parameters_cap_{spec['cap']}.spice",
        f".include {cont}/models_global.spice",
        f".include {cont}/models_fet.spice",
        f".include {cont}/models_bjt.spice",
        f".include {cont}/models_resistors.spice",
        f".include {cont}/models_capacitors.spice",
    ])
