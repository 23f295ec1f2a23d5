Start-up injection outside two to three branch currents
=======================================================

The start-up must push two to three times the branch current into VBG from the zero-current state. startup_release reads the current at VBG = 0 at both supply limits and divides it by the corner's branch current, which it takes from the open core at the point where VA = VB. The window allows the injection to move by a factor of 1.5 over supply, process and temperature.

Three designs were simulated (startup_release at tt, ss_cold and ff_hot, schematic with the extracted core):

.. list-table::
   :header-rows: 1

   * - Sense current
     - Ratio, least to greatest
   * - Two PMOS of W=0.42 L=15 in series, gate on the arm node, into a W=2 L=2 diode mirrored 1:4
     - 2.34 to 5.79
   * - VDD less one VGS across six R1 units, W=18 L=2 diode mirrored 1:36
     - 1.64 to 2.82
   * - VDD less one VGS across six R1 units, W=33 L=1 diode mirrored 1:33 (kept)
     - 2.03 to 3.58

The long PMOS stack is in strong inversion at VSG = VDD, so its current grows as the square of the overdrive and more than doubles from 1.6 to 1.95 V. The resistor matches R1, which removes the resistor corners and most of the temperature dependence, but the current still goes as VDD - VGS. That term alone moves by 1.37 to 1.41 from 1.6 to 1.95 V at every corner, and the spread of VGS over process and temperature adds about 1.27. A resistor from VDD with no VGS at all would still move by 1.22 with the supply and by 1.26 with the PTAT branch current over 0 to 70 C.

Only a supply-independent PTAT current, for example a weak-inversion beta multiplier with a resistor of the same material, can stay inside the window, and it needs a start-up of its own that acts in a DC operating point. The kept design meets the lower bound everywhere, so the core is always pushed hard enough to start, and exceeds the upper bound at 1.95 V (3.31 at tt, 3.58 at ff_hot). startup_ratio_high stays in signoff/pending with that figure.

At the five crossings of the specification's ranges (runs/crossings.txt, schematic with the extracted core) the kept design spans 1.92 (ss, 70 C, high resistors) to 4.00 (ff, 0 C, low resistors), a spread of 2.1 against the window's 1.5, so it misses the lower bound there as well. No single scaling of the mirror fits that spread into two to three.

A fourth design, tried once the power-on reset was built
--------------------------------------------------------

bg_por carries a weak-inversion beta multiplier, nVT ln 4 over 12 MOhm of res_high_po, which is the supply-independent PTAT current named above. A copy of one of its units (W=2 L=4, about 4 nA at tt) fed the start-up's sense diode in place of the six R1 units, through the arm switch, and the injector mirrored it 10.5 times (sense diode W=2 L=2, injector W=21 L=2). The injection then followed the branch current closely: startup_release read 2.19 to 2.71 at tt, ss_cold and ff_hot and 2.15 to 2.71 at the five crossings, inside two to three everywhere (signoff sim on scratch copies of bg_startup and bg_por, schematic with the extracted core).

The design was not kept. The reference reaches its current only once VDD covers a PMOS diode, an NMOS diode and the drop across its resistor, about 1.4 V at ss_cold, so during a 1 ms ramp the start-up injects late. At ss_cold startup_1ms rose from 1.36 to 1.92 ms and startup_offset from 1.41 to 2.11 ms, against at most 2 ms. A larger injector gain would buy back only the margin that the ratio's upper bound leaves, about 9%. The start-up therefore keeps its third design, and startup_ratio_high stays in signoff/pending.
