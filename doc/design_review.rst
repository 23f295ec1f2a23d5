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
     - tests/test_settle.py covers a known answer, an end 20 mV off its window, a failed core check and missing or garbled files. The run with a start-up that never re-arms passes, because the core starts without the start-up in the kit's models (design note "Core starts without its start-up in the models").
   * - 6
     - A fault where the kill never releases cannot fail startup_10us.
     - medium
     - The kill gate is wired to VDD in tests/faults/startup_kill_on_vdd.patch.
     - The patch does not fail startup_10us, because the core starts without the start-up in the kit's models. It is listed as a miss in signoff/pending. A second entry with the same patch fails startup_inject at every corner.
   * - 7
     - A register reset value of 33 cannot fail logic_reset.
     - medium
     - Aim the register fault at logic_bench.
     - Not built yet: the trim register is listed in signoff/pending.
   * - 8
     - The offset gain at VREF is 6.5, not the 5.5 of R2/R1 alone.
     - medium
     - Input pair of 110 um2 a side and mirror of 60 um2 a side.
     - powerup_offset: 3 mV of offset moves VREF by 19.4 mV at tt, a gain of 6.5. untrimmed: sigma 7.3 mV over the 30 samples at tt. The model test is not built yet.
   * - 9
     - The op-amp biases itself from its own output, so alone on a testbench every current level is a solution.
     - medium
     - Block testbenches close the op-amp around a replica of the core's load.
     - Not built yet: the model and its block testbenches are listed in signoff/pending.
   * - 10
     - Trim search and nine points as transients would cost about 250 core-minutes.
     - medium
     - bandgap/trimmed.py drives one ngspice session a sample over a pipe and reads DC operating points, checking the core at each.
     - trimmed: 90 runs at three corners; the wall time of the whole CI run is in runs/.
   * - 11
     - PNP saturation-current mismatch and the buffer's gain drift change with temperature and were missing from the trimmed budget.
     - low
     - Both terms go into the model.
     - trimmed at every corner over 30 samples on transistors. The model comparison is not built yet.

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
     - Not built yet: the rule stands with the trim register in signoff/pending.

Open question of the plan
-------------------------

The input pair's VSG at ss_cold was settled by the gm/ID tables (make gmid). At 20 nA a side, pfet_01v8 of W=110 L=1 needs 0.71 V with its well on the common source, against 0.86 V at L=4. With VA of 0.68 V this leaves 0.21 V for the tail at 1.6 V, so the pair uses L=1 and its own well on the tail node.
