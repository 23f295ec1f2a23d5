Operating points that are not equilibria
========================================

With the new start-up and the extracted core, trim_dac at ff_hot read steps of -415 and +417 mV. At codes 1 and 8 Newton failed, gmin and source stepping failed after it, and ngspice fell back to a transient operating point, which it reported as successful. That point is the state of a short ramp, not an equilibrium: VBG 0.99 V, VREF 0.21 V with the buffer's input at 0.43 V, and a drop of 0.476 V across R2a, which passed the core check of 0.45 V. A transient run from the same point settled at VBG 1.233 V, so the circuit has no second state there.

Fixes, in the benches and the configuration:

- The main configuration gives Newton 500 iterations for an operating point (itl1=500 in its [spice] options) instead of 100. Most of the fallbacks went away.
- Every bench that reads an operating point of the macro checks that the buffer follows its tap within 20 mV. A point that fails is solved again from where the solver stopped, four times at most, and the run fails when the last try fails too. untrimmed, noise, psrr, opamp_gmid and trim_dac do this in their decks, and line, a DC sweep of the supply, fails when any point of the sweep fails the check. The trimmed bench does it in Python (bandgap/trimmed.py, with unit tests in tests/test_trimmed.py).

After those fixes trim_dac at ff_hot still read steps of 0.87 and 2.31 mV. Solved afresh at each code, the extracted core landed on one of two points, VBG 1.233110 or 1.233463 V, with the same input difference at the op-amp. Both points held for 20 ms in a transient run. The second point did not appear with the schematic pair. It went away when the two PMOS end dummies of the extracted pair, whose four terminals all sit on tail and which carry no current, were taken out of the netlist. It also went away when a node joined to VBG through 1 Ohm was added, which changes no current. So the point depends on how the solver orders the matrix, not on the circuit. Tighter tolerances (reltol 1e-6, abstol 1e-15, vntol 1e-9), KLU and larger pivot ratios did not remove it.

trim_dac now sweeps the code in one DC analysis, the bits decoded from the swept value by behavioural sources, so that each code is solved from the one before, as the part steps through the codes on a tester. The deck sets reltol to 1e-6, because Newton's default stopping tolerance is 1.2 mV at VBG, coarser than the step the bench reads, and it gives the sweep 500 iterations a point. The steps then read 1.586 to 1.592 mV at ff_hot, 1.591 to 1.597 at tt and 1.594 to 1.600 at ss_cold (signoff sim of trim_dac, schematic with the extracted core), as the schematic pair gives.

The untrimmed and trimmed readings solve each point afresh and can land on either point. The two differ by 0.17 mV at VREF, a tenth of a step and under 3% of the 6 mV limit on the trimmed error.

Points that depend on the path
------------------------------

The trimmed bench reads its grid in one session, each point solved from the one before. In 5 of its 90 samples one grid point lay 0.7 to 1.3 mV off its neighbours (tt samples 2, 7, 14 and 19 and ss_cold sample 2, in single runs of trimmed at each corner), and when bg_por joined the macro the worst trimmed error at tt rose from 1.83 to 2.28 mV on one such point (tt sample 30, 70 C, 1.6 V). Two causes were found by replaying the samples' own decks in a session.

- Newton stopped within its default tolerance, about 0.6 mV on the ladder's taps, so the same point reached from 60 C and 1.6 V or from 60 C and 1.95 V read 598.546 or 597.724 mV. With reltol 1e-6 both paths read 598.546 mV. The trimmed bench now sets it for its whole session, and benches/op_settled.sp sets it for every deck that reads an operating point.
- With reltol 1e-6, tt sample 7 still read 0.76 mV low at 0 C and 1.8 V. The operating point before it had needed true gmin stepping, and ngspice then kept about 1 pS from every node to ground: the trim pin held at 1.8 V drew 1.8 pA through gate-only nodes, and the 12.5 MOhm ladder sagged by 0.8 mV. Solving again kept the same point. After a reset of the circuit and the same settings, the point read as its neighbours. The trimmed bench now carries a sentinel source on a node of its own, whose current is zero unless such a conductance is left, and resets and solves again when it is not.

