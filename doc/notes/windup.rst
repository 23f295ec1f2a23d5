Loop windup in a supply dip, and VREF on a supply step
======================================================

The op-amp's output stage has no anti-windup, and VREF still follows a fast supply edge. Both repairs below were built and simulated and neither is in the netlist. The anti-windup removed the overshoot of a dip to 1.2 V at ff_hot, but it gave the macro a second DC state: with it, the model testbench found no working point at ss_cold (10 C, 1.6 V) and the block testbench of the op-amp lost its output for a 0.1 V step of its level, and the trimmed testbench read a dead core at one point of sample 10 at ff_hot (CI-equivalent `signoff run signoff/ilmtrimbandgap.toml` on the merged netlists; model_agreement and trimmed are binding rows). The detector's hold node floats once pbias is at VDD, so in the zero state it can keep the tail switch open and o1 clamped. With the stage restored, model_agreement reads 0.0012 to 0.0019 mV and trimmed at most 1.88 mV over 30 samples at ff_hot (`signoff sim ... model --corner tt,ss_cold,ff_hot` and `signoff sim ... trimmed --corner ff_hot --samples 30`, schematic with the extracted core). The shallow dip's and the line step's rows therefore stand in signoff/pending. A headroom detector whose output is defined in the zero state, for example one pulled to its idle level by the power-down lines and by a start-up-independent leak, is the next design to try.

The anti-windup as tried
------------------------

The tried bg_opstage held the op-amp's first stage off and pulls o1 down while the output mirror has no headroom. A detector compares VBG with pbias. Its PMOS is one output unit with its source and well on VBG and its gate on pbias, so it sees VBG - pbias, which is the output units' VSG less their VSD. Against it, an NMOS sink carries 1/18 of a unit's current, copied from pbias. While the output units are in saturation the detector carries about exp(-VSD/nVT) of a unit and the sink holds its drain (hold) at ground. When VDD - VBG falls to about ln(18) nVT, 100 mV at tt, the detector outruns the sink and hold rises toward VBG. Because both currents come from pbias, the trip point depends only on that ratio and on nVT, not on the loop's own current.

Two devices act on hold:

* A PMOS switch in series with the first stage's tail opens, so the pair stops charging o1 while VBG cannot follow it.
* An NMOS stack of two W=0.42 L=4 devices pulls o1 down, so a starved op-amp turns the output current down and never up.

The stack is long on purpose. An L=1 stack sank enough to empty o1 in a shallow dip at ff_hot, VBG fell to 0.2 V, and the start-up restarted the core while VREF was still above half its target. The detector's sink holds hold at ground in normal operation, so the stack adds far less than the 0.3 pA that o1 can take at ff_hot (design note "Loop gain that changed sign below 1 Hz"), and a W=0.42 L=1 device pulls hold low while EN is low.

Inside the supply range the detector stays off. At 1.6 V and ss_cold VDD - VBG is 0.36 V, about 11 nVT, and the detector carries about 0.03% of its sink.

Cause
-----

In a dip to 1.2 V, VBG (1.23 V) lies above the supply, so the output units run in triode. The loop sees VBG low and raises o1 for as long as the dip lasts. At ff_hot o1 rose by 38 mV in 50 us, which sets M6 at about 2.6 times its working current. When VDD returned, the output mirror delivered that current as soon as it regained headroom. VBG followed the supply up to 1.73 V and VREF to 0.727 V, against its target of 0.567 V at code 13, until o1 slewed back.

Results
-------

You can reproduce every figure below with the command shown and a few lines of numpy on the settle.dat files. Overshoot is the highest VREF from the start of the supply's return to 2 ms, less VREF just before the dip. Droop is the largest fall of VREF below its running maximum once VREF has passed half its target, where the running maximum restarts at each change of the loaded code. All figures come from the schematic of bg_opstage with the extracted core.

``signoff sim signoff/ilmtrimbandgap.toml shallow_dip --corner tt,ss_cold,ff_hot -j 2``

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Overshoot (mV)
     - Overshoot (%)
     - Droop (%)
     - Highest VBG (V)
   * - before (commit fc67886)
     - tt
     - 41.7
     - 7.32
     - 8.08
     - 1.448
   * - before
     - ss_cold
     - 4.8
     - 0.84
     - 0.85
     - 1.277
   * - before
     - ff_hot
     - 159.5
     - 28.1
     - 28.4
     - 1.729
   * - with the anti-windup
     - tt
     - 46.5
     - 8.17
     - 9.59
     - 1.467
   * - with the anti-windup
     - ss_cold
     - 4.6
     - 0.81
     - 0.85
     - 1.272
   * - with the anti-windup
     - ff_hot
     - 2.1
     - 0.37
     - 1.04
     - 1.256

The anti-windup removes the overshoot at ff_hot in the nominal run, but it does not yet meet the row:

