# ilmtrimbandgap: trimmed 0.600 V bandgap reference for SKY130

## Description

The macro gives a buffered reference of 0.600 V within 1% from 0 to 70 C after a single trim at 27 C. It runs from a storage capacitor held between 1.6 and 1.95 V and draws under half a microampere. It is meant for the LDO error amplifier and the brown-out comparator of an energy-harvesting power-management chip.

The core is a resistor-loaded Kuijk bandgap. A unit PNP and an array of eight (pnp_05v5_W3p40L3p40) carry about 93 nA a branch through res_high_po resistors, and a two-stage op-amp whose devices all run in weak inversion holds the two core nodes equal, so VBG sits near 1.23 V. A 12.5 MOhm ladder divides VBG into 64 taps near 0.6 V, a six-level NMOS tree picks one from the TRIM code, and a five-transistor OTA buffers the tap onto VREF. A static start-up frees the core from its zero-current state with 2.2 to 2.8 times the branch current, a copy of the power-on reset's PTAT reference, and hands it over to the op-amp as the op-amp's second stage comes up, so it fires once per power-up at the three corners. A power-on reset that senses VDD alone (bg_por) drives POR_N. The enable pin EN turns every branch off except the power-on reset.

The trim code lives in a small register (trim_reg) that is hardened together with its OTP read path (otp_read) as one block (trim_top). After every power-on reset the register holds mid code 32 and raises request, and the read path answers with the code stored in the chip's one-time-programmable memory. The chip's controller can still load a code directly, as the production trim does before the OTP is programmed.

```
 VDD ──┬──────────────┬───────────────────┬─────────────────┬────────────┐
       │              │                   │                 │            │
   ┌───┴────┐    ┌────┴──────────┐   ┌────┴─────┐      ┌────┴─────┐ ┌────┴───┐
   │startup ├─►  │ bg_opamp      │   │ bg_trim  │      │bg_buffer │ │ bg_por ├──► POR_N
   │        │pbias (2-stage,    ├─► │ ladder + ├─vtap─►  5T OTA  ├──► VREF 0.600 V
   └───▲────┘    │ weak inv.)    │vbg│ 64:1 tree│      │ unity    │ └────────┘
       │         └─▲───────▲─────┘   └────▲─────┘      └──────────┘
       │ vbg kills │ A     │ B            │ TRIM[5:0]
       │ o1 hands  │       │              │
       │ over┌─────┴───────┴──────┐       │
       └─────┤ bg_res: R2a R1 R2b │  ┌────┴──────────────────────────┐
             │ bg_pnp_array 1:8   │  │ trim_top: trim_reg + otp_read  │◄── clk load code_in
             └────────────────────┘  │ request ──► OTP read port      │──► trim_error
                                     └────────────────────────────────┘
 EN ──► every branch off when low, except bg_por; PTAT copies from bg_por feed the start-up
```

## Pins

Macro (bandgap):

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.6 to 1.95 V | Storage-capacitor supply |
| VSS | ground | 0 V | Core ground: PNP bases, ladder bottom, NMOS sources |
| VSUB | ground | 0 V | Substrate: PNP collectors, NMOS and resistor bodies, every p-tap |
| TRIM[5:0] | input | CMOS, VDD rails | Trim code, 32 is mid code. Drive every pin to a rail at all times |
| VREF | output | 0.600 V | Buffered reference, 5 pF and two MOS gates |
| POR_N | output | CMOS, VDD rails | Power-on reset, low while VDD is below the release voltage, independent of EN |
| EN | input | CMOS, VDD rails | High: reference on. Low: every branch off except the power-on reset, VREF pulled to VSS |

Join VSS and VSUB outside the macro only, because an extraction that sees both tapping the substrate shorts them.

Trim block (trim_top, the register trim_reg and its OTP read path otp_read):

| Pin | Direction | Function |
|---|---|---|
| clk | input | Controller clock, up to 20 MHz (32.768 kHz in the testbenches) |
| por_n | input | From POR_N. Asserted low, it resets the code to 32 at once and clears the read path's done flag and trim_error. Its release is taken on clk through two stages |
| load | input | From the controller, takes code_in on the rising clk edge while high, ahead of the OTP's load |
| code_in[5:0] | input | Code from the controller |
| trim[5:0] | output | To TRIM[5:0] |
| request | output | Rises on the first clk edge after the reset is released, falls when a code has been loaded |
| otp_strobe | output | OTP read strobe, follows request with no register between, once per reset. After a read that ended with trim_error it also pulses for about one flip-flop delay as POR_N falls |
| otp_address[3:0] | output | Address of the trim word, fixed at 0 |
| otp_data[7:0] | input | Trim word: code in bits 5 to 0, programmed flag in bit 6, bit 7 for odd parity over all eight bits |
| otp_ready | input | High while otp_data is valid. The OTP must raise it within two clk periods of the strobe |
| trim_error | output | Raised by a blank word, a parity error or a ready later than two periods, cleared only by POR_N |

