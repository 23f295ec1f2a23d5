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
