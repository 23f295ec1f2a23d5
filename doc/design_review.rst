Design review
=============

The plan was read against the requirements by reviewers who had no part in it. Each finding below is a failing case that they worked through. The table gives the fix that the design carries and the test or run that covers it, with its result so far. Results come from the schematic (transistor-level SPICE of every block). Corner results name the corner as tt, ss_cold or ff_hot. Where a run has not been made, the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A Miller capacitor from VBG back to o1 is positive feedback, because o1 to VBG does not invert. The loop gets right-half-plane poles near 7 kHz at tt.
     - high
     - Two MIM capacitors of 32 by 32 um (about 4 pF) across M6, from o1 to pbias.
     - core_loop at every corner: 65.2, 67.3 and 63.5 degrees at tt, ss_cold and ff_hot, and 64.1 to 66.9 degrees at five crossings. The powerup_fast waveforms of every corner settle without ringing, but VREF overshoots to 0.76 to 0.93 V on the way up (design note "VREF overshoot at power-up"). The overshoot check against a small supply step was not run.
   * - 2
     - A voltage or inductor break between vbg_drive (a current output) and vbg reads the loop gain far too high and loses the VBG pole.
     - medium
     - Tian's double injection at the junction, for both loops, computed by bandgap/loop.py.
     - tests/test_loop.py checks a two-pole loop with a closed-form margin and the Tian combination on a synthetic network. The buffer loop agreed with an ordinary loop break within 0.1 degree at tt.
   * - 3
     - A single kill NMOS lets the start-up go at 0.35 to 0.48 V of VBG, where an opposing op-amp offset can park the core at VREF of about 0.2 V.
     - high
     - The kill NMOS sits on a diode-connected NMOS, so it needs one more VGS. An arm inverter and a current-limited sense driver give the injector a full-swing gate.
     - startup_release: release between 0.75 and 0.99 V at every corner and both supply limits. core_push: VA - VB of at least 17.0 mV over VBG of 0.7 to 1.0 V. powerup_offset: a 3 mV opposing offset still settles in 1.04 ms or less at every corner. powerup_slow, supply_dip and powerup_offset over 30 mismatch samples at ss_cold all settle (recorded in runs/).
   * - 4
     - A gate-grounded long PMOS pull-up carries 0.5 to 1.3 uA once the core is up, so the supply current row fails.
     - high
     - Pull-up of two PMOS of W=0.42 L=4 with their gates on VBG.
     - powerup_fast: 447 nA at tt. startup_idle: 0.02, 0.005 and 1.7 nA at tt, ss_cold and ff_hot.
   * - 5
     - Settling judged against VREF's own end value passes a parked or dead reference.
     - medium
     - The ramp target must lie in the function_corners window, the dip target is VREF before the dip, and the core check (drop across R2a above 0.45 V, sense below 0.1 V) must pass, or the run length is printed.
     - tests/test_settle.py covers a known answer, an end 20 mV off its window, a failed core check and missing or garbled files. With the first compensation the run with a start-up that never re-arms passed, because the core then started without the start-up in the kit's models (design note "Core starts without its start-up in the models"). With the compensation grounded at o1 it reads 4 ms, the length of the run, at every corner (faults run of the main configuration).
   * - 6
     - A fault where the kill never releases cannot fail startup_10us.
     - medium
     - The kill gate is wired to VDD in tests/faults/startup_kill_on_vdd.patch.
     - With the first compensation the patch did not fail startup_10us, because the core started without the start-up, and it was a listed miss. With the compensation grounded at o1 it fails startup_10us at every corner (4 ms, the run's length), and a second entry with the same patch fails startup_ratio_low at every corner (faults run of the main configuration).
   * - 7
     - A register reset value of 33 cannot fail logic_reset.
     - medium
     - Aim the register fault at logic_bench.
     - tests/faults/trim_reg_reset_off.patch (reset value 33) fails logic_bench with 8 failures, and logic_reset stays at 0 unknowns, as the finding expects.
   * - 8
     - The offset gain at VREF is 6.5, not the 5.5 of R2/R1 alone.
     - medium
     - Input pair of 110 um2 a side and mirror of 60 um2 a side.
     - powerup_offset: 3 mV of offset moves VREF by 19.4 mV at tt, a gain of 6.5. untrimmed: sigma 5.84 mV over the 30 samples at tt. The model's offset gain at VREF is 6.5 and its untrimmed sigma at tt is 6.53 mV (runs/yield.txt, model).
   * - 9
     - The op-amp biases itself from its own output, so alone on a testbench every current level is a solution.
     - medium
     - Block testbenches close the op-amp around a replica of the core's load.
     - The model testbench drives the op-amp into the Thevenin equivalent of the core and ladder at their working point and closes the loop with the core's own feedback factor. Its offset reads -0.012 to -0.036 mV at tt over 0 to 70 C and the three supplies, and model_agreement is 0.0012 to 0.0019 mV at the three corners (CI run of commit adb1f6c). tests/faults/trim_bits_swapped.patch, which swaps the two top TRIM bits in the macro's level netlist, fails it by 25.4 to 25.5 mV.
   * - 10
     - Trim search and nine points as transients would cost about 250 core-minutes.
     - medium
     - bandgap/trimmed.py drives one ngspice session a sample over a pipe and reads DC operating points, checking the core at each.
     - trimmed: 90 runs at three corners; the wall time of the whole CI run is in runs/.
   * - 11
     - PNP saturation-current mismatch and the buffer's gain drift change with temperature and were missing from the trimmed budget.
     - low
     - Both terms go into the model.
     - trimmed at every corner over 30 samples on transistors. The model draws the PNP saturation current with its temperature exponent and the buffer's offset and gain at each temperature and supply, and make yield reads a worst trimmed error of 2.83 mV over 30,000 draws (runs/yield.txt, model).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The tester's own load shifts VREF through the buffer's 1 MOhm output resistance, so parts are trimmed to the wrong code.
     - high
     - The measuring path may load VREF with at most 0.1 nA DC (bandgap.trim.TESTER_MAX_LOAD_A), and the trimmed testbench trims through exactly that load and reads the nine points without it.
     - tester_load_shift: VREF moves by the tester load at the trim point, row of at most 0.3 mV at every corner over 30 samples. tests/test_trim.py shows that a 10 MOhm meter makes a centred part untrimmable.
   * - 2
     - No testbench checks the release voltage, and the start-up rows run without op-amp offset.
     - high
     - Rows on the release voltage and on a power-up with 3 mV of opposing offset.
     - startup_release_low, startup_release_high and startup_offset, see finding 3 of the first review.
   * - 3
     - The supply dip erases the trim register, but supply_dip holds the code with sources.
     - high
     - The register needs a reset that does not depend on VREF, asserted whenever VDD falls below retention, and a code reload that lets VREF settle within 2 ms.
     - bg_por senses VDD alone, trim_reg raises request after each reset, and supply_dip runs both in the loop. See the review of the register below.

Review of the built circuit
---------------------------

The first transistor-level circuit was read as a circuit, from its netlists, figures and waveforms. Results below come from the schematic with the drawn core extracted (bg_pnp_array, bg_res and bg_inpair), at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The Miller capacitor from o1 to pbias drags o1 with the supply, because pbias follows VDD through its diode. PSRR at 1 kHz is 6.8 to 10.7 dB, and VREF peaks at 0.93 V after a 10 us ramp, 0.74 V during a 1 ms ramp and 0.85 V on recovery from a dip.
     - high
     - About 5 pF from o1 to ground (two MIM units of 35 by 35 um). pbias then carries only gate capacitance to VDD and follows the supply.
     - psrr: 43.2, 41.5 and 44.5 dB at tt, ss_cold and ff_hot. vref_peak_fast, vref_peak_slow, vref_peak_dip and vref_peak_offset hold the highest VREF at 0.630 V at every corner: 0.617 V at most (supply_dip at ff_hot). core_loop: 61.5, 62.7 and 60.9 degrees. Settling within 1.41 ms at every corner.
   * - 2
     - Cascode compensation in its usual connection, from VBG into a cascode in the o1 branch, is positive feedback, because o1 to VBG does not invert.
     - medium
     - Not used. The capacitor at o1 is grounded.
     - core_loop at every corner (finding 1).
   * - 3
     - The trimmed testbench reads 0, 27 and 70 C only, while the vertex of the residual curvature moves from about 10 C at ff to 40 C at ss.
     - medium
     - bandgap/trimmed.py reads every 10 C from 0 to 70 C at 1.6, 1.8 and 1.95 V.
     - trimmed over 30 samples at every corner. The results are in the README table.
   * - 4
     - The start-up row holds only 100 nA or more, while the injection must be two to three times the branch current. The first start-up gave 2.34 to 5.79 times.
     - medium
     - Rows on the ratio of injected current to branch current at both supply limits. The sense current is now VDD less one VGS across six R1 units.
     - startup_ratio_low: at least 2.03 (ss_cold), met. startup_ratio_high: 3.58 at ff_hot and 1.95 V, missed after three designs and a fourth, and met by the fifth design (design note "Start-up injection and its hand-over to the loop", and finding 20 below).
   * - 5
     - The first lines of the start-up fault patch claim that startup_10us fails, which the runs do not show.
     - low
     - The patch header names the rows that catch it, startup_ratio_low and startup_10us.
     - Both fault entries: startup_ratio_low reads 0.00006 to 0.00009 and startup_10us 4 ms at every corner with the patch (faults run of the main configuration).
   * - 6
     - The noise figure of 1.09 mVpp against 30 uVpp has no numeric bound.
     - low
     - Bound worked out from the PNP flicker coefficients (design note "Output noise far above the stretch goal").
     - noise at every corner, printed as a missed stretch row.
   * - 7
     - opamp_gmid reads the input pair by device name, which extraction renumbers.
     - medium
     - The bench biases a second, drawn bg_inpair at the running op-amp's tail current and input level and reads gm from swept sources.
     - opamp_weak_inversion: at least 21.4 per volt at every corner, with the pair at 24.1 to 27.5 and the mirror at 22.3 to 28.0.

Review of the compensation change
---------------------------------

The move of the compensation capacitor was read before simulation by a separate reader, who got only the requirements, the plan and the proposed netlist, and who checked it by hand and against single-device sweeps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - With 8 pF at o1, a 1 ms ramp at ss_cold with 3 mV of offset against the start leaves o1 charging from about 5 nA of steered tail current once the tail has headroom near 1.45 V. Settling was estimated at 1.82 ms, or 2.05 ms with 20% less current.
     - medium
     - 5 pF instead of 8 pF.
     - powerup_offset at ss_cold: 1.41 ms. core_loop stays above 60 degrees at every corner.
   * - 2
     - PSRR at ss_cold was estimated at 41.1 dB with 8 pF, only just above the stretch goal, because M6's drain conductance puts the ripple into VBG through the output mirror.
     - low
     - 5 pF raises the loop gain at 1 kHz. A longer M6 would gain up to about 6 dB and was not needed.
     - psrr at ss_cold: 41.5 dB. The mismatch set at ss_cold was not run.
   * - 3
     - A bench loading the plain ss and ff corners would simulate nominal resistors and capacitors, so ss_cold with high passives would be 0.2 ms optimistic.
     - low
     - None needed. signoff loads the resistor and capacitor sets that each corner names.
     - res_ratio on the extracted bg_res reads R1 as 584.8, 635.9 and 528.3 kOhm at tt, ss_cold and ff_hot.

Review of the register, its reset and its reload
-------------------------------------------------

The plan for the trim register, the power-on reset and the reload was read against the requirements by a separate reader before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The Icarus register in supply_dip has no supply, so it keeps its code through the dip. A power-on reset that never fires, or one whose output follows VDD, passes startup_dip. A release between 1.6 and 1.8 V at ss_cold would hold the register in reset for ever at 1.6 V.
     - high
     - The register's supply model (tb/trim_reg_supply.sv) reads VDD through bridges of its own, scrambles the code and clears request below 0.5 V, and honours clock and reset only above 1.0 V. bg_por trips above retention and releases below 1.6 V at every corner.
     - tests/faults/por_n_on_vdd.patch (the output NOR's pull-downs on vdd, so por_n is only ever pulled towards VDD) fails startup_dip at tt and ff_hot, 4 ms against at most 2. At ss_cold por_n still sits about one threshold below VDD near 1 V, reads as a reset, and the row is met at 0.21 ms. por_trip, por_release and por_release_working hold the trip above 0.5 V and the release between 1.0 and 1.6 V. They read a trip of 1.04 to 1.28 V and a release of 1.11 to 1.34 V at the three corners (CI run of commit adb1f6c, schematic bg_por).
   * - 2
     - After every power-up and dip the register starts at 32, and VREF is inside 1% only once the controller has loaded the code. A slow controller would miss 2 ms unseen.
     - medium
     - A maximum request-to-load time of 122 us, four periods of a 32.768 kHz clock, in the port table and the datasheet. The testbench's controller answers at exactly that time.
     - startup_10us_reg and startup_1ms_reg run both ramps with bg_por and trim_reg in the loop and code 13: 0.24 to 0.58 ms and 0.81 to 1.36 ms over the corners. startup_dip: 0.20 to 0.24 ms (CI run of commit adb1f6c, extracted core).
   * - 3
     - supply_dip takes its target from VREF before the dip, so a load that never takes leaves 32 before and after and passes.
     - medium
     - The testbench fails unless the register reads the loaded code before the dip and at the end, and VREF before the dip lies within one step of that code's DC value, which the same run reads with the code from sources for its last 0.5 ms.
     - supply_dip itself, and tests/faults/cosim_code_reversed.patch, which feeds the controller's code into d_cosim in reversed bit order: the register loads 44 instead of 13 and startup_dip fails, 4 ms at every corner (CI run of commit adb1f6c). tests/test_settle.py covers a register that never took, before the dip and at the end, and VREF 1.7 and 2.0 mV from the code's value.

Review of the fifth start-up, the enable pin, the OTP read path and the drawn macro
----------------------------------------------------------------------------------

The built circuit was read again, with the start-up's node waveforms after a 10 us ramp at tt, which showed 59 fire-release cycles while o1 charged at about 6 nA into 5 pF. A separate reader then hunted faults in the plan for the fifth start-up, the enable pin, the OTP read path and the drawn macro. Findings are numbered on from the plan's own review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 17
     - While the injector sinks r branch currents' worth from pbias, the loop holds VA = VB with M6 at (3.06 - r)/3.06 of its current. Any abrupt release steps the output down, VBG falls and the start-up fires again.
     - high
     - The injector mirrors the PTAT copy less what a replica of M6 takes from the sense diode, so the pbias diode current holds while M6 comes up. The VBG kill limits VBG softly and gets its own copy.
     - Every power-up, dip and enable testbench prints startup_releases and vbg_after_release_v. The rows startup_releases_fast, _slow, _dip, _offset and _enable read one release at every corner (CI run of commit 72a58ea) and over 30 samples at ss_cold and ff_hot (runs/startup_mismatch.txt). At the five crossings the 10 us ramp at ss_hot_high fires twice, because the reference's mirror line still lies low for tens of microseconds after its start flag clears, and every other crossing fires once (runs/crossings.txt).
   * - 18
     - Drawing bg_startup and bg_opstage renumbers the devices that powerup_fast and opamp_gmid read by name.
     - high
     - startup_idle comes from a second bg_startup on its own supply with VBG, pbias, o1 and both PTAT lines held at the running macro's (benches/startup_replica.sp). gm/ID comes from a second bg_opstage held at the running o1, pbias, tail and VBG, stepped by 1 mV.
     - No bench reads a device of bg_startup or bg_opstage by name. startup_idle reads 6.2, 5.0 and 8.2 nA and opamp_weak_inversion 22.3, 22.6 and 21.4 per volt at tt, ss_cold and ff_hot (CI run of commit 72a58ea, schematic with the extracted core), the same gm/ID as the named devices gave before. Both blocks are still schematics, so the run with them drawn has not been made.
   * - 19
     - A fault patch on a schematic no longer reaches a bench once that block is simulated from its GDS.
     - high
     - A fault in a drawn block patches its layout script too, and its entry rebuilds the layout.
     - Not run yet. The start-up and power-on reset are still schematics, and their faults patch the schematic only. Both start-up faults are rewritten for the fifth design and caught in the CI run of commit 72a58ea: startup_kill_on_vdd fails startup_10us and startup_ratio_low, startup_enable_on_vdd fails enable_off_current (77 nA against 20 at tt in a run of the patched copy).
   * - 20
     - With the fourth design's small devices, mismatch alone spreads the injection ratio by about 12% sigma.
     - medium
     - The reference devices of bg_por at 72 um2, every L=4 device of bg_por scaled with them, the copy one unit of the reference's PMOS, the sense diode and injector of W=4 L=8 units.
     - startup_ratio_low and startup_ratio_high with 30 samples at every corner: 2.17 to 2.70 over 90 samples (CI run of commit 72a58ea), and 2.11 to 2.73 over 30 samples at each of the five crossings (runs/crossings.txt).
   * - 21
     - A registered OTP read takes four periods of 32.768 kHz, past 122 us, and a ready that never comes leaves mid code with no flag.
     - medium
     - otp_read drives the strobe from request and load from ready and the parity check with no register between, and raises trim_error when ready does not come within two periods.
     - logic_bench times request to load in every OTP case: 61.0 us with a one-period OTP, 91.6 us with ready at its bound of two periods, and trim_error at 91.6 us with ready past it. It fails past 122 us.
   * - 22
     - A blank or corrupt word never loads, so an OTP read that answers every request re-reads the OTP for the life of the part.
     - low
     - A done flag that only por_n clears.
     - logic_bench counts one strobe in the blank and parity cases, still one after a direct load by the controller, and one per reset when a reset falls during the read. tests/faults/otp_parity_ignored.patch, which ignores the parity bit, fails logic_bench with 4 failures.
   * - 23
     - Listing the drawn top hides the leaves' layouts, so the model and trimmed benches would drop to schematic leaves, and the loop benches must break joins that are metal in the top.
     - low
     - The model and trimmed benches instantiate the listed macro, the loop benches stay on the levels.
     - Not run yet, because the top cell is not drawn (signoff/pending).
   * - 24
     - The first work order held the fifth start-up, the enable pin and five layouts, three of them waiting on the start-up.
     - low
     - Split into the start-up, enable pin, op-amp stage and OTP read path first, every leaf drawn second, the top cell third.
     - The first part is built. The leaves and the top cell stand in signoff/pending.
   * - 25
     - Over 100 samples a corner the trimmed bench gave up on one DC point in about 1% of samples at ss_cold and ff_hot, and read 1000 mV for a sample whose transient settles within 0.5 mV of 0.600 V.
     - medium
     - When the four tries at an operating point fail, bandgap/trimmed.py settles a 1 ms transient from the last good point with the new temperature, supply and code, and solves the operating point again from its end, twice at most. Every check applies to the final point, and a point that still fails fails its sample.
     - trimmed with 100 samples at ss_cold and ff_hot on the netlists before the fifth start-up: 2 and 1 samples at 1000 mV before the fix, none after, worst 1.87 and 2.09 mV (design note "Operating points that are not equilibria"). On the current netlists, 100 samples a corner: no sample at 1000 mV, seven points in seven samples solved again from a settled transient, worst trimmed error 2.26, 2.00 and 2.29 mV and tester shift at most 0.187 mV at tt, ss_cold and ff_hot (runs/trimmed_100.txt).

Review of the built fifth start-up, the enable pin and the OTP read path
------------------------------------------------------------------------

The landing was read as a circuit, from its netlists, its figures at the corners, the crossings and the mismatch set, and its node waveforms in a 10 us ramp, the enable sequence, a 200 ms supply ramp and supply steps and dips. Findings 26 to 30 come from those runs, 31 onward from a separate reader of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 26
     - The loop winds up while the supply is low. In a dip to 1.2 V the output PMOS drops into triode, o1 rises by 37 mV, and when VDD returns VREF runs to 0.727 V against 0.567 V at ff_hot. A deep dip leaves o1 at its working value and VREF overshoots by up to 0.636 V over 30 samples. A supply step inside the range moves VREF from 0.563 to 0.633 V at ff_hot, because the output mirror's current follows its drain voltage, and the worst PSRR is 13 to 14 dB.
     - high
     - Anti-windup in bg_opstage: a headroom detector (one output unit from VBG against 1/18 of a unit) opens a switch in the first stage's tail and pulls o1 down through an L=4 stack while the output units lack headroom. The line-step and shallow-dip testbenches and the overshoot and droop rows in every power-up, dip, step and enable testbench. The output mirror's supply dependence on a fast edge is not repaired (design note "Loop windup in a supply dip, and VREF on a supply step").
     - line_step and shallow_dip at every corner, with rows of the project's own on overshoot and droop in every power-up, dip, step and enable testbench, the dip rows also over 30 samples at ff_hot. Missed and in signoff/pending (signoff run of commit 5081a20): line step 5.2 to 5.6%, shallow dip 27.7% at ff_hot and 22 to 32% over 30 samples, deep dip 3.46%. The worst PSRR from 10 Hz to 1 MHz is printed beside the 1 kHz figure (12 to 15 dB). The anti-windup and an edge injector were built and not kept (design note "Loop windup in a supply dip, and VREF on a supply step").
   * - 27
     - The kill's mirror is two minimum-width devices, so its 2:1 margin over the injection copy is about two sigma of their mismatch, and in about one sample in 30 at some skews the push never falls to a tenth.
     - medium
     - Kill mirror of two narrow diodes (W=0.42 L=2) against four wide outputs (W=2.52 L=1), 4.8 to 7.2 times the injection copy.
     - kill_ratio over 30 samples at tt: at least 4.80 against 3 (signoff run of commit 5081a20), and 4.80, 5.58 and 3.91 at least over 30 samples at tt, ss_cold and ff_hot on the same kill (design note "Start-up injection and its hand-over to the loop"). startup_release_low and _high now run 30 samples, as the ratio rows do.
   * - 28
     - The release window holds only nominally: over 30 samples at the skews the release reaches 0.69 V hot and 1.015 V cold.
     - low
     - Kill top device of four W=0.42 L=16 in series, release centred at 0.865 V at tt; the narrow diode's gain against the wide outputs when hot offsets the fall of the two VGS.
     - startup_release_low and startup_release_high over 30 samples at tt: 0.855 to 0.88 V (signoff run of commit 5081a20), and 0.735 to 0.97 V over 30 samples at each of the three corners in the start-up note, and 0.71 to 0.99 V over 30 samples at ss_cold_reslow and ff_hot_reshigh on the kill and copies as built (design note "Start-up injection and its hand-over to the loop").
   * - 29
     - A 10 us ramp fires the start-up twice at the ss_hot_high crossing: the copies carry microamps while the reference's mirror line lies low, VBG runs to 1.9 V and falls to 0.28 V before the second firing.
     - medium
     - bg_por raises a limit flag that opens both copy switches together whenever pb asks for more than about three times the working current or the start flag is above an NMOS threshold, with a capacitor holding it through a fast ramp, so both copies carry at most 3.0 to 3.6 times their working value. The copies are never cut on the reset decision.
     - startup_releases rows at most 1, and the 10 us ramps at ss, 1.95 V and 70 C in rows of their own: one release, VBG at most 1.3 V while firing and at least 0.6 V after (signoff run of commit 5081a20). tests/faults/startup_copy_bound_removed.patch fires the start-up twice there with VBG at 1.58 V.
   * - 30
     - After firing, VBG parks in the release window for 0.25 to 0.45 ms while o1 charges at about 6 nA, and the sense node needs about 0.1 ms to arm after EN rises, so the EN wake takes 0.32 to 0.68 ms.
     - low
     - Sense diode, injector and lift input as W=2 L=4 units (a quarter of the gate area), and a lift of o1 by one sense unit through a 1:3 mirror and an NMOS pass, cut by the kill once it holds VBG. A stronger lift wound the loop up in a 1 ms ramp and is recorded, not kept.
     - wake_enable and wake_10us at most 0.2 ms: missed, 0.20 to 0.34 and 0.23 to 0.36 ms (signoff run of commit 5081a20); three lift designs recorded in the start-up note, in signoff/pending.
   * - 31
     - A reset of o1 and pbias driven by the power-on reset's decision, a latch or a start flag can hold the core dead in a DC operating point.
     - high
     - No reset acts in DC: the power-down lines follow EN alone. benches/op_reset.sp solves the macro at 1.6, 1.8 and 1.95 V from a .nodeset that forces the start flag high.
     - op_reset at 1.6, 1.8 and 1.95 V from the start flag forced high: met at every corner (signoff run of commit 5081a20) and at the five crossings. A supply detector tried for the deep dip left every plain operating point on a dead core once merged with the sixth start-up and was not kept (design note "Supply reset after a deep dip").
   * - 32
     - A kill mirror sized for matching is too slow, because only the 1.3 nA kill copy charges its node, and VBG runs past the window before it engages.
     - high
     - The kill's ratio comes from the diode's narrowness, not from matching area, so its node charges fast.
     - kill_response at most 10 us: 0.47 to 2.28 us at the three corners (signoff run of commit 5081a20).
   * - 33
     - A zero-state restart that resets only o1 and pbias leaves VREF at its held value through the dip, and the buffer then drags it down to the start-up's park level.
     - medium
     - Not built, because the supply detector was not kept (finding 31). The droop rows of every testbench read this case.
     - The droop rows of every testbench. The reset is in signoff/pending (supply_reset).
   * - 34
     - Release-count rows of one cannot fail at the three CI corners, which already fire once.
     - medium
     - The 10 us ramps also run at ss, 1.95 V and 70 C with the slow corner's passives (the ss_hot_high crossing) in rows of their own, and a planted fault removes the copy bound.
     - startup_releases_fast_hot_high and _fast_reg_hot_high with the vbg_firing and vbg_after_release rows beside them: met (signoff run of commit 5081a20); the copy-bound fault flips startup_releases_fast_hot_high.
   * - 35
     - An absolute 0.630 V peak row lets a shallow dip step VREF by 11% from code 13 and still pass.
     - low
     - Overshoot rows against the target of the code loaded at each moment, at most 1% above it.
     - vref_over_shallow_dip and the other overshoot rows: missed for the shallow dip and the deep dip, in signoff/pending (signoff run of commit 5081a20).
   * - 36
     - After a dip with 1 or 10 ms edges bg_por's start flag stays low and POR_N rises at 0.67 to 1.23 V.
     - high
     - A live flag gates the start flag's pull-up.
     - por_dip rows, 1.0 V or more: met.
   * - 37
     - Documents gave request one clk edge early, omitted otp_strobe's pulse as POR_N falls after trim_error, and left the VREF peak figures without their 5 pF load.
     - low
     - Pin tables and datasheet corrected.
     - RTL and benches/loads.sp read.

Open question of the plan
-------------------------

The input pair's VSG at ss_cold was settled by the gm/ID tables (make gmid). At 20 nA a side, pfet_01v8 of W=110 L=1 needs 0.71 V with its well on the common source, against 0.86 V at L=4. With VA of 0.68 V this leaves 0.21 V for the tail at 1.6 V, so the pair uses L=1 and its own well on the tail node.
