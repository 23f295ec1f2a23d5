Output noise far above the stretch goal
=======================================

The noise testbench reads 1.07 to 1.09 mVpp from 0.1 to 10 Hz (6.6 times rms, estimated from .noise), against a stretch goal of 30 uVpp. The contributions show the unit PNP's 1/f noise alone at 125 uV rms at VREF, and each of the eight PNPs at 34 uV rms. The op-amp, resistors and buffer are well below that. Moving the compensation to a grounded capacitor at o1 left the figure unchanged (1092.5 uVpp at tt, schematic with the extracted core), because the noise sits far below the loop's crossover.

Where the noise comes from
--------------------------

The kit's pnp_05v5_W3p40L3p40 card gives the base current a flicker density of KF IB^AF / f with KF = 4.94e-11 and AF = 1.30, and a forward gain of about 18.7. At 93 nA of collector current the base carries 5.0 nA, so the flicker current is 2.8e-11 A/sqrt(Hz) at 1 Hz. The core feeds each emitter through several megohms, so this current sees the emitter's own 1/gm of 0.28 MOhm and appears as 7.7 uV/sqrt(Hz) at 1 Hz across VBE. Over 0.1 to 10 Hz that is 16.5 uV rms at one unit. VBG carries VBE1 plus R2/R1 times the difference of the two VBE, so the unit reaches VBG with a gain near 12 and VREF with about half of that.

How it scales
-------------

With the emitter current fixed, the VBE noise power goes as KF (IC/BF)^AF VT^2/IC^2, which is IC^(AF-2) = IC^-0.70. The noise voltage therefore falls only as IC^-0.35. Splitting one emitter into N units at the same current gives N units of noise at IC/N each, so the power goes as N^(1-AF) = N^-0.30 and the voltage as N^-0.15. Area helps even less than current.

Least noise within the supply budget
------------------------------------

The 30 uVpp goal needs the present 1.09 mVpp cut by 36 times. By current alone that takes 36^(1/0.35), about 28,000 times the branch current. Within the 700 nA of the supply row, the core could take at most about 250 nA a branch (the ladder, op-amp, buffer and start-up keep about 200 nA), which lowers the noise by (250/93)^-0.35 to 0.71 of today, about 0.77 mVpp. A unit and an array eight times larger (8 and 64 emitters) would add a factor 8^-0.15 = 0.73, about 0.56 mVpp, for an array of about 100 units with its dummies, some 65 um square at the drawn pitch of 6.44 um. Neither reaches the goal, and no cheaper cure exists in this architecture, because the flicker noise of the emitters is not filtered by anything inside the loop's bandwidth. Chopping the op-amp would not help, since the op-amp is not the source.

The row is a stretch goal and gates nothing. It stays printed as missed.

The error model's sum of block noise agrees with this. Its block testbenches read each block's 0.1 to 10 Hz noise with .noise and carry it to VREF through the model's own gains: 125 uV rms from the unit PNP, 95 uV rms from the array of eight, 51 uV rms from the op-amp and 10 uV rms from the buffer, 1092 uVpp in all at tt, against 1092.5 uVpp from the noise testbench on the whole macro (model and noise testbenches of the CI run of commit adb1f6c).
