Supply reset after a deep dip
=============================

In a dip from 1.8 V to 0.3 V and back, o1 keeps its working 0.365 V on its 5 pF while pbias falls with VDD. When VDD returns, M6 sinks its held current from pbias at once, the output mirror pushes it into VBG, and VREF overshoots before the loop pulls it back. The register holds mid code until the OTP word is loaded again, so the overshoot is read against mid code. In supply_dip at ff_hot VREF peaks at 0.613 V, 16 mV above mid code's 0.597 V, while at tt and ss_cold it peaks at mid code's own value (``signoff sim signoff/ilmtrimbandgap.toml supply_dip --corner tt,ss_cold,ff_hot -j 2``, schematic with the extracted core). Over the 30 mismatch samples at ff_hot (``--samples 30``) the peak reaches 0.636 V.

The macro already contains the switches that a restart from the zero state needs. They act whenever ``off`` is high and ``on`` is low, which today follows EN alone:

=============================== =============== ==========
Switch                          Block           Gate
=============================== =============== ==========
pbias to VDD                    bg_opstage      ``on``
o1 to VSS, two L=1 in series    bg_opstage      ``off``
VREF to VSS                     bg_buffer       ``off``
Enable gates of both PTAT lines bg_startup      ``on``
=============================== =============== ==========

A supply reset therefore only has to drive ``off`` high and ``on`` low while VDD is low, with full logic levels. The power-down lines at the top of bg_startup are where it goes. The power-down lines still follow EN alone, because none of the detectors described below met its requirements.

Requirements on the detector
----------------------------

The decision must be a function of VDD alone with no state of its own. A latch, a start flag or POR_N can settle asserted in a DC operating point at full supply and hold the core dead there (design note "Operating points that are not equilibria"). The threshold must lie between about 0.9 and 1.35 V at every corner and over the mismatch set, so that the 10 us falling edge of the dip crosses it early and the lowest working supply of 1.6 V stays well clear of it. The detector may draw only a few nA at ff_hot and 1.95 V, because the EN-low current is 12.5 nA at tt against a limit of 20 nA.

DC check with a forced reset state
----------------------------------

benches/op_reset.sp solves the operating point at mid code at 1.6, 1.8 and 1.95 V, each from a .nodeset that holds bg_por's start flag (``xbg.xpor.st``) high. Once a detector is added, its decision node gets a .nodeset to its reset state beside the flag. Each point is solved again where the buffer does not follow its tap within 20 mV, four tries at most, and a point that still fails prints a dead core. The bench prints:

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

On the current netlists (schematic with the extracted core) every point was solved at the first try:

============== ========= ========== ========= =========
Corner         Least     Greatest   Least     Greatest
               drop (V)  sense (V)  VREF (V)  VREF (V)
============== ========= ========== ========= =========
tt             0.619     0.0067     0.5992    0.5993
ss_cold        0.565     0.0051     0.6003    0.6004
ff_hot         0.707     0.0091     0.5972    0.5973
ff_hot_low     0.707     0.0091     0.5972    0.5973
ss_hot_high    0.708     0.0074     0.5996    0.5997
ff_cold_low    0.563     0.0070     0.5979    0.5981
ss_cold_reslow 0.563     0.0050     0.5994    0.5995
ff_hot_reshigh 0.708     0.0092     0.5979    0.5980
============== ========= ========== ========= =========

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
