Core starts without its start-up in the models
==============================================

With the kill gate wired to VDD the injector never fires, yet powerup_fast, powerup_slow and supply_dip still settle within 0.07, 1.04 and 0.06 ms at every corner. On a 5 ms ramp at tt the core leaves zero by itself at about 3.2 ms, where VDD is near 1.15 V, and an operating point without any start-up also lands on the working state. Leakage and the supply ramp's coupling through the pbias line give the loop enough current to climb, so the kit's models show no stable zero-current state.

Silicon need not behave the same, so the start-up stays and is judged on its own: startup_inject holds the current it pushes into VBG from the zero state at 100 nA or more, and the start-up fault is caught there. The same fault aimed at startup_10us is not caught and stays in signoff/pending as a listed miss. A start-up that never re-arms can only be caught by a block testbench for the same reason.
