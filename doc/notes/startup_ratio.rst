Start-up injection and its hand-over to the loop
================================================

The start-up must push two to three times the branch current into VBG from the zero-current state. startup_release reads the current at VBG = 0 at both supply limits and divides it by the corner's branch current, which it takes from the open core at the point where VA = VB. The window allows the injection to move by a factor of 1.5 over supply, process and temperature.

Three designs were simulated (startup_release at tt, ss_cold and ff_hot, schematic with the extracted core):

.. list-table::
   :header-rows: 1

   * - Sense current
     - Ratio, least to greatest
   * - Two PMOS of W=0.42 L=15 in series, gate on the arm node, into a W=2 L=2 diode mirrored 1:4
     - 2.34 to 5.79
   * - VDD less one VGS across six R1 units, W=18 L=2 diode mirrored 1:36
     - 1.64 to 2.82
   * - VDD less one VGS across six R1 units, W=33 L=1 diode mirrored 1:33 (kept)
     - 2.03 to 3.58

The long PMOS stack is in strong inversion at VSG = VDD, so its current grows as the square of the overdrive and more than doubles from 1.6 to 1.95 V. The resistor matches R1, which removes the resistor corners and most of the temperature dependence, but the current still goes as VDD - VGS. That term alone moves by 1.37 to 1.41 from 1.6 to 1.95 V at every corner, and the spread of VGS over process and temperature adds about 1.27. A resistor from VDD with no VGS at all would still move by 1.22 with the supply and by 1.26 with the PTAT branch current over 0 to 70 C.

Only a supply-independent PTAT current, for example a weak-inversion beta multiplier with a resistor of the same material, can stay inside the window, and it needs a start-up of its own that acts in a DC operating point. The kept design meets the lower bound everywhere, so the core is always pushed hard enough to start, and exceeds the upper bound at 1.95 V (3.31 at tt, 3.58 at ff_hot). startup_ratio_high stays in signoff/pending with that figure.

At the five crossings of the specification's ranges (runs/crossings.txt, schematic with the extracted core) the kept design spans 1.92 (ss, 70 C, high resistors) to 4.00 (ff, 0 C, low resistors), a spread of 2.1 against the window's 1.5, so it misses the lower bound there as well. No single scaling of the mirror fits that spread into two to three.

A fourth design, tried once the power-on reset was built
--------------------------------------------------------

bg_por carries a weak-inversion beta multiplier, nVT ln 4 over 12 MOhm of res_high_po, which is the supply-independent PTAT current named above. A copy of one of its units (W=2 L=4, about 4 nA at tt) fed the start-up's sense diode in place of the six R1 units, through the arm switch, and the injector mirrored it 10.5 times (sense diode W=2 L=2, injector W=21 L=2). The injection then followed the branch current closely: startup_release read 2.19 to 2.71 at tt, ss_cold and ff_hot and 2.15 to 2.71 at the five crossings, inside two to three everywhere (signoff sim on scratch copies of bg_startup and bg_por, schematic with the extracted core).

The design was not kept. The reference reaches its current only once VDD covers a PMOS diode, an NMOS diode and the drop across its resistor, about 1.4 V at ss_cold, so during a 1 ms ramp the start-up injects late. At ss_cold startup_1ms rose from 1.36 to 1.92 ms and startup_offset from 1.41 to 2.11 ms, against at most 2 ms. A larger injector gain would buy back only the margin that the ratio's upper bound leaves, about 9%. Most of that delay was the third design's relaxation, which the fourth kept: the start-up let go on VBG alone while M6 still carried almost nothing, so VBG fell back and the start-up fired again, 59 times in 0.32 ms after a 10 us ramp at tt.

The fifth design, kept
----------------------

