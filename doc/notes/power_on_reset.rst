Power-on reset that never tripped
=================================

The first bg_por sensed VDD with one PMOS diode and two NMOS diodes in series, about 1 nA at 1.8 V, and compared a copy of that current with a sink that grows as its square. It released at 1.11 V at tt and 1.22 V at ss_cold, but it never asserted on a falling supply. Its sense node sat on about 150 fF of gates and was pulled down only by the nA of its own stack, so on the slow triangle it lagged the supply (0.40 V with VDD at 0.22 V), and the dip from 1.8 V to 0.3 V never reset the register. At ff_hot, 70 C leakage alone lifted the sense node and released it at 0.1 V.

The second design drives every decision node at every supply above about 0.5 V and makes every node that is left undriven default to reset:

- A weak-inversion beta-multiplier gives about 4 nA at tt (nVT ln 4 over 12 MOhm of res_high_po). Its start-up flag is high only while the reference is dead, and then it pulls the mirror line down and clamps the detector and the output to reset.
- The detector node sits one PMOS diode below VDD and is sunk by a mirror of the reference, so it follows a falling supply at the reference's current. An NMOS comparator on it, loaded by a mirror of the reference, flips near VSG of a PMOS plus VGS of an NMOS, the sum whose corner spread (1.05 to 1.34 V at 2 nA) fits between the flip-flops' working voltage and the lowest supply.
- The comparator's load is eight mirror units while reset is asserted and one after release, which gives 60 to 70 mV of hysteresis, and a capacitor from its output to VDD holds reset through a fast ramp.

por_trip reads a release of 1.244, 1.338 and 1.110 V, a trip of 1.178, 1.278 and 1.039 V and a current of 13.7, 11.2 and 21.3 nA at tt, ss_cold and ff_hot (signoff sim of por_trip on the schematic). On the dip, reset is held from 0.57 to 0.88 V of the rising supply onward until the release. On a fast fall the reset may not assert before VDD drops below the flip-flops' working voltage, which does no harm, because the register cannot take a clock or a reset there and is held in reset on the way back up.

Flip-flop retention could not be measured in simulation: the kit's dfrtp_1 kept a stored bit down to 0 V in a DC sweep and in a 100 us hold, because the simulated latch keeps microvolts that noise would wipe out (runs/flop_retention.txt). The register's testbench model therefore takes 0.5 V for retention, below which a dip to 0.3 V always erases the code, and 1.0 V for the working voltage, above the 0.90 to 0.96 V measured at the three corners.

Reference scaled for the start-up's copy
----------------------------------------

The start-up injects a copy of this reference, so its current must hold sample by sample. With W=2 L=4 devices the reference alone spread by about 7% sigma, mostly from its PMOS mirror. Every L=4 device of bg_por is now three times as wide and three times as long (W=6 L=12 for a reference unit, 72 um2), which keeps every mirror ratio and the reference current and brings the reference to about 2% sigma. The trip moved from 1.04 to 1.28 V to 1.05 to 1.28 V and the release from 1.11 to 1.34 V to 1.18 to 1.41 V at the three corners (signoff sim of por_trip on commit a18b8ed, schematic). Both PTAT copies are cut by a PMOS on the start flag while the reference is dead, because the flag pulls the mirror line to ground and each copy would otherwise pass microamps.

Release after a dip with slow edges
-----------------------------------

A storage capacitor that sags under load and recharges from the harvester moves over milliseconds, while por_trip and supply_dip return from their dips in 10 us. benches/por_dip.sp runs bg_por alone from 1.8 V to 0.3 V and back with 1 ms edges (0.2 ms at the bottom) and with 10 ms edges (1 ms at the bottom), its output loaded by the input stage of the sky130_fd_sc_hd__buf_2 that takes POR_N in trim_top and 10 fF. It reads the lowest supply at which POR_N is high from the bottom of the dip onward, which is the first release, and it fails the run if POR_N never releases. The rows por_release_dip_1ms and por_release_dip_10ms hold that supply to at least 1.0 V at the three corners, and their mismatch rows hold it over 30 samples at ff_hot.

With the start flag of the earlier design the rows read 0.911, 1.102 and 1.229 V with 1 ms edges and 0.672, 0.888 and 1.030 V with 10 ms edges at ff_hot, tt and ss_cold, and 0.908 to 0.914 V and 0.667 to 0.679 V over the 30 samples at ff_hot (``signoff sim signoff/ilmtrimbandgap.toml por_dip --corner tt,ss_cold,ff_hot`` on commit 0c66e96, schematic). POR_N therefore rose below the flip-flops' working voltage, the register saw no reset that it could act on, and the trim code was not reloaded.

