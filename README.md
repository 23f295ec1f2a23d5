# ilmtrimbandgap

A trimmed sub-microamp bandgap reference for SKY130 with 1.8 V MOS. It gives VREF = 0.600 V within 1% from 0 to 70 C after one trim at 27 C, runs from a storage capacitor held at 1.6 to 1.95 V, and draws under 0.5 uA at typical. It feeds the LDO error amplifier and the brown-out comparator of an energy-harvesting power-management chip, and ships as a hard macro with its production trim procedure.

The core is a resistor-loaded Kuijk bandgap with an 8:1 pnp_05v5 array and res_high_po resistors at about 93 nA a branch. A two-stage op-amp whose every device runs in weak inversion forces the two core nodes equal. A 12.5 MOhm ladder divides VBG down to 64 taps near 0.6 V, a 6-level NMOS tree picks one from the TRIM code, and a five-transistor OTA buffers the tap onto VREF. The op-amp tail, the buffer tail and the start-up all act on one gate line, pbias, so every current follows the core's and one start-up frees them all from the zero-current state.

```
 VDD ──┬──────────────┬───────────────────┬─────────────────┐
       │              │                   │                 │
   ┌───┴────┐    ┌────┴──────────┐   ┌────┴─────┐      ┌────┴─────┐
   │startup ├─►  │ bg_opamp      │   │ bg_trim  │      │bg_buffer │
   │senses  │pbias (2-stage,    ├─► │ ladder + ├─vtap─►  5T OTA  ├──► VREF 0.600 V
   │VBG     │    │ weak inv.)    │vbg│ 64:1 tree│      │ unity    │   (LDO pair, BOR, 5 pF)
   └───▲────┘    └─▲───────▲─────┘   └────▲─────┘      └──────────┘
       │ vbg kills │ A     │ B            │ TRIM[5:0]
       │     ┌─────┴───────┴─────┐
       └─────┤ bg_res: R2a R2b R1│  Kuijk core
             │ bg_pnp_array 1:8  │  collectors and substrate on VSUB
             └───────────────────┘
 VSS (core ground)                     VSUB (substrate, PNP collectors, p-taps)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.6 to 1.95 V | Storage-capacitor supply |
| VSS | ground | 0 V | Core ground: PNP bases, ladder bottom, NMOS sources |
| VSUB | ground | 0 V | Substrate: PNP collectors, NMOS and resistor bodies |
| t0 to t5 | input | CMOS, VDD rails | Trim code, 32 is mid code, must be driven to a rail at all times |
| VREF | output | 0.600 V | Buffered reference, up to 5 pF and two MOS gates |

VSS and VSUB must be joined outside the macro only.

## Results

<!-- results begin: written by python3 -m bandgap.results, do not edit by hand -->
No sign-off run has written this table yet.
<!-- results end -->

Rows that are not met yet, and parts of the specification that are not built yet, are listed in signoff/pending with their reasons. The noise and PSRR rows are stretch goals and gate nothing.

## Production trim

Trim at 27 C and 1.8 V with `bandgap.trim.trim(measure)`, where `measure(code)` sets the TRIM pins and returns VREF in volts. The procedure reads mid code, computes the code from the nominal step of 1.6 mV, and walks at most two codes toward 0.600 V. It refuses a reading that is not a finite voltage and a part whose code would fall outside 0 to 63.

The buffer's output resistance is about 1 MOhm, so the measuring path must load VREF with no more than 0.1 nA DC, leakage included. A 10 MOhm meter would pull VREF down by tens of millivolts and trim the part to the wrong code. Use a high-impedance buffer or electrometer input, as recommended in "Low-Power Bandgap Design in Practice: From Topology Choice to Avoiding Layout Leakage", section 5.2. The trimmed testbench trims through exactly this load.

## Building and testing

You need these tools on the PATH:

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice | Every testbench |
| Python 3.11 with NumPy and pytest | Design scripts, trim procedure, measurements and their tests |

The PDK is read from `$PDK_ROOT/sky130A`.

| Command | What it does |
|---|---|
| `make` | Builds the macro's netlists and gm/ID tables, runs sign-off on every configuration in signoff/, and writes the results table above |
| `make test` | The test command: checks the generated netlists, builds the gm/ID tables, runs pytest, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss_cold and ff_hot, in build/gmid/ |

While designing, `signoff sim signoff/ilmtrimbandgap.toml BENCH --corner tt` runs one testbench at one corner, and `--samples 30` adds the mismatch set.

## Files

| Path | Contents |
|---|---|
| spice/ | One block a file. bg_res.sp and bg_trim.sp are typed out by the generator beside them, every other block is hand-written |
| benches/ | ngspice testbenches and the reference load (LDO input pair, comparator gate, 5 pF MIM) |
| bandgap/ | gm/ID tables, trim procedure, trimmed testbench, settling and loop-margin measurements |
| signoff/ | Sign-off configuration, the locked limits, and pending |
| tests/ | pytest, planted faults in tests/faults/ |
| doc/ | Design review and design notes |
| runs/ | Records of runs outside CI, each with its command |
