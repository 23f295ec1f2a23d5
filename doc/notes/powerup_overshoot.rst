VREF overshoot at power-up
==========================

After a 10 us supply ramp, VREF rises to 0.86 V at tt, 0.72 V at ss_cold and 0.95 V at ff_hot within 36 us of the ramp's end, then falls back without undershoot and settles within 0.09 ms (powerup_fast waveforms of the CI run). No row of the specification bounds this, but a user of the LDO and the brown-out comparator will see it.

While the core climbs, VA - VB reaches 17 to 40 mV and saturates the weak-inversion first stage, so o1 runs high and M6 pulls pbias far down. Once VBG passes its working point, o1 must come back through the 4 pF Miller capacitor with only the 36 nA tail, about 9 mV/us. Until it does, the output mirror keeps driving VBG toward the supply and VREF follows.

A fix has to limit how far pbias can fall, or how long o1 takes to return, without costing the core loop's margin: for example a clamp on o1, a smaller Miller capacitor with the margin checked again, or a slower start. A user who cannot accept the overshoot must hold the LDO and the brown-out comparator off for the first 0.2 ms after VDD rises.
