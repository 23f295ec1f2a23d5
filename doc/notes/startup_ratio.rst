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

The sixth design
----------------

The sixth start-up keeps the fifth's injection and hand-over and changes the kill, the sense node, the copies and o1's charge. Every figure below is from the schematic with the extracted core, from `signoff sim` on the netlists named.

The kill mirror is now two narrow diodes (W=0.42 L=2) against four wide outputs (W=2.52 L=1), 24:1 in W/L, on the same 2.4 nA kill copy. The narrow diode gains on the wide outputs when hot and fast, so the kill's ratio over the injection copy falls from 7.2 at ss_cold to 4.8 at ff_hot, which pulls the release up where the two VGS fall and keeps the spread over the corners at 0.21 V. Four L=16 top devices in series put the release at 0.865 V at tt. The fifth design's kill had 1.9 to 3.5 times the copy and answered in 40 to 54 us. kl now carries about 12 um2 of gate, and a step of VBG couples through the long top devices, so the kill answers within 3 us.

The sense diode, the injector and the o1 lift use W=2 L=4 units in place of W=4 L=8. The injection ratio keeps its window over the mismatch set (2.11 to 2.78 over 90 samples), and the sense node arms and empties four times faster.

bg_por now bounds both copies. A limit flag weighs a copy of pb, taken through four W=2 L=20 devices in series, against two more reference units on nr, whose current grows only with the drop across the resistor. The flag opens both copies while pb asks for more than about three times the working current, so the kill keeps its ratio, and an inverter on st raises the flag as soon as st passes an NMOS threshold, because a copy switch on st alone still conducts while st pulls pb down. The resistor of the reference is 10.6 MOhm rather than 12 MOhm, which gives back the current that the flag draws from nr. The reference and the copies read 3.78, 3.01 and 4.99 nA at tt, ss_cold and ff_hot against 3.80, 3.02 and 4.99 nA before.

While the start-up is armed, a lift of about 12 nA (one sense unit into a 1:3 PMOS mirror) charges o1 beside the first stage. It fades with the injection as the replica takes the copy, and a pull-up on its mirror, driven by the kill's drain kd, stops it once the kill carries its whole copy. The lift enters o1 through the source of an NMOS, because a PMOS drain on o1 reads 1.7 pA of junction current at ff_hot. In the settled macro at ff_hot the NMOS's channel carries 2 fA and its source junction 0.39 pA, the same as the drain junction of the existing o1 pull-down.

startup_release prints two more figures, which you read beside the release and the ratio. kill_ratio_min is the least over both supply limits of the kill's capacity over the injection copy, with VBG at 1.2 V and a test current beside the copy raised until the sense node reaches 0.1 V. kill_response_us is the time from a step of VBG from 0 to 1.2 V, with the sense node armed, to the sense node falling below 0.1 V. A run where the node never arms or never falls prints 40 us, the length of the window.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ss_cold, ff_hot
   * - startup_release over 30 samples a corner, injection over branch current
     - 2.11 to 2.78 over 90 samples
   * - startup_release over 30 samples a corner, release
     - 0.855 to 0.88, 0.945 to 0.97, 0.735 to 0.76 V
   * - startup_release over 30 samples a corner, kill_ratio_min
     - 4.80, 5.58, 3.91 least
   * - startup_release over 30 samples a corner, kill_response_us
     - 1.08, 2.68, 0.48 us greatest
   * - powerup_fast, releases, highest VBG while firing, lowest VBG after the release
     - 1, 1, 1; 1.00, 1.07, 0.96 V; 0.98, 1.07, 0.83 V
   * - powerup_fast, settling and VREF peak over its final value
     - 0.284, 0.363, 0.228 ms; 0.0, 0.0, 0.23%
   * - enable, settling after each rise of EN
     - 0.257, 0.335, 0.203 ms
   * - powerup_slow, settling and VREF peak
     - 0.813, 1.007, 0.696 ms; 0.601, 0.600, 0.608 V
   * - supply_dip, releases and VREF peak
     - 0, 0, 0; 0.608, 0.605, 0.617 V
   * - startup_idle from the replica
     - 6.2, 5.0, 8.2 nA
   * - Supply current with EN low
     - 13.0, 10.4, 19.0 nA

These come from `signoff sim signoff/ilmtrimbandgap.toml BENCH --corner tt,ss_cold,ff_hot` on commit 13fa8ee, and with `--samples 30` for startup_release on commit fa14993, whose start-up differs only in how the lift reaches o1. The settling target of 0.2 ms after a 10 us ramp and after each rise of EN is missed at every corner, by 0.003 to 0.163 ms (see the designs not kept below).

In the deep dip the start-up does not fire, so supply_dip counts no release. o1 keeps its working charge through the dip, and by the time the limit flag opens the copies the loop has already brought VBG back above the release, which holds the sense node below 30 mV. A zero-state reset in the dip would make the start-up fire there again.

