Output noise far above the stretch goal
=======================================

The noise testbench reads 1.07 to 1.09 mVpp from 0.1 to 10 Hz (6.6 times rms, estimated from .noise), against a stretch goal of 30 uVpp. The contributions show the unit PNP's 1/f noise alone at 125 uV rms at VREF, and each of the eight PNPs at 34 uV rms. The op-amp, resistors and buffer are well below that.

The kit's pnp_05v5 carries a large flicker coefficient, so at 93 nA a branch the emitters dominate. Reducing it takes more emitter area or current a branch, which trades against the supply current and the array's size. The row is a stretch goal and gates nothing. It stays printed as missed.
