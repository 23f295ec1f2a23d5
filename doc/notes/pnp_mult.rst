PNP array simulated as 1:1
==========================

The first core scan used ``mult=8`` on the kit's pnp_05v5_W3p40L3p40 for the eight-emitter side. ngspice dropped it without a warning: 100 nA into the "eight" device gave the same VBE as into one unit, so VA - VB never crossed zero and the scan found no working point.

The fix is eight repeated instances in bg_pnp_array, which also gives each unit its own mismatch draw. Eight separate units give the expected 54.6 mV of VT ln 8 at 100 nA and 27 C. No subcircuit in the project takes m or mult.