With both fixes a single run of trimmed at tt reads no point more than 0.2 mV from its neighbours at the other supplies, and the worst trimmed error at tt is 1.66 mV (tt sample 28).

Points that stop before the core settles
----------------------------------------

Over 100 mismatch samples a corner, the trimmed bench gave up on one grid point in two samples at ss_cold and in one at ff_hot, and those samples read 1000 mV (``signoff sim signoff/ilmtrimbandgap.toml trimmed --corner ss_cold --samples 100 -j 2``, and the same with ``--corner ff_hot``, on the netlists of commit 822b22e, before the fifth start-up). The point was 0 C and 1.95 V at ss_cold samples 34 and 78, and 0 C and 1.6 V at ff_hot sample 41. Newton, gmin stepping and source stepping failed there, and the transient operating point stopped with VREF 117, 346 and 281 mV below its tap. Each of the four tries started afresh and stopped at the same state, so solving again could not help.

When the four tries fail, the bench now settles a 1 ms transient from the last good point, with the new temperature, supply and code applied, and solves the operating point again from the end of that transient. The equilibrium, sentinel and core checks apply to that final point as before. A point that still fails after two settled transients, the second from the end of the first, fails the sample. The bench prints each step, for example "trimmed: point 0 C 1.95 V solved again from a settled transient".

An operating point in a running ngspice circuit cannot be given a starting point. The session therefore loads the deck a second time, with the node voltages as .ic cards for the transient (run with uic) or as .nodeset cards for the operating point, and removes that circuit afterwards. The deck sets the random seed, so the second circuit draws the sample's own mismatch. At ss_cold sample 1, 0 C and 1.6 V, the operating point of the first circuit, the end of a transient from 27 C and 1.8 V and the operating point from that end agreed within 1.2 nV.

The same runs with the settled transients, and one at tt, gave these figures. At ss_cold and ff_hot only the settled samples changed.

=============== ================== ========================== ========================================= =========
Run             Samples at 1000 mV Worst error of the others  Points settled                            Wall time
=============== ================== ========================== ========================================= =========
ss_cold before  2 (34 and 78)      1.868 mV (sample 30)                                                 1695 s
ss_cold after   0                  1.868 mV (sample 30)       samples 34 and 78 at 0 C and 1.95 V       1762 s
ff_hot before   1 (41)             2.094 mV (sample 1)                                                  1787 s
ff_hot after    0                  2.094 mV (sample 1)        sample 41 at 0 C and 1.6 V                1826 s
tt after        0                  1.780 mV (sample 59)       none                                      1945 s
=============== ================== ========================== ========================================= =========

The settled samples read 0.781, 1.467 and 1.580 mV. At each settled point the step from the neighbouring supply matches the same step at the other temperatures within 0.01 mV.

Two samples at ff_hot land on the second operating point of the extracted core described above, with a larger step than at trim_dac. Sample 41 reads 0.6 mV lower at 10 C and 1.8 or 1.95 V than at 1.6 V, where source stepping found the point. Sample 62 reads its chosen code 0.7 mV apart at the tap with and without the tester's load, so its tester shift is -0.545 mV, over the 0.3 mV limit (the limit row draws 30 samples only). These points pass every check and are not changed by the settled transient.

On the netlists with the fifth start-up, two of the 60 samples of a trimmed run at tt and ss_cold failed such a point in the same way (tt sample 2 at 10 C and 1.6 V, ss_cold sample 7 at 0 C and 1.8 V, VREF 245 and 224 mV below its tap, signoff sim of trimmed with 30 samples at tt and ss_cold on commit 89860af, before the settled transients). On commit efeed99 both points were solved again from a settled transient, and the two samples read 1.47 and 1.32 mV. The record of 100 samples a corner on the current netlists is runs/trimmed_100.txt.
