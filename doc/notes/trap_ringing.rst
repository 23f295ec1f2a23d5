Trapezoidal ringing read as start-up current
============================================

With the compensation moved to ground at o1, powerup_fast read 38.8 nA of start-up idle current at tt, while the same circuit at its operating point drew 2 pA in every start-up device. The start-up's sense node sat at about 0.1 mV and changed sign at every time step to the end of the run. Its time constant is a few nanoseconds against 2 us steps, and the trapezoidal rule then rings instead of damping. The ringing coupled through the gate capacitance of the sense pull-down into the arm node, and the sum of absolute device currents that the idle figure takes read it as current.

Every simulation of the main configuration now uses Gear integration (method=gear in its [spice] options). The idle figure then reads 0.016 nA at tt, and the powerup_fast run takes about 12 s instead of 5 s.