The code must be loaded within 122 us of request rising. The read path loads a good word two clk periods after request with a one-period OTP (61.0 us at 32.768 kHz) and three periods after it at the OTP's longest access time of two periods (91.6 us). A blank word, a parity error or a late ready leaves mid code 32, which lies inside the untrimmed window, and raises trim_error until the next reset. The word is read once per reset, so a blank part does not keep strobing the OTP.

## Electrical characteristics

<!-- characteristics begin: written by python3 -m bandgap.datasheet, do not edit by hand -->
Figures from the sign-off run `signoff run signoff/ilmtrimbandgap.toml` of commit 7e2a3ba (8 cores, 2026-12-26). Minimum and maximum are the least and greatest over the corners (and mismatch samples where the conditions say so), typical is the tt value.

| Parameter | Conditions | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| Output voltage, mid code, untrimmed | each corner's supply and temperature | 0.5973 | 0.5992 | 0.6003 | V | macro, extracted core |
| Output voltage, mid code, untrimmed, mismatch | tt, 1.8 V, 27 C, 30 mismatch samples | 0.5806 | 0.6015 | 0.609 | V | macro, extracted core |
| Error after the 27 C trim | 0 to 70 C, 1.6 to 1.95 V, every corner, 30 samples each |  | 0.9939 | 2.151 | mV | macro, extracted core |
| Trim step | every code, each corner | 1.586 | 1.591 | 1.6 | mV | macro, extracted core |
| Trim range below mid code | code 32 to 0 | 50.77 | 50.94 |  | mV | macro, extracted core |
| Trim range above mid code | code 32 to 63 | 49.22 | 49.38 |  | mV | macro, extracted core |
| Line regulation | 1.6 to 1.95 V |  | 0.1091 | 0.1162 | mV | macro, extracted core |
| Supply current | tt, 1.8 V, 27 C |  | 467.7 | 467.7 | nA | macro, extracted core |
| Settling to 1% after a 10 us supply ramp | mid code |  | 0.2822 | 0.3606 | ms | macro, extracted core |
| Settling to 1% after a 1 ms supply ramp | mid code |  | 0.813 | 1.005 | ms | macro, extracted core |
| Settling to 1% after a 10 us supply ramp, register in the loop | code 13 reloaded |  | 0.283 | 0.3612 | ms | macro, extracted core |
| Settling to 1% after a 1 ms supply ramp, register in the loop | code 13 reloaded |  | 0.9023 | 1.056 | ms | macro, extracted core |
| Settling to 1% after a dip to 0.3 V | 1.8 V, 50 us at 0.3 V, code 13 reloaded |  | 0.2045 | 0.2081 | ms | macro, extracted core |
| Highest VREF during power-up, a dip or a wake | every ramp, dip and enable testbench, with 5 pF and both gates on VREF |  | 0.6081 | 0.617 | V | macro, extracted core |
| VREF above its target after a supply edge or a wake | 10 us and 1 ms ramps, dips to 0.3 and 1.2 V, 1.6 to 1.95 V step, EN rise, with 5 pF and both gates on VREF; dips also 30 samples at ff_hot |  | 5.436 | 31.67 | % | macro, extracted core |
| Fall of VREF once past half its target | the same testbenches, with 5 pF and both gates on VREF |  | 5.149 | 5.412 | % | macro, extracted core |
| Settling to 1% after a dip to 1.2 V | each corner's supply, 50 us at 1.2 V, code 13 reloaded |  | 0.02764 | 0.03519 | ms | macro, extracted core |
| Highest VBG while the start-up fires | ramps and EN rise, and a 10 us ramp at ss, 1.95 V, 70 C |  | 1.012 | 1.067 | V | macro, extracted core |
| Lowest VBG after the start-up's first release | the same testbenches | 0.8134 | 0.9903 |  | V | macro, extracted core |
| Supply current, EN low | tt, 1.8 V, 27 C |  | 14.89 | 14.89 | nA | macro, extracted core |
| Settling to 1% after EN rises | full supply, after 1 ms low and after a 10 us pulse |  | 0.2569 | 0.3349 | ms | macro, extracted core |
| Start-up injection over the branch current | zero state, 1.6 and 1.95 V, 30 samples each corner | 2.219 | 2.373 | 2.797 |  | macro, extracted core |
| Start-up current once the core is up | each corner |  | 6.211 | 8.199 | nA | macro, extracted core |
| Power-on reset release, rising VDD | slow ramp | 1.179 | 1.31 | 1.403 | V | bg_por schematic |
| Power-on reset release after a dip to 0.3 V | 1 ms and 10 ms edges; also 30 samples at ff_hot | 1.156 | 1.292 | 1.419 | V | bg_por schematic |
| Power-on reset trip, falling VDD | slow ramp | 1.046 | 1.182 | 1.28 | V | bg_por schematic |
| Supply rejection | 1 kHz | 41.42 | 43.08 |  | dB | macro, extracted core |
| Output noise, 0.1 to 10 Hz, peak to peak | estimated from .noise |  | 1092 | 1092 | uV | macro, extracted core |
| Phase margin, core loop | each corner | 60.23 | 60.58 |  | deg | macro, extracted core |
| Phase margin, buffer loop | 5 pF and the LDO input pair | 85.45 | 86.23 |  | deg | macro, extracted core |
| Shift from the tester's 0.1 nA load | 27 C, 1.8 V, 30 samples |  | 0.1572 | 0.1795 | mV | macro, extracted core |
| Model against transistors, untrimmed | mid code, 0 to 70 C |  | 0.0014 | 0.0019 | mV | model and macro |
<!-- characteristics end -->

