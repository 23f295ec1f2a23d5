Supply reset after a deep dip
=============================

Without a supply reset, o1 keeps its working 0.365 V on its 5 pF in a dip from 1.8 V to 0.3 V and back, while pbias falls with VDD. When VDD returns, M6 sinks its held current from pbias at once, the output mirror pushes it into VBG, and VREF overshoots before the loop pulls it back. The register holds mid code until the OTP word is loaded again, so the overshoot is read against mid code. In supply_dip at ff_hot VREF peaks at 0.613 V, 16 mV above mid code's 0.597 V, while at tt and ss_cold it peaks at mid code's own value (``signoff sim signoff/ilmtrimbandgap.toml supply_dip --corner tt,ss_cold,ff_hot -j 2``, schematic with the extracted core). Over the 30 mismatch samples at ff_hot (``--samples 30``) the peak reaches 0.636 V.

The macro already contains the switches that a restart from the zero state needs. They act whenever ``off`` is high and ``on`` is low:

=============================== =============== ==========
Switch                          Block           Gate
=============================== =============== ==========
pbias to VDD                    bg_opstage      ``on``
o1 to VSS, two L=1 in series    bg_opstage      ``off``
VREF to VSS                     bg_buffer       ``off``
Enable gates of both PTAT lines bg_startup      ``on``
=============================== =============== ==========

A supply reset therefore only has to drive ``off`` high and ``on`` low while VDD is low, with full logic levels. The macro ships without one. The best detector, described below, restarts the loop from the zero state after a deep dip, but together with the sixth start-up it leaves the core dead in the DC operating points of the macro's testbenches, so it is not in the netlists. The power-down lines follow EN alone, and the deep dip's overshoot rows stay in signoff/pending.

Why the best detector was not kept
----------------------------------

