Supply rejection at 1 kHz
=========================

psrr reads 6.8 to 10.7 dB at 1 kHz over the corners, against a stretch goal of 40 dB, while line regulation is under 0.1 mV for 350 mV (about 72 dB at DC). The Miller capacitor runs from o1 to pbias, and pbias follows VDD through its diode PMOS. Above a few hundred hertz the capacitor drags o1 with the supply, so M6 and the output mirror see the ripple directly and the loop, with its 10 kHz crossover, removes only part of it.

Moving the compensation off a supply-referred node (for example cascode compensation into the first stage's mirror) would cure it, but it changes the core loop, which then needs its margin and start-up checked again. The row is a stretch goal and gates nothing.