A copy of the 10 ms dip that saves bg_por's nodes and device currents shows the cause at tt. The reference dies near 0.5 V on the way down, but nb keeps 0.15 to 0.2 V of charge on its gates, while pb, whose gates couple it to VDD, rides up with the supply on the way back. The NMOS side of the reference then passes 7 to 18 pA and the PMOS side under 1 pA, so the reference stays dead until VDD is back near 1.3 V. The start flag's only pull-up was the off-state leakage of a PMOS with its gate on VDD, and its pull-down, xsd on nb, passes those pA, so st stayed between 0.03 and 0.17 V. With st low and no current in the detector's sink, x followed VDD, the comparator read a good supply and the output NOR drove POR_N high as soon as its devices conducted.

The designs of the flag below were simulated with por_dip at the three corners, and those that passed it with the 1 ms ramp testbenches of the macro:

* A latch: a node charged by a pb copy and pulled low by st, which turned on a current-limited PMOS pull-up on st. It held POR_N low at ff_hot from 0.73 V, but the latch node kept 0.38 V from the way down, so the flag rose only after POR_N had gone high at 0.67 V. Once the flag had fired, the limited pull-up matched xsd in the kicked reference, so the latch stayed set and POR_N never released. Not kept.
* One pb unit lifting st against two nb units, in place of xsd, on the reasoning that a reference starting from zero carries four times as much on its PMOS side. After a slow dip the PMOS side is the one that is off, so st stayed below 0.1 V at all three corners and the rows read as before. Not kept.
* A live flag that weighs one pb unit against half an nb unit, with the pull-up of st (W=1 L=0.5) moved from a gate on VDD to a gate on live. Running, both sides carry the reference current and the pb unit holds live high. After a slow dip only the nb side conducts and holds live low, so a dead reference drives st high through a conducting device. The slow-dip rows were met, but on a 1 ms ramp st now rose to about 0.77 V against 0.55 V before, the kick overdrove the reference for longer, and the PTAT copy that the start-up injects peaked at 16 nA against 11 nA in bg_por alone at ff_hot. vref_over_offset rose from 0.872% to 1.074% at ff_hot, over its limit, and vref_over_slow from 1.84% to 2.28% (signoff sim of the macro's testbenches at the three corners, schematic with the extracted core).
* The same live flag with a stronger xsd of one, two, four or six reference units, or with an extra sink on st gated by live and nb, to end the kick sooner. The stronger the sink, the lower the 1 ms overshoot (vref_over_slow 1.54% with two units, 0.95% with the gated sink and 0.68% with six, at ff_hot), but st then fell before the kicked reference had settled, so the detector's sink was still short and POR_N released early at ff_hot: at 1.09 V after the 1 ms dip with one unit, at 0.84 and 0.82 V after the 10 ms dip with two units and with the gated sink, and at 0.49 V on the slow ramp from 0 V with four or six units. Not kept.
* The kept design: the live flag with the pull-up of st made long (W=0.42 L=8). It still lifts st in both slow dips at every corner, but on a ramp st rises no further than the cap to VDD takes it, so the kick and the PTAT copies stay as they were.

With the kept design POR_N releases after the slow dips at 1.183, 1.316 and 1.419 V with 1 ms edges and at 1.162, 1.292 and 1.387 V with 10 ms edges at ff_hot, tt and ss_cold, and at 1.178 to 1.190 V and 1.156 to 1.169 V over the 30 samples at ff_hot (signoff run of commit 7e2a3ba, schematic). por_trip reads a trip of 1.046 to 1.280 V and a release of 1.179 to 1.403 V, as before. bg_por draws the live flag's branch on top, 14.8, 11.7 and 23.3 nA at tt, ss_cold and ff_hot against 12.9, 10.3 and 20.6 nA, and the macro's current with EN low is 14.9 nA at tt. In a copy of the 10 ms dip that saves bg_por's nodes, st rises on the way back up once VDD passes 0.5 to 0.7 V, and the reference runs again before VDD reaches 0.85 V at the three corners. The 1 ms ramp rows read as before (vref_over_offset 0.871% and vref_over_slow 1.83% at ff_hot).
