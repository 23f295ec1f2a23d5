VREF overshoot at power-up
==========================

With the first compensation, two MIM capacitors of 32 by 32 um across M6 from o1 to pbias, VREF rose to 0.86 V at tt, 0.76 V at ss_cold and 0.93 V at ff_hot within 21 us of the end of a 10 us supply ramp, peaked at 0.69 to 0.74 V during a 1 ms ramp, and at 0.80 to 0.85 V on the recovery from a 0.3 V dip (CI run of commit 649928c, schematic).

The node waveforms at tt showed the cause. During the 10 us ramp pbias lagged VDD by 0.9 to 1.2 V, because the Miller capacitor tied it to o1, which stays near ground. The output mirror then saw a large VSG and drove VBG toward the supply until pbias caught up about 20 us later. The same capacitor dragged o1 with every supply ripple, which is why the supply rejection at 1 kHz was only 6.8 to 10.7 dB.

The capacitor now goes from o1 to ground (two 35 by 35 um units, about 5 pF). pbias carries only PMOS gate capacitance whose sources and bodies sit on VDD, so it follows the supply, and the output mirror stays off until the start-up fires. The vref_peak rows hold the highest VREF of powerup_fast, powerup_slow, supply_dip and powerup_offset at 0.630 V at every corner. Their figures are in the README results table.

The 5 pF value comes from the starved 1 ms ramp at ss_cold with 3 mV of opposing offset. There the op-amp tail only gets headroom near 1.45 V, and o1 must charge to the level where M6 takes over from about 5 nA of steered tail current. With 8 pF that case was estimated at 1.8 to 2.1 ms against the 2 ms row, and with 5 pF it settles in 1.41 ms (powerup_offset at ss_cold, schematic with the extracted core).