The figures marked "macro, extracted core" come from ngspice on the whole macro, with bg_pnp_array, bg_res and bg_inpair extracted from their layout with capacitance and every other block from its transistor-level schematic. The noise is an estimate from .noise, because ngspice's devices are silent in a transient.

## Curves

Each curve comes from the CI sign-off run named above, drawn by `make datasheet`.

![VREF error after trim](figures/trimmed_error.png)

![Trim transfer](figures/trim_transfer.png)

![Trim step](figures/trim_step.png)

![Power-up, 10 us ramp](figures/powerup_fast.png)

![Power-up, 1 ms ramp](figures/powerup_slow.png)

![Supply dip](figures/supply_dip.png)

![Wake on EN](figures/enable.png)

![PSRR](figures/psrr.png)

![Noise density](figures/noise.png)

## Production trim

Trim at 27 C and 1.8 V with `bandgap.trim.trim(measure)`, where `measure(code)` sets the TRIM pins and returns VREF in volts. The procedure reads mid code, computes the code from the nominal step of 1.6 mV, and then walks at most two codes toward 0.600 V while each step gets closer. It refuses a reading that is not a finite voltage and a part whose code would fall outside 0 to 63. Store the chosen code in the OTP or the controller.

The buffer's output resistance is about 1 MOhm, so the measuring path must load VREF with no more than 0.1 nA DC, leakage included. That calls for an input resistance of at least 6 GOhm at 0.6 V. A 10 MOhm meter pulls VREF down by tens of millivolts and trims the part to the wrong code. The trimmed testbench trims through exactly this load (tester_load_shift in the table).

## Power-down

With EN low, pbias is pulled to VDD and o1 to VSS, so the core, the ladder, the op-amp and the buffer carry no current, the start-up is disarmed and VREF is pulled to VSS through a small NMOS. The power-on reset stays on, so a dip during power-down still resets the trim register, which otherwise keeps its code. The supply current with EN low is 14.9 nA at tt, 1.8 V and 27 C (enable testbench, see the table). The chip must hold the brown-out comparator's output while EN is low, because its reference input then sits at VSS.

When EN rises the macro starts from the zero state as at power-up and VREF settles within 1% in the time given in the table, after a long low period and after a 10 us pulse alike.

## Power-up and supply dips

The start-up injects a copy of the power-on reset's PTAT current, two to three times the core's branch current, while VBG is low, and lets VBG rise to between 0.7 and 1.0 V. The op-amp's second stage then takes the current over as its compensation node charges, and the injection fades without a step, so the start-up fires once per power-up or wake, also at slow process, 1.95 V and 70 C. VREF rests below its target for 0.1 to 0.3 ms while that node charges, as the power-up curves show. The start-up's own current is under 10 nA once the core is up. In a dip to 0.3 V it does not fire, because the loop brings VBG back before the start-up arms.

