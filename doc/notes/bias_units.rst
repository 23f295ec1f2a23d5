Op-amp bias devices in moderate inversion
=========================================

The first op-amp built its tail, pbias diode and output mirror from a pfet_01v8 unit of W=1 L=4 at about 18 nA. The gm/ID tables put that unit at 17 per volt at tt, in moderate inversion, against at least 20 for every op-amp device. A longer or wider L=4 device does not help, because a long pfet_01v8 tops out near 19 per volt even deep in weak inversion.

The unit is now W=18 L=1 at 1 nA/um, which gives 21.4 to 22.6 per volt over the corners and crossings (opamp_weak_inversion row, runs/crossings.txt). The buffer's tail mirrors the same unit. The larger gate area adds about 3 pF to pbias and took the core loop's phase margin from 70 to 65 degrees at tt, still well above 45.
