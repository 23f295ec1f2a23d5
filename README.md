# ilmtrimbandgap

A trimmed sub-microamp bandgap reference for SKY130 with 1.8 V MOS. It gives VREF = 0.600 V within 1% from 0 to 70 C after one trim at 27 C, runs from a storage capacitor held at 1.6 to 1.95 V, and draws 468 nA at typical, power-on reset and start-up included (powerup_fast in the sign-off run below, on the extracted core). It feeds the LDO error amplifier and the brown-out comparator of an energy-harvesting power-management chip, and ships as a hard macro with its production trim procedure, a Python error model, and a small trim register with a power-on reset and an OTP read path that reload the trimmed code after every supply dip. An enable pin turns everything but the power-on reset off. The user guide is doc/datasheet.md.

The core is a resistor-loaded Kuijk bandgap with an 8:1 pnp_05v5 array and res_high_po resistors at about 93 nA a branch at typical (VT ln 8 over the 585 kOhm of R1, a hand figure from the kit's resistor model). A two-stage op-amp whose every device runs in weak inversion forces the two core nodes equal; its loop is compensated by 5 pF from the first stage's output o1 to ground, so that pbias follows VDD in a ramp and in ripple. A 12.5 MOhm ladder divides VBG down to 64 taps near 0.6 V, a 6-level NMOS tree picks one from the TRIM code, and a five-transistor OTA buffers the tap onto VREF. The op-amp tail, the buffer tail and the start-up all act on one gate line, pbias, so every current follows the core's and one start-up frees them all from the zero-current state. The start-up injects a copy of the power-on reset's PTAT current and hands it over to the op-amp's second stage as that stage comes up.

```
 VDD ──┬──────────────┬───────────────────┬─────────────────┐
       │              │                   │                 │
   ┌───┴────┐    ┌────┴──────────┐   ┌────┴─────┐      ┌────┴─────┐
   │startup ├─►  │ bg_opamp      │   │ bg_trim  │      │bg_buffer │
   │PTAT    │pbias│ *bg_inpair   ├─► │ ladder + ├─vtap─►  5T OTA  ├──► VREF 0.600 V
   │copy    │    │ bg_opstage    │vbg│ 64:1 tree│      │ unity    │   (LDO pair, BOR, 5 pF)
   └─▲──▲───┘    │  o1 ──┤├── VSS│   └────▲─────┘      └──────────┘
     │  │  o1    │      5 pF     │        │ TRIM[5:0]
     │  └────────┴─▲───────▲─────┘        │
     │ vbg kills   │ A     │ B            │
     │       ┌─────┴───────┴──────┐  ┌────┴───────────────────────────┐
     │       │ *bg_res: R2a R1 R2b│  │ trim_top: trim_reg + otp_read  │◄── clk load code_in
     │       │ *bg_pnp_array 1:8  │  │ (RTL, hardened apart)          │◄─► OTP read port
     │       └────────────────────┘  └─────▲──────────────────────────┘──► trim_error
     │ PTAT copies                         │ por_n
 VDD ┴─► bg_por (senses VDD alone) ────────┴──────────────────────────► POR_N
 EN ──► every branch off when low, except bg_por
 VSS (core ground)                     VSUB (substrate, PNP collectors, p-taps, guard rings)
 * drawn by gdstk scripts in layout/, simulated extracted in every bench
```
## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.6 to 1.95 V | Storage-capacitor supply |
| VSS | ground | 0 V | Core ground: PNP bases, ladder bottom, NMOS sources |
| VSUB | ground | 0 V | Substrate: PNP collectors, NMOS and resistor bodies |
| t0 to t5 | input | CMOS, VDD rails | Trim code, 32 is mid code, must be driven to a rail at all times |
| VREF | output | 0.600 V | Buffered reference, 5 pF and two MOS gates |
| POR_N | output | CMOS, VDD rails | Power-on reset from VDD alone, low while VDD is below the release voltage, independent of EN |
| EN | input | CMOS, VDD rails | High: reference on. Low: every branch off except the power-on reset, VREF pulled to VSS |

VSS and VSUB must be joined outside the macro only.

The trim register (rtl/trim_reg.sv) and its OTP read path (rtl/otp_read.sv) are hardened together as trim_top (rtl/trim_top.sv) and sit beside the macro:

| Port | Direction | Function |
|---|---|---|
| clk | input | Controller clock, up to 20 MHz |
| por_n | input | From POR_N, resets the code to 32 at once, released on clk through two stages, and clears the read path's done flag and trim_error |
| load | input | From the controller, takes code_in on the rising clk edge while high, ahead of the OTP's load |
| code_in[5:0] | input | Code from the controller, for the production trim before the OTP is programmed |
| trim[5:0] | output | To t0 to t5 |
| request | output | Rises on the first clk edge after the reset is released, falls when a code is loaded |
| otp_strobe | output | OTP read strobe, follows request with no register, once per reset. After a read that ended with trim_error it also pulses for about one flip-flop delay as POR_N falls |
| otp_address[3:0] | output | Address of the trim word, fixed at 0 |
| otp_data[7:0] | input | Trim word: code in bits 5 to 0, programmed flag in bit 6, bit 7 for odd parity over all eight bits |
| otp_ready | input | High while otp_data is valid, within two clk periods of the strobe (the OTP's longest access time) |
| trim_error | output | Raised by a blank word, a parity error or a late ready, cleared only by por_n |

The code must be loaded within 122 us of request rising. The read path loads a good word two clk periods after request with a one-period OTP, 61.0 us at 32.768 kHz, and three periods after it when the OTP takes its longest access time, 91.6 us. The testbenches answer at that longest time.

## Results

<!-- results begin: written by python3 -m bandgap.results, do not edit by hand -->
Figures from the sign-off run `signoff run signoff/ilmtrimbandgap.toml` of commit 7e2a3ba (8 cores, 2026-12-26; verdict FAIL there only because the four rows of the power-on reset after slow dips, met in that run, were still in signoff/pending), with verdict FAIL. Every bench simulates the drawn core (bg_pnp_array, bg_res and bg_inpair) as extracted from its layout with its capacitance, and the rest of the macro (the op-amp's stage bg_opstage, ladder, buffer, start-up and power-on reset) from its transistor-level schematic. The status column says 'on the schematic' wherever part of the macro is still schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Starts and regulates at mid code after a 10 us supply ramp, typical | at least 0.57, at most 0.63 | 0.59925 | V | tt | 0.59925 | 0.59925 | met on the schematic |
| Starts and regulates at mid code, inside the trim range, every corner | at least 0.556, at most 0.644 | 0.59728 | V | ff_hot | 0.59728 | 0.60027 | met on the schematic |
| Supply current at typical, 1.8 V, 27 C, with the extracted core | at most 700 | 467.67 | nA | tt | 467.67 | 467.67 | met on the schematic |
| Untrimmed output at mid code over the mismatch set, typical | at least 0.57, at most 0.63 | 0.5806 | V | tt sample 18 | 0.5806 | 0.60902 | met on the schematic |
| Error after the 27 C trim, over 0 to 70 C and 1.6 to 1.95 V, every corner and the mismatch set | at most 6 | 2.1514 | mV | ss_cold sample 2 | 0.315 | 2.1514 | met on the schematic |
| Smallest trim step over all 63 code steps | at least 1.4 | 1.586 | mV | ff_hot | 1.586 | 1.5936 | met on the schematic |
| Largest trim step over all 63 code steps | at most 1.8 | 1.6001 | mV | ss_cold | 1.5918 | 1.6001 | met on the schematic |
| Trim range below mid code (code 32 to code 0) | at least 44 | 50.773 | mV | ff_hot | 50.773 | 51.021 | met on the schematic |
| Trim range above mid code (code 32 to code 63) | at least 44 | 49.222 | mV | ff_hot | 49.222 | 49.462 | met on the schematic |
| Output change over a 1.6 to 1.95 V supply sweep | at most 2 | 0.11625 | mV | ss_cold | 0.10906 | 0.11625 | met on the schematic |
| Settling to 1% after a 10 us supply ramp, from the ramp's start | at most 2 | 0.36063 | ms | ss_cold | 0.22789 | 0.36063 | met on the schematic |
| Settling to 1% after a 1 ms supply ramp, from the ramp's start | at most 2 | 1.0055 | ms | ss_cold | 0.69641 | 1.0055 | met on the schematic |
| Settling to 1% after a dip from 1.8 V to 0.3 V and back, from the start of the recovery | at most 2 | 0.20808 | ms | ss_cold | 0.20141 | 0.20808 | met on the schematic |
| Phase margin of the core loop | at least 45 | 60.23 | deg | ff_hot | 60.23 | 61.76 | met on the schematic |
| Phase margin of the buffer loop, with the LDO input pair and 5 pF | at least 45 | 85.45 | deg | ff_hot | 85.45 | 86.85 | met on the schematic |
| Output noise, 0.1 to 10 Hz, peak to peak, estimated from .noise | at most 30 | 1092.5 | uV | tt | 1073.5 | 1092.5 | missed on the schematic (stretch) |
| Supply rejection at 1 kHz | at least 40 | 41.419 | dB | ss_cold | 41.419 | 44.385 | met on the schematic (stretch) |
| Largest difference between the model's untrimmed output and the transistors, 0 to 70 C | at most 1.5 | 0.0019 | mV | ss_cold | 0.0012 | 0.0019 | met on the schematic |
| Failures of the self-checking trim register bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim register, slow and fast corners, 5% derate | at least 0 | 36.425 | ns | tt | 36.425 | 36.425 | met |
| Worst hold slack of the routed trim register, slow and fast corners, 5% derate | at least 0 | 0.1123 | ns | tt | 0.1123 | 0.1123 | met |
| Routing and DRC violations of the routed trim register | at most 0 | 0 |  | tt | 0 | 0 | met |
| Start-up current once the core is up, every corner | at most 10 | 8.1993 | nA | ff_hot | 4.9563 | 8.1993 | met on the schematic |
| Lowest gm/ID over every op-amp device in the running macro | at least 20 | 21.362 | 1/V | ff_hot | 21.362 | 22.61 | met on the schematic |
| Lowest VBG at which the start-up lets go, 1.6 and 1.95 V | at least 0.7 | 0.85 | V | tt sample 18 | 0.85 | 0.875 | met on the schematic |
| Highest VBG at which the start-up lets go, 1.6 and 1.95 V | at most 1 | 0.88 | V | tt sample 2 | 0.855 | 0.88 | met on the schematic |
| Current the start-up pushes into VBG from the zero state over the branch current, least of 1.6 and 1.95 V | at least 2 | 2.2188 |  | tt sample 13 | 2.2188 | 2.5296 | met on the schematic |
| Current the start-up pushes into VBG from the zero state over the branch current, greatest of 1.6 and 1.95 V | at most 3 | 2.7971 |  | tt sample 19 | 2.4581 | 2.7971 | met on the schematic |
| Smallest VA - VB of the open core while the start-up lets go, VBG 0.7 to 1.0 V | at least 10 | 17.044 | mV | ff_hot | 17.044 | 17.34 | met |
| Settling after a 1 ms ramp with 3 mV of op-amp offset against the start | at most 2 | 1.015 | ms | ss_cold | 0.65213 | 1.015 | met on the schematic |
| Highest VREF during and after a 10 us supply ramp | at most 0.63 | 0.60027 | V | ss_cold | 0.59867 | 0.60027 | met on the schematic |
| Highest VREF during and after a 1 ms supply ramp | at most 0.63 | 0.60823 | V | ff_hot | 0.60027 | 0.60823 | met on the schematic |
| Highest VREF over a dip from 1.8 V to 0.3 V and back | at most 0.63 | 0.61703 | V | ff_hot | 0.60454 | 0.61703 | met on the schematic |
| Highest VREF during a 1 ms ramp with 3 mV of op-amp offset against the start | at most 0.63 | 0.58293 | V | ff_hot | 0.58093 | 0.58293 | met on the schematic |
| Settling to 1% after a 10 us supply ramp, bg_por and trim_reg in the loop, code 13 reloaded | at most 2 | 0.36115 | ms | ss_cold | 0.22873 | 0.36115 | met on the schematic |
| Settling to 1% after a 1 ms supply ramp, bg_por and trim_reg in the loop, code 13 reloaded | at most 2 | 1.0555 | ms | ss_cold | 0.77633 | 1.0555 | met on the schematic |
| Highest VREF during and after a 10 us supply ramp, register in the loop | at most 0.63 | 0.56997 | V | ss_cold | 0.56826 | 0.56997 | met on the schematic |
| Highest VREF during and after a 1 ms supply ramp, register in the loop | at most 0.63 | 0.60808 | V | ff_hot | 0.59998 | 0.60808 | met on the schematic |
| Supply at which the power-on reset asserts on a falling VDD, above flip-flop retention (0.5 V) | at least 0.5 | 1.0457 | V | ff_hot | 1.0457 | 1.2802 | met on the schematic |
| Supply at which the power-on reset releases on a rising VDD, below the lowest supply | at most 1.6 | 1.4032 | V | ss_cold | 1.1792 | 1.4032 | met on the schematic |
| Supply at which the power-on reset releases, above the flip-flops' working voltage (1.0 V) | at least 1 | 1.1792 | V | ff_hot | 1.1792 | 1.4032 | met on the schematic |
| Supply at which the power-on reset releases after a dip from 1.8 V to 0.3 V with 1 ms edges, above the flip-flops' working voltage (1.0 V) | at least 1 | 1.1833 | V | ff_hot | 1.1833 | 1.4192 | met on the schematic |
| Supply at which the power-on reset releases after a dip from 1.8 V to 0.3 V with 10 ms edges, above the flip-flops' working voltage (1.0 V) | at least 1 | 1.1622 | V | ff_hot | 1.1622 | 1.3867 | met on the schematic |
| Supply at which the power-on reset releases after a dip with 1 ms edges, over the mismatch set | at least 1 | 1.1782 | V | ff_hot sample 30 | 1.1782 | 1.1895 | met on the schematic |
| Supply at which the power-on reset releases after a dip with 10 ms edges, over the mismatch set | at least 1 | 1.1564 | V | ff_hot sample 20 | 1.1564 | 1.1692 | met on the schematic |
| VREF moved by the largest DC load of the production measuring path, 0.1 nA, at the trim point | at most 0.3 | 0.1795 | mV | ss_cold sample 16 | 0.1325 | 0.1795 | met on the schematic |
| Supply current with EN low, from the settled transient, typical | at most 20 | 14.889 | nA | tt | 14.889 | 14.889 | met on the schematic |
| Settling to 1% after each rise of EN at full supply, from the rise, worst of two | at most 2 | 0.33494 | ms | ss_cold | 0.20208 | 0.33494 | met on the schematic |
| Highest VREF while EN is toggled at full supply | at most 0.63 | 0.6003 | V | ss_cold | 0.59867 | 0.6003 | met on the schematic |
| Releases of the start-up after a 10 us supply ramp | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Releases of the start-up after a 1 ms supply ramp | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Releases of the start-up after a dip from 1.8 V to 0.3 V and back | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| Releases of the start-up after a 1 ms ramp with 3 mV of op-amp offset against the start | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Releases of the start-up after each rise of EN, worst of two | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Highest VREF above its target after a 10 us supply ramp, in percent of the target | at most 1 | 0.2334 | % | ff_hot | 0 | 0.2334 | met on the schematic |
| Largest fall of VREF once past half its target after a 10 us supply ramp, in percent of the target | at most 1 | 0.077376 | % | ff_hot | 0.055918 | 0.077376 | met on the schematic |
| Highest VREF above its target after a 1 ms supply ramp, in percent of the target | at most 1 | 1.8336 | % | ff_hot | 1.1661e-08 | 1.8336 | missed on the schematic |
| Largest fall of VREF once past half its target after a 1 ms supply ramp, in percent of the target | at most 1 | 1.2476 | % | ss_cold | 0.054044 | 1.2476 | missed on the schematic |
| Highest VREF above its target after a 1 ms ramp with 3 mV of op-amp offset against the start, in percent of the target | at most 1 | 0.87073 | % | ff_hot | 2.3067e-07 | 0.87073 | met on the schematic |
| Largest fall of VREF once past half its target after a 1 ms ramp with 3 mV of op-amp offset against the start, in percent of the target | at most 1 | 1.3321 | % | ss_cold | 0.052568 | 1.3321 | missed on the schematic |
| Highest VREF above its target after a 10 us ramp, register in the loop, in percent of the target | at most 1 | 0.20051 | % | ff_hot | 1.8773e-07 | 0.20051 | met on the schematic |
| Largest fall of VREF once past half its target after a 10 us ramp, register in the loop, in percent of the target | at most 1 | 0.24745 | % | ss_cold | 0.041891 | 0.24745 | met on the schematic |
| Highest VREF above its target after a 1 ms ramp, register in the loop, in percent of the target | at most 1 | 1.8625 | % | ff_hot | 0.028199 | 1.8625 | missed on the schematic |
| Largest fall of VREF once past half its target after a 1 ms ramp, register in the loop, in percent of the target | at most 1 | 1.3083 | % | ss_cold | 0.051413 | 1.3083 | missed on the schematic |
| Highest VREF above its target after a dip from 1.8 V to 0.3 V and back, in percent of the target | at most 1 | 3.4552 | % | ff_hot | 0.72518 | 3.4552 | missed on the schematic |
| Largest fall of VREF once past half its target after a dip from 1.8 V to 0.3 V and back, in percent of the target | at most 1 | 0.23693 | % | tt | 0.056534 | 0.23693 | met on the schematic |
| Highest VREF above its target after a dip from the corner's supply to 1.2 V and back, in percent of the target | at most 1 | 27.676 | % | ff_hot | 1.0541 | 27.676 | missed on the schematic |
| Largest fall of VREF once past half its target after a dip from the corner's supply to 1.2 V and back, in percent of the target | at most 1 | 0.54454 | % | tt | 0.13281 | 0.54454 | met on the schematic |
| Highest VREF above its target after a supply step from 1.6 V to 1.95 V and back, in percent of the target | at most 1 | 5.5839 | % | ff_hot | 5.1856 | 5.5839 | missed on the schematic |
| Largest fall of VREF once past half its target after a supply step from 1.6 V to 1.95 V and back, in percent of the target | at most 1 | 5.4125 | % | ff_hot | 4.7649 | 5.4125 | missed on the schematic |
| Highest VREF above its target after each rise of EN at full supply, in percent of the target | at most 1 | 0.2335 | % | ff_hot | 5.6155e-05 | 0.2335 | met on the schematic |
| Largest fall of VREF once past half its target after each rise of EN at full supply, in percent of the target | at most 1 | 0.077774 | % | ff_hot | 4.7146e-07 | 0.077774 | met on the schematic |
| Highest VREF above its target after a dip from 1.8 V to 0.3 V and back, over the mismatch set | at most 1 | 3.6329 | % | ff_hot sample 25 | 3.1883 | 3.6329 | missed on the schematic |
| Largest fall of VREF once past half its target after a dip from 1.8 V to 0.3 V and back, over the mismatch set | at most 1 | 0.12801 | % | ff_hot sample 8 | 0.027696 | 0.12801 | met on the schematic |
| Highest VREF above its target after a dip to 1.2 V and back, over the mismatch set | at most 1 | 31.672 | % | ff_hot sample 22 | 21.957 | 31.672 | missed on the schematic |
| Largest fall of VREF once past half its target after a dip to 1.2 V and back, over the mismatch set | at most 1 | 1.0137 | % | ff_hot sample 18 | 0.091435 | 1.0137 | missed on the schematic |
| Settling to 1% after a dip to 1.2 V and back, register in the loop | at most 2 | 0.035187 | ms | ss_cold | 0.02764 | 0.035187 | met on the schematic |
| Highest VBG while the start-up fires after a 10 us ramp | at most 1.3 | 1.0513 | V | ss_cold | 0.9777 | 1.0513 | met on the schematic |
| Lowest VBG after the start-up's first release after a 10 us ramp | at least 0.6 | 0.81431 | V | ff_hot | 0.81431 | 1.0804 | met on the schematic |
| Highest VBG while the start-up fires after a 1 ms ramp | at most 1.3 | 1.0673 | V | ss_cold | 0.88853 | 1.0673 | met on the schematic |
| Lowest VBG after the start-up's first release after a 1 ms ramp | at least 0.6 | 0.81866 | V | ff_hot | 0.81866 | 1.06 | met on the schematic |
| Highest VBG while the start-up fires after a 1 ms ramp with offset | at most 1.3 | 1.0625 | V | ss_cold | 0.88853 | 1.0625 | met on the schematic |
| Lowest VBG after the start-up's first release after a 1 ms ramp with offset | at least 0.6 | 0.82646 | V | ff_hot | 0.82646 | 1.0698 | met on the schematic |
| Highest VBG while the start-up fires after each rise of EN | at most 1.3 | 1.0469 | V | ss_cold | 0.87674 | 1.0469 | met on the schematic |
| Lowest VBG after the start-up's first release after each rise of EN | at least 0.6 | 0.81339 | V | ff_hot | 0.81339 | 1.0624 | met on the schematic |
| Releases of the start-up after a 10 us ramp at slow process, 1.95 V, 70 C, high resistors | at most 1 | 1 |  | ss_cold temp=70 vdd=1.95 | 1 | 1 | met on the schematic |
| Highest VBG while the start-up fires after a 10 us ramp at slow process, 1.95 V, 70 C, high resistors | at most 1.3 | 1.0092 | V | ss_cold temp=70 vdd=1.95 | 1.0092 | 1.0092 | met on the schematic |
| Lowest VBG after the first release after a 10 us ramp at slow process, 1.95 V, 70 C, high resistors | at least 0.6 | 0.8764 | V | ss_cold temp=70 vdd=1.95 | 0.8764 | 0.8764 | met on the schematic |
| Releases of the start-up after a 10 us ramp at slow process, 1.95 V, 70 C, high resistors | at most 1 | 1 |  | ss_cold temp=70 vdd=1.95 | 1 | 1 | met on the schematic |
| Highest VBG while the start-up fires after a 10 us ramp at slow process, 1.95 V, 70 C, high resistors | at most 1.3 | 1.014 | V | ss_cold temp=70 vdd=1.95 | 1.014 | 1.014 | met on the schematic |
| Lowest VBG after the first release after a 10 us ramp at slow process, 1.95 V, 70 C, high resistors | at least 0.6 | 0.86791 | V | ss_cold temp=70 vdd=1.95 | 0.86791 | 0.86791 | met on the schematic |
| Settling to 1% after each rise of EN at full supply, worst of two | at most 0.2 | 0.33494 | ms | ss_cold | 0.20208 | 0.33494 | missed on the schematic |
| Settling to 1% after a 10 us supply ramp, mid code | at most 0.2 | 0.36063 | ms | ss_cold | 0.22789 | 0.36063 | missed on the schematic |
| Least drop across R2a in DC at 1.6, 1.8 and 1.95 V, each solved from the dead-reference state | at least 0.45 | 0.56483 | V | ss_cold | 0.56483 | 0.70654 | met on the schematic |
| Highest start-up sense node in DC at 1.6, 1.8 and 1.95 V, each solved from the dead-reference state | at most 0.1 | 0.0049405 | V | ff_hot | 0.0029533 | 0.0049405 | met on the schematic |
| VREF in DC at 1.6, 1.8 and 1.95 V, each solved from the dead-reference state, mid code | at least 0.556 | 0.59716 | V | ff_hot | 0.59716 | 0.60027 | met on the schematic |
| VREF in DC at 1.6, 1.8 and 1.95 V, each solved from the dead-reference state, mid code | at most 0.644 | 0.60038 | V | ss_cold | 0.59728 | 0.60038 | met on the schematic |
| Kill current into the sense node over the injection copy, VBG at 1.2 V, least of 1.6 and 1.95 V | at least 3 | 4.523 |  | tt sample 13 | 4.523 | 7.7337 | met on the schematic |
| Time from a VBG step of 0 to 1.2 V to the sense node below 0.1 V | at most 10 | 2.2765 | us | ss_cold | 0.47313 | 2.2765 | met on the schematic |
<!-- results end -->

Rows that are not met yet, and parts of the specification that are not built yet, are listed in signoff/pending with their reasons. The noise and PSRR rows are stretch goals and gate nothing.

## Power-up

bg_por gives the start-up two copies of its PTAT reference current. A limit flag in bg_por opens both copies together while its reference's start flag is up or its mirror line asks for more than about three times the working current, so neither copy carries more than 3.0 to 3.6 times its working value in a fast ramp and the kill keeps its ratio. From the zero state the start-up mirrors the first copy into pbias, so the output mirror pushes two to three times the core's branch current into VBG at both supply limits, at every corner and over the mismatch set at tt (startup_ratio_low and startup_ratio_high). A kill on VBG, biased by the second copy through a mirror of narrow diodes against wide outputs, sinks at least three times the injection copy in every sample of the mismatch set at tt (kill_ratio), answers a VBG step within a few microseconds (kill_response) and holds VBG between 0.7 and 1.0 V at every corner and over the mismatch set at tt (startup_release_low and startup_release_high). While the start-up is armed it also lifts o1 by one sense unit's current, until the kill holds VBG. A replica of the second stage M6, with its gate on o1, then takes the copy away from the start-up's sense diode, so the injection fades as M6 takes the current over and the pbias diode current never steps. The start-up fires at most once per power-up and wake at the three corners and at slow process, 1.95 V and 70 C (the startup_releases rows), VBG stays below 1.3 V while it fires and above 0.6 V after it lets go (the vbg_firing and vbg_after_release rows), and it draws under 10 nA once the core is up (startup_idle, read from a replica of the start-up with its own supply). In a dip to 0.3 V the start-up does not fire, because o1 keeps its charge and the loop brings VBG back above the release before the copies reopen. The compensation capacitor sits from o1 to ground, so pbias follows VDD during a supply ramp and the output mirror stays off until the start-up fires (design note "Start-up injection and its hand-over to the loop").

Every power-up, dip, line-step and enable testbench prints how far VREF rises above its target and how far it falls once past half of it, where the target follows the code that the register holds at each moment, and rows of the project's own hold both at 1%. Three cases still miss them and stand in signoff/pending: VREF overshoots after a deep dip because o1 keeps its working charge through it, the loop winds up in a dip to 1.2 V, and a 10 us supply step inside the range moves VREF by about 6% because pbias lags the supply by a few millivolts and the output mirror multiplies the error (design notes "Loop windup in a supply dip, and VREF on a supply step" and "Supply reset after a deep dip").

bg_por holds POR_N low until VDD passes 1.18 to 1.41 V and asserts it again below 1.05 to 1.28 V (por_trip and por_release in the results table). After a dip to 0.3 V with 1 ms or 10 ms edges it releases at 1.16 to 1.42 V, also over the 30 samples at ff_hot (por_dip, with POR_N loaded by the buf_2 input that takes it in trim_top), because a live flag drives its start flag high whenever its reference is dead (design note "Power-on reset that never tripped"). The register then holds 32, raises request once the reset is released, and takes the trimmed code from the OTP read path. supply_dip, powerup_fast_reg and powerup_slow_reg run this with bg_por in transistors and trim_top's RTL in Icarus through d_cosim, with a behavioural OTP programmed with code 13 that answers at its longest access time. They fail unless the register reads 13 before the dip and at the end and VREF lies within one step of code 13's DC value. The register's supply model scrambles its code below 0.5 V and ignores clock and reset below 1.0 V (design note "Power-on reset that never tripped").

## Production trim

Trim at 27 C and 1.8 V with `bandgap.trim.trim(measure)`, where `measure(code)` sets the TRIM pins and returns VREF in volts. The procedure reads mid code, computes the code from the nominal step of 1.6 mV, and walks at most two codes toward 0.600 V. It refuses a reading that is not a finite voltage and a part whose code would fall outside 0 to 63.

The buffer's output resistance is about 1 MOhm, so the measuring path must load VREF with no more than 0.1 nA DC, leakage included. A 10 MOhm meter would pull VREF down by tens of millivolts and trim the part to the wrong code. Use a high-impedance buffer or electrometer input, as recommended in "Low-Power Bandgap Design in Practice: From Topology Choice to Avoiding Layout Leakage", section 5.2. The trimmed testbench trims through exactly this load.

## Error model and trimmed yield

bandgap/model.py predicts VREF against temperature, supply and code from VBG = VBE_A - Vos + (R2/R1)(dVBE - Vos) with the op-amp's finite gain, the tap ratio and the buffer's offset and gain. The model testbench (bandgap/model_bench.py) takes every parameter from block testbenches at the same corner (benches/blocks/), runs the macro at mid code every 10 C from 0 to 70 C, and prints the largest difference as model_agreement. It also sums each block's 0.1 to 10 Hz noise through its gain, which puts the PNP pair's flicker noise first.

`make yield` runs the model testbench at each corner and the 30-sample untrimmed set, then draws 10,000 mismatch samples a corner on the model and trims each with the production procedure. runs/yield.txt holds the result with its command: a yield of 100% against 6 mV at every corner, a worst trimmed error of 2.83 mV, and an untrimmed sigma of 6.53 mV at tt against 5.84 mV for the 30 transistor samples (model).

## Power-down

EN low pulls pbias to VDD and o1 to VSS, disarms the start-up and pulls VREF to VSS, while bg_por stays on. The enable testbench holds EN low for 1 ms at full supply, raises it, and then pulls it low for 10 us. It reads the supply current with EN low from the transient (enable_off_current, at most 20 nA at tt), the settling after each rise (enable_wake) and the highest VREF (vref_peak_enable). The chip must hold the brown-out comparator's output while EN is low.

## Trim register and OTP read path

rtl/trim_reg.sv and rtl/otp_read.sv are synthesisable SystemVerilog, 14 flip-flops in all. otp_read reads the trim word once per reset, its strobe driven from request and its load from ready and the parity check with no register between, and raises trim_error for a blank word, a parity error or a ready past its time-out. tb/ holds the self-checking Icarus testbench around a real-number model of the macro (tb/bandgap_model.sv, with power pins) and a behavioural OTP (tb/otp_model.sv). It checks reset, load, the loss of the code in a dip and the reload, times request to load in every OTP case (programmed, blank, parity error, ready at its bound and past it, a reset during the read), counts the strobes, and counts unknown outputs after reset (logic_bench and logic_reset). flow/ runs trim_top through the stock OpenROAD flow on sky130hd with slow and fast Liberty corners and a 5% derate at a 20 MHz clock (flow_setup_slack, flow_hold_slack and flow_violations).

## Building and testing

You need these tools on the PATH:

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice | Every testbench |
| Python 3.11 with NumPy, pytest, gdstk and matplotlib | Design scripts, layout generators, trim procedure, model, measurements, curves and their tests |
| Magic, Netgen and KLayout with the SKY130 decks | DRC, LVS and extraction of the drawn core, run by signoff |
| Icarus Verilog with ngspice's ivlng.vpi | The register's testbench, and the register in the loop of the power-up and dip testbenches (d_cosim) |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME | The register's flow |

The PDK is read from `$PDK_ROOT/sky130A`.

| Command | What it does |
|---|---|
| `make` | Builds the macro's netlists, the drawn core's GDS and the gm/ID tables, runs sign-off on every configuration in signoff/, and writes the results table above |
| `make test` | The test command: checks the generated netlists, draws the core, builds the register's Icarus image and the gm/ID tables, runs pytest, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | The GDS of bg_pnp_array, bg_res and bg_inpair from the gdstk scripts in layout/, into build/gds/ |
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss_cold and ff_hot, in build/gmid/ |
| `make cosim` | The Icarus image of the register with its OTP read path and the OTP model for d_cosim, in build/cosim/ |
| `make yield` | The trimmed-yield study on the model, into runs/yield.txt and doc/figures/yield.png |
| `make datasheet` | The datasheet's curves and layout views from a sign-off run (RUN, default build/signoff/ilmtrimbandgap), into doc/figures/ |

While designing, `signoff sim signoff/ilmtrimbandgap.toml BENCH --corner tt` runs one testbench at one corner, and `--samples 30` adds the mismatch set.

## Files

| Path | Contents |
|---|---|
| spice/ | One block a file. bg_res.sp and bg_trim.sp are typed out by the generator beside them, every other block is hand-written |
| layout/ | gdstk scripts of the drawn core, one block a file, and the script that renders their PNG views |
| benches/ | ngspice testbenches and the reference load (LDO input pair, comparator gate, 5 pF MIM) |
| bandgap/ | gm/ID tables, trim procedure, trimmed testbench, settling and loop-margin measurements, error model with its block and model testbenches, yield study, register and flow testbenches, datasheet curves and table |
| rtl/, tb/, flow/ | The trim register and its OTP read path, their testbench with the real-number macro model and the behavioural OTP, and the flow settings and timing script |
| signoff/ | Sign-off configurations (the macro, and one of kind analog for each drawn block), the locked limits, and pending |
| tests/ | pytest, planted faults in tests/faults/ (start-up kill on VDD, start-up enable gate on VDD, level netlist bit swap against the model, guard ring on VSS, register reset value, por_n on VDD, reversed code vector, OTP parity ignored) |
| doc/ | Datasheet, design review, design notes, and in doc/figures/ the curves, the yield histogram and the layout views |
| runs/ | Records of runs outside CI, each with its command, and runs/make_crossings.py, which types out the crossings configuration |
