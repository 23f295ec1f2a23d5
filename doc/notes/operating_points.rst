Operating points that are not equilibria
========================================

With the new start-up and the extracted core, trim_dac at ff_hot read steps of -415 and +417 mV. At codes 1 and 8 Newton failed, gmin and source stepping failed after it, and ngspice fell back to a transient operating point, which it reported as successful. That point is the state of a short ramp, not an equilibrium: VBG 0.99 V, VREF 0.21 V with the buffer's input at 0.43 V, and a drop of 0.476 V across R2a, which passed the core check of 0.45 V. A transient run from the same point settled at VBG 1.233 V, so the circuit has no second state there.

Fixes, in the benches and the configuration:

- The main configuration gives Newton 500 iterations for an operating point (itl1=500 in its [spice] options) instead of 100. Most of the fallbacks went away.
- Every bench that reads an operating point of the macro checks that the buffer follows its tap within 20 mV. A point that fails is solved again from where the solver stopped, four times at most, and the run fails when the last try fails too. untrimmed, noise, psrr, opamp_gmid and trim_dac do this in their decks, and line, a DC sweep of the supply, fails when any point of the sweep fails the check. The trimmed bench does it in Python (bandgap/trimmed.py, with unit tests in tests/test_trimmed.py).

After those fixes trim_dac at ff_hot still read steps of 0.87 and 2.31 mV. Solved afresh at each code, the extracted core landed on one of two points, VBG 1.233110 or 1.233463 V, with the same input difference at the op-amp. Both points held for 20 ms in a transient run. The second point did not appear with the schematic pair. It went away when the two PMOS end dummies of the extracted pair, whose four terminals all sit on tail and which carry no current, were taken out of the netlist. It also went away when a node joined to VBG through 1 Ohm was added, which changes no current. So the point depends on how the solver orders the matrix, not on the circuit. Tighter tolerances (reltol 1e-6, abstol 1e-15, vntol 1e-9), KLU and larger pivot ratios did not remove it.

trim_dac now sweeps the code in one DC analysis, the bits decoded from the swept value by behavioural sources, so that each code is solved from the one before, as the part steps through the codes on a tester. The deck sets reltol to 1e-6, because Newton's default stopping tolerance is 1.2 mV at VBG, coarser than the step the bench reads, and it gives the sweep 500 iterations a point. The steps then read 1.586 to 1.592 mV at ff_hot, 1.591 to 1.597 at tt and 1.594 to 1.600 at ss_cold (signoff sim of trim_dac, schematic with the extracted core), as the schematic pair gives.

The untrimmed and trimmed readings solve each point afresh and can land on either point. The two differ by 0.17 mV at VREF, a tenth of a step and under 3% of the 6 mV limit on the trimmed error.