After a 1 ms ramp VREF can sag by up to a few percent of its target while the core is parked, after a dip to 0.3 V it overshoots its target by up to 3.5% for about 0.1 ms, and after a dip to 1.2 V, or on a 10 us supply step between 1.6 and 1.95 V, it moves by up to several percent for tens of microseconds (see the table and signoff/pending). A brown-out comparator fed by VREF should therefore be blanked for 0.2 ms after a supply edge of more than 0.3 V in 10 us, and an LDO fed by VREF sees the same step on its reference. With less than 5 pF on VREF, VREF overshoots further during power-up.

While VDD is below the release voltage of bg_por, POR_N is low and the register holds 32. Once POR_N rises, the register raises request on its third clk edge, and the OTP read path answers with the stored code. VREF settles first toward the mid-code value and then, after the load, to the trimmed value. A dip of the storage capacitor to 0.3 V erases any register. On a slow fall bg_por asserts POR_N at its trip voltage. On a fast fall (10 us edges) it may not assert before VDD drops below the flip-flops' working voltage, where the register takes neither clock nor reset, but on the way back up it holds POR_N low from below 1.0 V until the release voltage, and the cycle repeats. After a dip with slow edges (1 ms and 10 ms in the testbench) it releases at 1.16 to 1.42 V, as after a ramp.

The testbenches supply_dip, powerup_fast_reg and powerup_slow_reg run this sequence with bg_por in transistors and the register's RTL in Icarus through d_cosim. The register's supply model scrambles its code while VDD is below 0.5 V and ignores clock and reset below 1.0 V, the working voltage of the kit's flip-flops (0.90 to 0.96 V in the recorded run runs/flop_retention.txt). In these testbenches the register takes its code from a behavioural OTP programmed with code 13, which answers at its longest access time, and each testbench fails unless the register reads 13 before the dip and at the end and VREF lies within one step of code 13's DC value.

## Trimmed yield

`bandgap.model` predicts VREF against temperature, supply and code from the equations of the circuit, VBG = VBE_A - Vos + (R2/R1)(dVBE - Vos) with the op-amp's finite gain, then the tap ratio and the buffer's offset and gain. Its parameters come from block testbenches that the model testbench runs at each corner: the PNP array's VBE fit at the branch currents, the resistors at their working voltages, the op-amp closed around a linear replica of the core's load, the ladder at every code, and the buffer with the reference load. It also sums the 0.1 to 10 Hz noise of each block through its gain. At tt the sum is 1092 uV peak to peak, as the noise testbench reads on the whole macro, and the PNP pair gives most of it: 125 and 95 uV rms from the unit and the array of eight, 51 uV rms from the op-amp and 10 uV rms from the buffer (model testbench of the CI run named above). The PNP's flicker noise therefore sets the output noise, and no op-amp sizing within the current budget brings it near the 30 uV stretch goal.

`make yield` draws 10,000 mismatch samples a corner on the error model (input pair and mirror of both amplifiers, PNP saturation current with its temperature exponent, every resistor unit of the core and the ladder, from the kit's matching constants), trims each with the production procedure and reads it every 10 C from 0 to 70 C at 1.6, 1.8 and 1.95 V. The recorded result (runs/yield.txt, model) is a yield of 100% against the 6 mV limit at every corner, with a worst trimmed error of 2.83 mV and a 99.9th percentile of 2.47 mV. The model's untrimmed sigma at tt (6.53 mV) lies 12% above that of the 30-sample transistor set (5.84 mV), within one standard error of the smaller set.

![Trimmed yield](figures/yield.png)

## Layout

The three matched leaves are drawn by gdstk scripts and signed off with zero DRC errors and an LVS match. Every testbench of the macro simulates them extracted.

![PNP array](figures/layout_bg_pnp_array.png)

![Core resistors](figures/layout_bg_res.png)

![Input pair](figures/layout_bg_inpair.png)

## Not yet met

signoff/pending lists every row that is not met, with its best figure and reason, and every part that is not built yet. VREF's excursions after a deep dip, a dip to 1.2 V and a fast supply step inside the range, its sag after a 1 ms ramp, and the 0.2 ms wake are among them. The stretch goal on noise (30 uV peak to peak) is missed by the PNPs' own flicker noise, as above. The op-amp's output stage, the ladder, the buffer, the start-up and the power-on reset are not drawn yet, and neither is the macro's top cell, so those blocks are simulated from their schematics with estimated wire loads. Flip-flop retention could not be measured in simulation, so the register's testbench model takes 0.5 V for it.
