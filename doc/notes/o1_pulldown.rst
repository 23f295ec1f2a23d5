Loop gain that changed sign below 1 Hz
======================================

The first enable switches put one NMOS of W=0.42 L=0.5 from o1 to ground, off while EN is high. With it core_loop failed at ff_hot: the loop gain read 2.4e4 at 1 Hz with a phase of -97 degrees, a negative real part, where tt and ss_cold read -75 and -71 degrees. The operating point was the same with and without the switch, and the switch leaked 1.7 pA.

The op-amp biases its own tail from pbias, so a current drawn from o1 unbalances the pair by that current, and the tail, which follows M6 through pbias, scales that imbalance with o1 at about 25 per volt. 1.7 pA therefore acts as a negative conductance of about 40 pS on o1, against the 8.5 pS that o1 has of its own (the loop's lowest pole, 0.27 Hz on 5 pF at tt). With the loop broken the dominant pole moved into the right half-plane. Closed, the loop stays stable, because the gain above the pole is that of an integrator, but the margin measure rightly refuses a loop whose gain is not positive at its lowest frequency.

The pull-down is now a stack of two NMOS of W=0.42 L=1, whose leakage is far below a picoampere. core_loop reads 61.9, 63.0 and 61.5 degrees at tt, ss_cold and ff_hot, with the phase at 1 Hz back at -73, -70 and -62 degrees (signoff sim of core_loop on commit a18b8ed, schematic with the extracted core). Any device added on o1 later must keep its DC current well under 0.3 pA at ff_hot.
