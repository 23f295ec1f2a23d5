Core starts without its start-up in the models
==============================================

With the first compensation, a Miller capacitor from o1 to pbias, and the kill gate wired to VDD, the injector never fires, yet powerup_fast, powerup_slow and supply_dip still settle within 0.07, 1.04 and 0.06 ms at every corner. On a 5 ms ramp at tt the core leaves zero by itself at about 3.2 ms, where VDD is near 1.15 V, and an operating point without any start-up also lands on the working state. Leakage and the supply ramp's coupling through the pbias line give the loop enough current to climb, so the kit's models showed no stable zero-current state.

Silicon need not behave the same, so the start-up stays and is judged on its own: startup_inject (now startup_ratio_low) held the current it pushes into VBG from the zero state at 100 nA or more, and the start-up fault is caught there. The same fault aimed at startup_10us was not caught and was a listed miss.

With the compensation grounded at o1
------------------------------------

The self-start came from the first compensation. The Miller capacitor from o1 to pbias held pbias near o1 while VDD rose, so the output mirror saw a large VSG during every ramp and drove VBG up without the start-up. With the capacitor from o1 to ground, pbias follows VDD and the zero-current state holds: with the kill gate on VDD, startup_10us reads 4 ms, the length of the run, at tt, ss_cold and ff_hot, and startup_ratio_low reads under 0.0001 (faults run of the main configuration, schematic with the extracted core). Both fault entries are caught, and the listed miss is gone.