At the five crossings (`signoff sim` of the crossings configuration typed out again by runs/make_crossings.py) every figure holds. The two runs over 30 samples were made on an earlier netlist with the same kill, injector and copies, before the limit flag and the lift took their final form, and neither of those carries current in the DC sweeps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least and greatest over the crossings
   * - startup_release, release, nominal
     - 0.72 to 0.98 V
   * - startup_release over 30 samples at ss_cold_reslow and ff_hot_reshigh, release
     - 0.71 to 0.99 V
   * - startup_release over 30 samples at ss_cold_reslow and ff_hot_reshigh, injection over branch current and kill_ratio_min
     - 2.04 to 2.81, 3.94 least
   * - powerup_fast, releases and settling
     - 1 everywhere; 0.221 to 0.361 ms
   * - powerup_fast at ss_hot_high, highest VBG while firing and lowest VBG after the release
     - 0.98 V, 0.87 V
   * - powerup_slow, releases and VREF peak
     - 1 everywhere; 0.601 to 0.620 V

Over 30 samples at ss_cold and ff_hot, the 10 us ramp counts one release in every sample, the highest VBG while firing is 1.09 V and the lowest VBG after the release 0.81 V, and startup_idle stays at or below 8.7 nA. The 1 ms ramp also counts one release in every sample, with VBG at most 1.09 V while firing and at least 0.81 V after, and VREF peaks at 0.624 V (ff_hot), against 0.611 V for the fifth design. The dip counts no release in any sample, and VREF peaks at 0.615 V at ss_cold and 0.628 V at ff_hot, against 0.644 V at ff_hot for the fifth design.

The fault tests/faults/startup_copy_bound_removed.patch ties both limit switches to VSS, so the copies are cut on st alone. On a copy of the worktree with the patch applied, the 10 us ramp at ss_hot_high counts two releases, VBG reaches 1.58 V while the start-up fires and falls to 0.61 V after the first release. At tt, ss_cold and ff_hot the ramp also fires twice with VBG at 1.50 to 1.58 V, and at ff_hot VBG falls to 0.57 V.

Designs tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Design
     - Figures at tt, ss_cold, ff_hot
   * - Kill mirror of identical W=0.42 L=1 units, 2:16, two L=16 top devices
     - Kill ratio 4.4 to 4.6 at every corner, release 0.83, 0.945, 0.68 V. The flat ratio leaves the full temperature spread of the two VGS.
   * - The same mirror in W=0.42 L=4 units with one L=6 top device
     - Release 0.815, 0.93, 0.66 V, response 16, 24, 9 us.
   * - Top stacks of three or six L=20 devices
     - The whole bench found no operating point at ss_cold.
   * - Limit flag weighed against a copy of pb through two W=0.42 L=12 PMOS in series
     - The narrow pair carried 1.8 nA against 3.5 nA for a W=6 unit, so the flag sat high in DC and cut the copies.
   * - Limit flag on three reference units, without the hold
     - The copy passed 42 nA, 8.5 times its working current, for about 1 us in a 10 us ramp at ff_hot. With the hold added the ramp fired twice at ff_hot, and VBG fell to 0.35 V between the releases.
   * - Limit flag on two reference units with the hold, raised by an NMOS follower from st in place of the inverter
     - st rose only to about 0.67 V on the return from the dip, so the follower left the flag low, and the copy passed 580 to 660 nA at the three corners with VBG at 1.75 to 1.8 V.
   * - Lift handed over by the replica alone, PMOS mirror on o1, one sense unit into 1:3
     - powerup_fast 0.269, 0.349, 0.199 ms, VREF up to 0.98% above its final value, and 3.3 pA a device into o1 at ff_hot from the sense unit's leakage.
   * - The same with two sense units, and with a replica of 2.4 in place of 1.6 fourteenths
     - 0.207, 0.266, 0.171 ms with VREF 1.19% high at ff_hot, and 0.212, 0.274, 0.172 ms with 1.08%.
   * - Lift cut by the kill, NMOS pass, five sense units into 1:6
     - powerup_fast 0.156, 0.198, 0.122 ms and enable 0.133, 0.177, 0.094 ms with no overshoot, but powerup_slow took VREF to 0.641, 0.678 and 0.644 V, because o1 reaches its working point while the 1 ms ramp is still below 1.5 V and the loop winds up.
   * - The same with three units into 1:6, or two into 1:3
     - powerup_slow VREF 0.627, 0.655, 0.643 V, and 0.603, 0.604, 0.627 V with powerup_fast 0.220, 0.278, 0.177 ms.

The kept lift is the strongest that leaves the 1 ms ramp within 2% of its final value. A faster wake needs the loop to stop winding up while the output stage lacks headroom. The five-unit lift met both settling targets at the three corners, so it can return once the loop no longer winds up.