With the detector of the next section merged onto the sixth start-up (bg_por's copies gated by a limit flag raised from the start flag), every plain operating point of the macro at tt, ss_cold and ff_hot landed on a dead core: line, psrr, noise and trim_dac read a drop across R2a of -0.05 to -0.004 V, and op_reset found no equilibrium at any supply, with the detector released (``vdd_good`` at VDD), the start flag at 0.26 to 0.30 V and the sense node armed at 0.2 to 0.42 V (``signoff sim signoff/ilmtrimbandgap.toml trim_dac line psrr noise core_loop op_reset --corner tt,ss_cold,ff_hot`` on the merged netlists). The same testbenches on the sixth start-up alone solve every point at the first try. The detector therefore changes the solver's path into a state that the start-up's copy flag can hold, which is the hazard that a reset in DC must never bring. A detector whose DC presence cannot move the operating point, for example one isolated from the start-up's supply path, is still to be found.

The detector as tried
---------------------

The detector was placed in bg_por because bg_por is a supply supervisor already and its current is not read by the start-up's replica. It takes nothing from bg_por's reference, its start flag or its reset decision, because each of these can settle asserted in a DC operating point.

=============== ========= ===================================================
Port            Cell      Function
=============== ========= ===================================================
``vdd_good``    bg_por    Output, low while VDD is below the threshold
``vdd_good``    bg_startup Input, pulls ``off`` high and ``on`` low when low
=============== ========= ===================================================

A PMOS diode over four NMOS diodes (all W=7 L=1) divides VDD. The decision node ``low`` is pulled up by a mirror of the PMOS diode and pulled down by a W=0.42 L=4 NMOS on the second diode from ground, which carries the square of the divider current while the mirror carries it once. The threshold therefore keeps the diodes' VT and lies between 1.0 and 1.3 V when the detector alone is swept up from 0.3 V. An inverter makes ``vdd_good`` from ``low``.

Near the threshold the divider carries a few pA, far too little to follow a 10 us edge, so two additions set the behaviour on fast edges:

* A 5 by 5 um MIM capacitor from the second divider node to VDD moves that node with the supply. A rising supply keeps the NMOS on and the decision released, so a power-up costs no release time. A falling supply starves the NMOS at once.
* A node ``hold`` is charged from VDD through an LVT PMOS diode onto a 5 by 5 um MIM capacitor and stays within 0.2 V of VDD. An LVT PMOS (W=0.42 L=2) from ``hold`` to ``low``, with its gate on VDD, dumps the held charge into ``low`` once VDD falls a VT below ``hold``. Both LVT devices have their wells on ``hold``, so that ``hold`` cannot drain into a falling VDD.

In DC the trigger is off and ``hold`` sits just below VDD, so the decision is a function of VDD alone. The trigger only makes the detector assert early on a fast fall.

Results
~~~~~~~

The figures come from the macro's testbenches (schematic with the extracted core) at tt, ss_cold and ff_hot:

==================================================== ======== ======= ======= ======= ============
Figure                                               Limit    tt      ss_cold ff_hot  Without
==================================================== ======== ======= ======= ======= ============
supply_dip settling (ms)                             2        0.360   0.518   0.239   0.20 to 0.21
supply_dip highest VREF (V)                          0.63     0.569   0.570   0.567   0.599 to 0.613
supply_dip releases of the start-up                  2        1       1       1       1
supply_dip droop after the recovery (%)              1        1.02    0.78    1.79    0.01 at tt
powerup_fast settling (ms)                           2        0.364   0.519   0.232   0.23 to 0.52
powerup_fast start-up idle current (nA)              10       6.22    4.97    8.20    8.20 at ff_hot
powerup_slow settling (ms)                           2        1.003   1.305   0.980   0.75 to 1.30
enable current with EN low (nA)                      20       12.73   9.98    23.57   12.46 at tt
enable settling (ms)                                 2        0.488   0.683   0.325   0.32 to 0.68
==================================================== ======== ======= ======= ======= ============

Over the 30 samples, supply_dip settles within 0.59 ms and its highest VREF stays 0.017% above the target at ff_hot. The start-up releases twice in some samples at every corner, within the limit of two.

On the 10 us falling edge of supply_dip the trigger asserts the reset at 1.30, 0.96 and 1.43 V of VDD at tt, ss_cold and ff_hot (detector alone), so o1 and VREF are pulled to VSS during the dip and the loop restarts from the zero state when VDD returns. The droop row still reads 1.02% at tt and 1.79% at ff_hot (up to 15.8% over the 30 samples at ff_hot). powerup_fast, which starts from the same zero state with the detector released, reads 1.13% and 1.46%, so this droop belongs to the start-up's firing and not to the reset. powerup_slow settles 0.98 ms after the ramp starts at ff_hot, because the reset holds the core until VDD passes 1.24 V.

shallow_dip trips the detector at tt and ff_hot, and the loop restarts once with settling of 0.486 and 0.311 ms. At ss_cold the dip from 1.6 V to 1.2 V is too short for the slow decision and the trigger does not fire. core_loop (61.5 to 63.0 degrees), buffer_loop (85.5 to 86.9 degrees) and startup_release (release at 0.715 to 0.975 V of VBG, injection ratio 2.08 to 2.72 over the 30 samples) are unchanged.

Over 30 mismatch draws of the detector alone (ngspice seeds 1 to 30 rather than the testbenches' fixed set) the threshold lies between 1.045 and 1.170 V at tt, 1.265 and 1.345 V at ss_cold, and 1.185 and 1.315 V at ff_hot.


The detector alone, with 30 fF on ``off`` and ``on`` and swept up from 0.3 V, gives these DC thresholds and currents (kit models at the project's corners and the sf, fs, ss_hot and ff_cold points):

========= ============= ====================
Point     Threshold (V) Current at 1.95 V (nA)
========= ============= ====================
tt        1.095         0.53
ss_cold   1.300         0.09
ff_hot    1.240         5.27
sf_hot    1.075         5.19
sf_cold   1.135         0.22
fs_hot    1.470         3.04
fs_cold   1.440         0.11
ss_hot    1.125         2.32
ff_cold   1.185         0.21
========= ============= ====================

At fs (fast PMOS, slow NMOS) the LVT trigger's leakage into ``low`` lifts the threshold to 1.44 to 1.47 V. These points are not corners of the project, but a standard-Vt trigger avoids it at the cost of a late assertion at ss_cold (see below).

Requirements on the detector
----------------------------

The decision must be a function of VDD alone with no state of its own. A latch, a start flag or POR_N can settle asserted in a DC operating point at full supply and hold the core dead there (design note "Operating points that are not equilibria"). The threshold must lie between about 0.9 and 1.35 V at every corner and over the mismatch set, so that the 10 us falling edge of the dip crosses it early and the lowest working supply of 1.6 V stays well clear of it. The detector may draw only a few nA at ff_hot and 1.95 V, because the EN-low current is 12.5 nA at tt against a limit of 20 nA.

DC check with a forced reset state
----------------------------------

benches/op_reset.sp solves the operating point at mid code at 1.6, 1.8 and 1.95 V, each from a .nodeset that holds bg_por's start flag (``xbg.xpor.st``) high. Each point is solved again where the buffer does not follow its tap within 20 mV, four tries at most, and a point that still fails prints a dead core. With the detector tried above, the bench also forced the detector asserted (``xbg.xpor.low`` high, ``xbg.vdd_good`` low), started its ``hold`` node near the supply and swept the supply down for the threshold. With ``low`` alone forced, the solver stopped at 1.95 V and tt on a point that is not an equilibrium in all four tries, and with the LVT trigger it stalled there again until ``hold``, which carries only fA, was given a start value. The bench prints:

================ ===================================================== ===============
Figure           Meaning                                               Working core
================ ===================================================== ===============
``drop_min_v``   Least drop across R2a, v(xbg.vbg) - v(xbg.xcore.a)    above 0.45 V
``sense_max_v``  Greatest start-up sense node, v(xbg.xstart.sense)     below 0.1 V
``vref_min_v``   Least VREF                                            0.556 to 0.644 V
``vref_max_v``   Greatest VREF                                         0.556 to 0.644 V
================ ===================================================== ===============

Run it at the three corners and at the five crossings of the specification's ranges. The crossings configuration is typed out from the main one, so write it afresh after any change of the main configuration:

.. code-block:: sh

   signoff sim signoff/ilmtrimbandgap.toml op_reset --corner tt,ss_cold,ff_hot -j 2
   python3 runs/make_crossings.py > build/crossings.toml
   signoff sim build/crossings.toml op_reset --corner ff_hot_low,ss_hot_high,ff_cold_low,ss_cold_reslow,ff_hot_reshigh -j 2

With the detector on the fifth start-up (schematic with the extracted core) every point was solved at the first try:

============== ========= ========== ========= ========= ===========
Corner         Least     Greatest   Least     Greatest  Threshold
               drop (V)  sense (V)  VREF (V)  VREF (V)  (V)
============== ========= ========== ========= ========= ===========
tt             0.619     0.0067     0.5992    0.5993    1.095
ss_cold        0.565     0.0051     0.6003    0.6004    1.425
ff_hot         0.707     0.0091     0.5972    0.5973    1.240
============== ========= ========== ========= ========= ===========

The threshold at ss_cold misses the 1.35 V limit by 0.075 V. The sweep runs down from 1.95 V, and ``hold``, which carries only fA, is left above the supply from one point to the next, so the trigger's leakage lifts the threshold where the decision's pull-down is weakest. A sweep up from 0.3 V of the detector alone gives 1.30 V at ss_cold. At the crossings every point at 1.6 and 1.8 V was solved at the first try, and the thresholds are 1.24 V (ff_hot_low and ff_hot_reshigh), 1.155 V (ss_hot_high), 1.185 V (ff_cold_low) and 1.435 V (ss_cold_reslow). At 1.95 V the solver stopped in all four tries on points that are not equilibria at ss_hot_high, ff_cold_low and ss_cold_reslow, so op_reset misses its rows there. A defined pA leak from ``hold`` to VSS would settle ``hold`` below VDD in DC, at the cost of a slightly later trigger, and has not been tried yet.

Designs tried and not kept
--------------------------

Each detector was simulated alone with the power-down lines and 20 fF on ``off`` and ``on``, with the kit's models at the project's corners and at the sf and fs skews, in a DC sweep of VDD from 0 to 1.95 V and in the 10 us dip, line step and shallow dip waveforms. None of these decks is kept in the project.

.. list-table::
   :header-rows: 1

   * - Detector
     - Threshold (V)
     - Current at 1.95 V
     - Why it was not kept
   * - PMOS diodes below VDD and NMOS diodes above ground, each fed by a device with its gate on its source, compared by a PMOS between the two
     - none above 0.4 (tt)
     - 0.02 to 0.05 nA (tt)
     - The diodes, biased by devices held off, divide VDD instead of clamping it
   * - NMOS with its gate on VDD over three NMOS diodes, pulled up by a long PMOS
     - 0.59, 0.75 and 0.31 (tt, ss_cold, ff_hot)
     - 8.0, 34.7 and 0.19 nA
     - Threshold far too low, and the decision node sits on the diodes, so the next inverter conducts
   * - Five NMOS diodes from VDD, mirrored against a PMOS with its gate on VSS
     - 0.43 to 0.47, none at ss_cold
     - 0.1 to 12 nA
     - Threshold far too low
   * - PMOS and NMOS diode in series from VDD, mirrored against a long PMOS with its gate on VSS
     - 0.27 to 0.44
     - 139 to 224 nA
     - Threshold too low and current far too high
   * - PMOS diode over four NMOS diodes, an L=4 NMOS on the second diode from ground against a mirror of the PMOS diode, and a 3 by 3 um capacitor from the decision node to VDD
     - 1.04 to 1.28 at tt, ss_cold, ff_hot and the sf and fs skews at 0 and 70 C
     - 0.09 to 5.2 nA
     - Near the threshold the divider carries a few pA, so the decision node moves far too slowly. It misses the falling edge of the dip at every corner and stays asserted at ss_cold and 1.6 V for the whole 430 us after power-up. With a smaller capacitor it misses the dip at tt.
   * - The same divider with W=7 devices, an LVT PMOS from its top, held on a 5 by 5 um capacitor, to the decision node with its gate on VDD, and no capacitor on the decision node
     - 1.05 to 1.30 at the same nine points
     - 0.09 to 5.2 nA
     - Placed in the macro, it restarts the loop from the zero state in supply_dip at all three corners, but it draws its current inside bg_startup and from VDD with EN low, and it releases slowly at ss_cold. See the table below.
   * - A node held on a MIM capacitor through a PMOS diode, with a PMOS from it to the decision node and its gate on VDD
     - 1.21, 1.29 and 1.59 in the deep dip (tt, ss_cold, ff_hot)
     - 0.02 to 0.76 nA
     - Trips at 1.63 V on the 1.95 V to 1.6 V line step at ff_hot, does not release within 230 us after the dip at ss_cold, and depends on the supply's past
   * - The kept divider and decision with W=1 L=1 divider units and a W=7 mirror
     - 0.93, 1.345 and 0.36 (tt, ss_cold, ff_hot)
     - 0.09 to 0.94 nA
     - In the kit's PMOS model the subthreshold current hardly scales with W at ff_hot (W=0.42 passes 0.85 nA and W=7 passes 0.40 nA at VSG 0.53 V), so the mirror ratio was lost. Ratios must be built from equal units.
   * - The kept design with a standard-Vt trigger, W=1 L=0.5
     - 1.08, 1.30 and 1.035
     - 0.09 to 5.0 nA
     - At ss_cold it asserts only on the rising edge after the dip. VREF, held near 0.53 V through the dip, is pulled down after the recovery has begun, and supply_dip reads a droop of 89.7% (92.4% over the 30 samples).
   * - The kept design with an LVT trigger of W=1 L=0.35
     - above 1.6 at ff_hot
     - 23.9 nA at ff_hot
     - The trigger's leakage into the decision node holds the reset through the 1.95 V to 1.6 V line step at ff_hot
   * - The kept design with an LVT trigger of W=0.42 L=1 or L=4
     - 1.325 at ff_hot (L=1)
     - 0.09 to 5.7 nA
     - L=1 leaves the hot threshold too close to 1.35 V, and L=4 fires at 0.73 V on the falling edge at ss_cold, too late for the logic

The first four designs show the same limit. A threshold near VSG of a PMOS plus VGS of an NMOS, as bg_por sets its trip, needs a bias current that varies little with VDD. Without a current reference the only such currents are those of devices held off. A standard W=1 L=1 device held off passes 1 to 2 pA at 1 V at the three corners, the same as the simulator's gmin of 1e-12 S. Biased from such currents, the VT of each diode cancels against the VT of the device that feeds it, and the threshold falls to 0.3 to 0.6 V. A diode stack fed from VDD itself keeps its VT, but its current grows about a thousandfold from the threshold to 1.95 V. A PMOS and an NMOS diode of W=0.42 L=20 in series carry 81 pA at 1.05 V, 1.6 nA at 1.35 V and 79 nA at 1.95 V at tt.

The fifth design keeps VT in its threshold, because the NMOS on two diodes carries the square of the divider's current while the mirror carries it once, and its DC threshold falls inside the window. Its currents are the same few pA, however, so it cannot follow a 10 us edge. The sixth design was placed in the power-down lines and run through the macro's testbenches at the three corners (schematic with the extracted core). It asserts on the falling edge at ff_hot only. At tt and ss_cold the decision node is pulled up as VDD returns, so VREF is pulled to VSS then and not during the dip. It breaks two rows that hold today (startup_idle at ff_hot and startup_1ms at ss_cold), and with EN low it draws 23.3 nA at ff_hot, above the 20 nA that enable_off_current allows at tt:

==================================================== ======== ======= ======= ======= ===========
Figure                                               Limit    tt      ss_cold ff_hot  Today
==================================================== ======== ======= ======= ======= ===========
supply_dip settling (ms)                             2        0.454   0.627   0.271   0.20 to 0.21
supply_dip highest VREF (V)                          0.63     0.569   0.570   0.567   0.599 to 0.613
supply_dip releases of the start-up                  2        1       1       1       1
powerup_fast settling (ms)                           2        0.482   1.190   0.275   0.23 to 0.52
powerup_fast start-up idle current (nA)              10       6.50    4.99    13.18   8.20 at ff_hot
powerup_slow settling (ms)                           2        1.389   2.120   0.999   0.75 to 1.30
enable current with EN low (nA)                      20       12.73   9.99    23.31   12.46 at tt
==================================================== ======== ======= ======= ======= ===========

The start-up's idle current is read from a replica of bg_startup, so the divider's current counts against it, and the divider runs with EN low. Cutting the divider to fit both budgets moves its hot threshold down toward 0.7 V and slows the release at ss_cold further.

The last design acts in the dip, but it compares VDD with a held copy of its earlier value, which is a memory of the supply's past and not a function of VDD.
