Start-up bench stalled at ff_hot
================================

The first startup_release deck that read the branch current held the whole macro at its operating point in the same circuit as the start-up sweep. At ff_hot and 1.95 V every sweep point then went through gmin stepping, and the run took 4 min 53 s against 3 s at the other corners. The deck now reads the branch current from the open core (bg_res and bg_pnp_array, swept from the top node to the point where VA = VB), and every corner runs in about 3 s.