* At tt there is no windup left to remove. o1 stays within 3 mV of its working value through the dip, and the overshoot comes from the supply's return itself, which is the line-step problem below on a steeper edge (60 mV/us instead of 35 mV/us).
* At ff_hot the droop reads 1.04%, because VREF keeps falling for about 3 us after the supply starts to return.
* The trip point has too little margin against mismatch. Over the 30-sample set at ff_hot (``--samples 30``) the overshoot stays near 0.4% in 28 samples but reaches 7.4 and 7.5% in two, and the droop exceeds 1% in 19 samples (median 1.7%, largest 18%). In the three worst samples the start-up fires again. At tt the 30 samples give an overshoot of 5.8 to 8.6%.

With the anti-windup removed (fault opstage_windup_removed), the same run reads an overshoot of 167.3 mV (29.5%) at ff_hot.

VREF on a supply step
---------------------

line_step steps the supply from 1.6 to 1.95 V and back with 10 us edges. The figures below are the largest deviation of VREF from its value before the step, from 1.0 to 1.5 ms, on the line_step deck run at each corner.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - before (commit fc67886)
     - +34.9 / -32.6
     - +33.3 / -30.5
     - +35.5 / -34.0
   * - with the anti-windup
     - +38.8 / -36.2
     - +36.8 / -33.4
     - +39.8 / -38.2

The row (1% of VREF, about 6 mV) is missed by six times, and the anti-windup adds about 4 mV to the step. The output mirror's drain-voltage dependence is not the main path, because a cascoded output mirror left the step almost unchanged (see below). An AC run of the psrr deck at tt, before this change, shows the output units' VSG (VDD - pbias) following the supply at 2.4 mV/V at DC and at 33 mV/V at 30 kHz, and o1 moving by 9 mV/V at 10 kHz. Two capacitive paths take part:

