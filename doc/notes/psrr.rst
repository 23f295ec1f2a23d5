Supply rejection at 1 kHz
=========================

The first compensation put a Miller capacitor from o1 to pbias, and pbias follows VDD through its diode PMOS. Above a few hundred hertz the capacitor dragged o1 with the supply, so M6 and the output mirror saw the ripple directly. psrr read 6.8 to 10.7 dB at 1 kHz over the corners, against the stretch goal of 40 dB.

With the capacitor moved to ground at o1 (design note "VREF overshoot at power-up"), pbias tracks VDD and the remaining path is the drain conductance of M6 and of the output mirror, about 46 nS into VBG at ss_cold, against the loop gain of about 19 dB at 1 kHz. psrr now reads 41.5 dB at ss_cold and 43.2 dB at tt (schematic with the extracted core). A longer M6 would gain up to about 6 dB more, at the cost of a slower second stage. The row is a stretch goal and gates nothing.

Above a few kilohertz the supply reaches VBG through capacitance rather than through drain conductance, so the rejection falls to about 15 dB near 30 kHz. The diode must charge the capacitance from pbias to ground (about 0.24 pF of drain overlaps and wiring) on every supply edge, and the output units' drain junctions couple the edge directly into VBG. A 10 us step from 1.6 to 1.95 V therefore moves VREF by about 6% (design note "Loop windup in a supply dip, and VREF on a supply step"). The headroom detector of the anti-windup adds no path at 1 kHz, and psrr reads 41.3 dB at ss_cold, 43.0 dB at tt and 44.3 dB at ff_hot with it (schematic with the extracted core).