The fifth start-up injects a copy of the power-on reset's PTAT current and hands it over to the loop instead of letting go in one step. bg_por gives it two copies of its reference current (about 4 nA and 1.3 nA at tt), each cut while the reference is dead. The larger one enters the sense diode, which the injector mirrors 14 times onto pbias, so the output mirror pushes 4 x 14 x 4 nA into VBG from the zero state. A replica of M6, 1.6 times a fourteenth of the second stage with its gate on o1, takes the copy away from the sense diode as M6 comes up. While the injector conducts, the pbias diode carries the copy's 14 times whatever M6 does, so the output current never steps, and once M6 carries more than the copy's share the sense node falls to ground. The VBG kill (two VGS up on the smaller copy, mirrored six times onto the sense node) limits VBG to the release window while o1 charges and holds the sense node at ground once VBG is up.

The reference devices of bg_por were enlarged to W=6 L=12 (72 um2), and every other L=4 device of bg_por with them, so that the copy follows the branch current sample by sample. Its trip and release stay inside their rows (trip 1.05 to 1.28 V, release 1.18 to 1.41 V at the three corners, signoff sim of por_trip on commit a18b8ed, schematic).

.. list-table::
   :header-rows: 1

   * - Figure, schematic with the extracted core
     - tt, ss_cold, ff_hot
   * - startup_release, injection over branch current at 1.6 and 1.95 V, 30 samples a corner
     - 2.17 to 2.70 over 90 samples
   * - startup_release, VBG at which the push falls to a tenth
     - 0.865, 0.955 to 0.96, 0.74 to 0.745 V
   * - powerup_fast, releases and settling
     - 1, 1, 1 release; 0.36, 0.52, 0.23 ms
   * - powerup_slow, settling
     - 1.00, 1.30, 0.75 ms
   * - powerup_offset, settling with 3 mV against the start
     - 1.03, 1.35, 0.77 ms
   * - supply_dip, highest VREF
     - 0.599, 0.600, 0.613 V
   * - enable, settling after each rise of EN
     - 0.49, 0.68, 0.32 ms
   * - startup_idle, from the replica, copies included
     - 6.2, 5.0, 8.2 nA

These figures come from the CI run of commit 72a58ea (signoff run signoff/ilmtrimbandgap.toml). Every power-up, dip and enable testbench counts one release at every corner, and startup_ratio_high is met and has left signoff/pending. At the five crossings the ratio spans 2.11 to 2.73 over 30 samples each, the release 0.715 to 0.98 V, and every row is met (runs/crossings.txt). Over 30 samples at ss_cold and ff_hot the 1 ms ramp, the 1 ms ramp with offset and the dip each count one release (runs/startup_mismatch.txt).

Two faults were found on the way. The first kill drew its current from the sense node itself, so it could not pull the node below its own diode's VGS: the sense node sat at 64 mV once the core was up, and after a dip the reference's recovery, during which the copy carried up to 0.74 uA for a few microseconds, drove the injector and VBG to 1.78 V and VREF to 0.70 V at ff_hot. The kill therefore got its own copy and a mirror onto the sense node. The copies are cut by the reference's start flag. For tens of microseconds after the flag clears, the mirror line still lies low, and in a 10 us ramp at ss_hot_high (ss, 1.95 V, 70 C, high resistors) the copy carried a pulse that drove VBG to 1.9 V, after which the kill pulled the sense node down, VBG fell to 0.28 V and the start-up fired a second time (two releases, crossings run). Cutting both copies on the power-on reset's own decision (w, high while POR_N is low) instead gave one release at every corner and crossing and cost about 0.25 ms in a 1 ms ramp at ss_cold, but it was not kept: in DC operating points the reset decision can settle asserted at full supply, and then the start-up stays disarmed. The trimmed testbench found the core dead at one point or more in 20 of its 90 samples (a whole CI run on commit 08e6ddd), and the model testbench found no working point at 0 C. The copies are therefore cut on the start flag alone, and the fast ramp at ss_hot_high fires twice, which the release rows (at most 2) allow.

The first netlist of the copies also named their drain node pk, which bg_por already used for its comparator's hysteresis load, so the kill copy summed with that load and the replica read 18 nA of idle current. The copies' nodes are now copy_inj and copy_kill.
