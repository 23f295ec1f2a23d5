Simulator gmin loads the trim ladder
====================================

With ngspice's default gmin of 1e-12 S, the 250 or so junctions of the switch tree each draw about 0.6 pA from the 12.5 MOhm ladder. Mid code then reads 0.45 mV low at tt and 0.4 mV low at ff_hot. With gmin of 1e-14 S the ladder follows its resistor ratio, and the real junction leakage at ff_hot moves it by only about 70 uV.

The shift is the same in every testbench, so the trim and its rows see one consistent circuit. The model's ladder ratios must come from a block testbench with the same gmin, or the model and the transistors will differ by this amount.
