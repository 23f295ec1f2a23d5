VREF overshoot at power-up
==========================

After a 10 us supply ramp, VREF rises to 0.86 V at tt, 0.76 V at ss_cold and 0.93 V at ff_hot within 21 us of the ramp's end, then falls back without undershoot and settles within 0.09 ms (powerup_fast waveforms of the CI run). No row of the specification bounds this, but a user of the LDO and the brown-out comparator will see it.

The node waveforms at tt show the cause. During the 10 us ramp pbias lags VDD by 0.9 to 1.2 V, because its capacitance (the mirror gates and the 4 pF Miller capacitor to o1, which stays near ground) is charged only by the diode's current. The output mirror then sees a large VSG and drives VBG to the supply by the end of the ramp. pbias catches up about 20 us later, and VBG falls back through the core and ladder, about 2.4 MOhm.

A fix has to keep pbias near VDD during a fast ramp without costing the core loop's margin, for example a capacitor from pbias to VDD (which loads the second stage, so the margin must be checked again) or a limit on the output mirror's current during the start. A user who cannot accept the overshoot must hold the LDO and the brown-out comparator off for the first 0.2 ms after VDD rises.