* The diode must charge the capacitance from pbias to ground (drain overlaps of M6, of the output units and of the start-up's injectors, and the wire) on every edge. pbias lags the supply by about 3 mV at 35 mV/us at ff_hot while o1 moves the other way, which corresponds to about 0.2 pF, or 7 to 9 nA, roughly 10% of the diode current. The output mirror copies it four times into VBG.
* The drains of the 16 output units lie in the n-well on VDD. Their junctions (about 0.14 pF from the area and perimeter in the netlist) couple the edge straight into VBG.

The core loop crosses over at 15 to 21 kHz and cannot correct either within a 10 us edge. Because this path also sets the shallow dip at tt, both rows need an output stage whose current does not follow dVDD/dt.

Deep dip
--------

In supply_dip (to 0.3 V) nothing in the stage works below about 0.7 V, so o1 keeps most of its charge and the anti-windup cannot act in the dip itself. Here the power-on reset fires, so the target is taken 19 nominal steps (30.4 mV) above code 13's value until code 13 is loaded again, and the 20 us after that planned step are set aside. The overshoot after the return reads 0.0, 0.0 and 2.9% at tt, ss_cold and ff_hot (0.36, 0.68 and 2.7% before), and up to 5.1% over the 30 samples at ff_hot, with 29 samples above 1%.

On the return the start-up fires while o1 is still near its working value, and VBG runs to the supply. The detector then trips and the clamp empties o1, so at tt and ss_cold the start-up fires a second time and VREF falls from about 0.53 V to the start-up's park level. The release-count row allows two firings and still holds.

Once a detector on VDD drives the power-down lines in a deep dip, o1 starts from ground and both effects go away. You can check this with the supply_dip deck and EN pulled low while VDD is below 1.1 V. The run then shows an overshoot of at most 0.17% at the three corners (none before), and the same droop with and without the anti-windup (3.6, 4.4 and 2.0% at tt, ss_cold and ff_hot, against 3.5, 4.4 and 1.8%).

Power-down switches
-------------------

The o1 pull-down (two W=0.42 L=1 in series) and the VREF pull-down in bg_buffer (one W=0.42 L=1) are kept. With 0.9 V on their gates they take o1 from 0.37 V to 37 mV in 1.16, 1.44 and 0.98 us and a 5 pF VREF load from 0.6 V to 60 mV in 0.70, 0.87 and 0.59 us at tt, ss_cold and ff_hot. The EN-low current is 12.5 nA at tt.

Other rows
----------

The anti-windup changes these figures of the existing rows (tt / ss_cold / ff_hot, schematic with the extracted core). Every row still holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the anti-windup
   * - Supply current at tt (nA)
     - 465.3
     - 469.8
   * - Core loop phase margin (deg)
     - 61.5 to 63.0
     - 58.6 / 60.6 / 57.3
   * - Lowest gm/ID (1/V)
     - 21.36 at ff_hot
     - 20.06 at ff_hot (diode)
   * - Supply rejection at 1 kHz (dB)
     - 41.4 at ss_cold
     - 43.0 / 41.3 / 44.3
   * - Start-up releases in supply_dip
     - 1
     - 2 / 2 / 1

The gm/ID margin is thinner partly because opamp_gmid counts the detector's 2 nA copy, which returns through the stage's vss, as M6 current.

Designs tried and not kept
--------------------------

Every figure in this section comes from the same decks, run on a copy of the configuration with the variant netlist of bg_opstage, at tt, ss_cold and ff_hot, with the extracted core.

.. list-table::
   :header-rows: 1

   * - Variant
     - Line step, tt / ss_cold / ff_hot (%)
     - Shallow dip overshoot, tt / ss_cold / ff_hot (%)
     - Why it was not kept
   * - Cascoded output mirror, cascode gates fed from pbias through 2 MOhm of res_high_po in the M6 branch
     - 6.7 / 6.6 / 6.6
     - not run
     - no gain on the step
   * - Cascoded output mirror with its own bias diode (W=0.42 L=6 at 2 nA)
     - 5.7 / 5.6 / 5.7
     - not run
     - little gain on the step
   * - Same, with an NMOS cascode on M6 (gate on VBG)
     - 5.2 / 5.2 / 5.1
     - not run
     - too little gain for the added devices
   * - Edge replica: a PMOS diode biased at about 10 nA from a W=10 copy of M6 on o1, 0.24 pF to ground, mirrored 1:1 into pbias
     - 2.5 / 2.5 / 2.9 (without the clamp)
     - 3.25 / 2.17 / 1.07 (with an L=1 clamp)
     - the replica's DC current into pbias makes opamp_gmid read 14.3 for the diode, and the dip at ss_cold gets worse
   * - Edge replica with 0.2, 0.29, 0.34, 0.39 or 0.51 pF
     - 2.9 to 4.4 at ff_hot
     - not run
     - the replica does not settle like pbias, so the error returns after the edge
   * - L=1 clamp on o1, no tail switch
     - not run
     - 8.2 / 0.80 / 0.18, droop 15.7 at ff_hot
     - it empties o1 at ff_hot and the core restarts from the zero state
   * - Clamp limited to 8 nA by a mirror of the detector's bias
     - not run
     - 8.2 / 0.81 / 7.6
     - too weak at ff_hot
   * - Detector sink of 2 or 4 nA instead of 1 nA (trip near 80 or 55 mV)
     - not run
     - 8.2 / 0.81 / 12.1 (2 nA), 8.2 / 0.81 / 24.0 (4 nA)
     - trips too late at ff_hot
   * - Tail switch alone, no clamp, with the edge replica
     - not run
     - 5.2 / 2.2 / 10.3
     - o1 holds in the dip, but the pair winds it up on the return edge
   * - Detector gate on a level-shifted pbias (about 0.12 V lower), trip near 0.22 V
     - not run
     - 0 / 0 / 0, droop 16.4 / 1.8 / 18.5
     - the clamp empties o1 in every dip to 1.2 V and the core restarts

Edge injector, tried and not kept
---------------------------------

A further design fed the charge of pbias's ground capacitance from a replica instead of the diode. A PMOS diode (W=2 L=0.5), biased by a copy of M6 on o1 (W=10 L=4, about 13 nA at tt) and loaded by a 6.7 um square MIM capacitor to ground, drove four injector copies (W=2 L=0.5) into pbias, and four devices from pbias to vss with their gates on o1 returned the injected DC current so that M6 kept its working point. The injector was sized to overshoot, so that VBG fell by about 30 mV on a rising edge and offset the coupling of the ladder's tap tree, and a 10.2 um square MIM capacitor from VDD to B hid that dip from the loop.

It brought line_step from 6.47 / 6.12 / 6.64% over and 6.05 / 5.58 / 6.41% under to 0.84 / 1.17 / 1.27% over and 0.96 / 0.84 / 1.26% under at tt, ss_cold and ff_hot, and to 1.25 to 1.41% over at the five crossings (``signoff sim signoff/ilmtrimbandgap.toml line_step --corner tt,ss_cold,ff_hot``, schematic with the extracted core). It was not kept, because it moved other rows the wrong way: the shallow dip's droop rose to 7.2% at tt and 5.9% at ss_cold, the deep dip's droop to 24% at ff_hot, and the supply current by 64 nA to 534 nA at tt. The replica's MIM capacitor also spreads differently over the capacitance corners from pbias's junction and overlap capacitance, so ss_cold and ff_hot wanted different sizes.

Two findings of that work bound what bg_opstage alone can do. At a fixed o1 the stage's output current rises by about 20% per volt of VDD, which the loop removes only at its 15 to 21 kHz crossover. And the ladder's tap tree couples the edge into vtap through the gates of its switches, which sit on VDD: with VBG held still by 10 nF in a scratch copy of the deck, vtap still moved by 13 to 15 mV and VREF by 1.6 to 1.7% at all three corners. A line step inside 1% therefore needs a tap tree whose switch gates do not follow the supply as well as an output stage that holds VBG.
