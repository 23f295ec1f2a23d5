"""SKY130 GDS layers of the drawn core."""

import os
from pathlib import Path

# drawing layers, (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)

# port texts
LI_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)


def kit_gds():
    """The kit's primitive library, which holds the PNP cell."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
    if not path.is_file():
        raise RuntimeError(f"{path} not found")
    return path
