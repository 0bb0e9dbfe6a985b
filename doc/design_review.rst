Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation only. Each finding below names the failing case, its severity,
the fix that the design carries, and the test or run that covers it now.
Runs named here are the project's own benches under ``benches/`` and the rows
of ``signoff/mosaic_pipe.toml``. A finding whose test is not built yet says
so and has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - With both input pairs on one N cascode, the shared drains still carry
       stage 2's previous residue when stage 1's summing node is released.
       The idle pair's gate-drain overlap then moves stage 1's residue by
       1.2 to 1.7 mV, about 3 mV at stage 2 against the 0.25 mV memory row,
       and the floating idle source lowers the gain at ss_hot.
     - Each pair has its own N cascode. The idle cascode gate is grounded,
       its source switch is open and its drains are clamped.
     - ``memory`` prints ``shift_mv`` and ``stage1_shift_mv`` (stage 1's
       residue with the previous stage-2 residue at +Vref and at -Vref).
       ``ota_ac`` prints ``gain_a_db`` with the idle pair in place and
       ``gain_a_noidle_db`` without it. The planted fault
       ``shared_cascode`` puts both pairs on pair a's boosted cascodes and must
       fail ``memory``, which now holds at every corner without it.
   * - R2
     - serious
     - A noiseless transient gives identical codes, so averaging adds
       nothing and each weight is known to a whole count only. A one-count
       error in stage 1's weight is 0.7 to 1.0 LSB RMS against the 0.5 LSB
       agreement row.
     - The flash thresholds step through quarters of the flash step during
       calibration, each level is taken four times, and the first
       conversion after a change of level is dropped.
     - The converter bench prints the measured weights and forced-code sums
       beside the nominal weights. The comparison with the model waits for
       the model (pending). ``tests/backend_tb.sv`` plants fractional
       weights above and below nominal and checks recovery to 0.25 count.
   * - R3
     - serious
     - The first settling budget used a small input pair that fails
       headroom. The pair that headroom needs (about 50/0.5 um, 220 fF)
       gives beta = 0.40 and 1.15 pF of load, and 1.7 mV of error.
     - Re-budgeted: gm of at least 1.45 mS per side at ss_hot and 200 uA of
       tail for OTA-A.
     - ``ota_ac`` prints ``gm_a_ms`` and ``cin_a_ff``. ``settle`` steps the
       residue from -Vref to +Vref. The DC residue sweep to +-0.2 V per side
       prints ``gain_swing_db``.
   * - R4
     - serious
     - Stage 2 multiplies stage 1's settling error on the opposite step by
       its gain, so a design that just meets 0.25 mV of settling shows
       about 0.48 mV of memory.
     - Stage 1 settles a 0.8 V step to 0.1 mV at ss_hot (tau at most 2 ns).
     - ``memory`` prints ``stage1_shift_mv``, stage 1's error at stage 2's
       sampling edge.
   * - R5
     - serious
     - The whole-circuit run was estimated at 25 to 40 CPU-minutes per
       corner, which broke CI's budget.
     - 30 CPU-minutes per corner, the run starts from its operating point,
       the converter bench gets 60 minutes, faults aim at short benches.
     - ``make slice`` times a 10-cycle slice of the converter deck. The CI
       log prints the time of every step.
   * - R6
     - serious
     - Stages 2 to 8 strobing on the early edge inject about 1.6 fC into
       the node that the next stage is sampling (about 0.9 mV at the
       input, nonlinear).
     - Stages 2 to 8 and the flash strobe 0.15 ns after their stage's
       summing-node switch is off. Stage 1 does the same (``sto``), because
       on the early edge its own kick-back reached its sampling capacitors
       while they still tracked.
     - Strobe-delay sweep of stage 3, outside CI (``make strobe-sweep``,
       results in the strobe-delay sweep document). The kick-back error is
       up to 1.3 mV at stage 3 when the strobe comes before the reset
       switch opens, and 0.02 mV or less from 50 ps after. CLKGEN's strobe
       comes 450 ps (tt) and 780 ps (ss_cold) after the early phase falls.
   * - R7
     - moderate
     - Strobe to DAC did not fit at ff_cold, and latch, decode and driver
       add 0.4 to 0.6 ns at ss_cold.
     - Gaps of 1.0 to 1.5 ns, decision and logic within 1.3 ns at ss_cold.
     - Pending: the settle bench will print the strobe-to-DAC delay.
   * - R8
     - moderate
     - With a stage gain of 1.91, a forced step at zero input leaves 36 mV
       of range for offsets and weight errors.
     - Stages 1 and 2 have a gain of 1.86 (Cs/Cf = 12/14).
     - Pending: 30-seed run of the calibration set-up.
   * - R9
     - moderate
     - A full-scale input leaves a residue of exactly Vref, so any offset
       clips the peak.
     - The converter record and SNDR use a -1 dBFS sine.
     - The converter bench uses -1 dBFS. Offset runs wait for the model
       (pending).
   * - R10
     - moderate
     - The headroom table was centred 20 mV off the CMFB level, and the
       VCMI replica left out the switch and selection drops.
     - Re-budgeted window of 0.33 to 0.88 V, replica with both drops.
     - ``ota_ac`` prints ``gain_swing_db`` at +-0.2 V per side.
   * - R11
     - moderate
     - The noise budget left out the pair's capacitance and stages 3 to 8,
       and assumed a 0 dBFS sine.
     - Budget restated, 58 dB stays a printed stretch row.
     - Pending with the model.

Cases from the second review
----------------------------

Two more cases were raised by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R12
     - serious
     - The back end calibrated as soon as reset was released, 30
       conversions or 1.5 us, while BIAS may take up to 2 us and the pump
       and CMFB settle after it. The weights would be measured on unsettled
       OTAs and kept.
     - The back end waits ``SETTLE_CYCLES`` conversions (64, or 3.2 us)
       after reset and after CAL_START before its first forced conversion.
       The converter bench starts from its operating point and sets it to 2.
     - ``tests/backend_tb.sv`` checks the wait. The ``power_up`` bench
       ramps the supply from 0 and holds OTA-A's outputs and the stage 1
       and 2 summing nodes on the edge where the count ends, at every
       corner.
   * - R13
     - serious
     - A converter record at one cycle per record moves the input by
       0.7 mV/ns, which hides signal-dependent sampling delay and a late
       stage-1 strobe. At 9 MHz the same faults are several LSB.
     - The converter record is fixed at bin 29 of 64 (9.0625 MHz) at every
       corner.
     - ``converter`` at every corner.


Corners, drawn core and model
-----------------------------

A second review read the first cut's netlists, CI run and records against
the plan for the corners, the drawn core and the model.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - ``cells/mdac.sp`` chose its switches with ``.if``, which the sign-off netlister drops, so every MDAC carried both switch sets and every first-cut figure came from that circuit.
     - Two MDAC parents with no conditionals, ``mdac_boot`` (bootstrapped switches, stages 1 to 4) and ``mdac_tg`` (transmission gates), over the leaf cells ``mdac_ref``, ``mdac_caps`` and ``mdac_units``. Every row was measured again (Baselines).
     - ``tests/test_cells.py`` fails on any conditional under ``cells/``. LVS of the drawn core in ``signoff/core12.toml``.
   * - S2
     - serious
     - The SNDR row needs the noiseless record within about 0.30 LSB RMS, and no figure showed it.
     - The converter bench prints ``rms_lsb`` and ``sndr_db`` (sine fit) beside ``error_lsb``. Where a corner misses, the error is located stage by stage.
     - ``converter`` at every corner. The record is 0.46 to 0.54 LSB RMS over the corners (open, see the design notes). The 10-cycle slice at ten times tighter reltol is the ``slice`` make target.
   * - S3
     - serious
     - The memory and settling remedies aimed at causes that the figures ruled out, and the settle reference stretched every low phase, so it did not share the measured phase's history.
     - The settle reference stretches only the measured phase. The benches set the amplification phase to exactly 22 ns, and memory is taken in steady state (sample 7). The causes found are in the design notes.
     - ``settle`` prints the error at +0.39 V, -0.39 V and zero, ``dac_delay_ns`` and ``strobe_to_dac_ns``. ``memory`` prints ``cascode_gate_ns``. ``ota_ac`` prints the booster crossover against the MDAC loop and the second pole. Settling at ss_hot is open (0.312 mV).
   * - S4
     - serious
     - Coupling from stage 1's summing node to the OTA outputs, the ga1 booster gates and MDAC2's bottom plates carries the previous residue into stage 1.
     - Summing nodes in a grounded shield, crossed only at right angles on non-adjacent layers.
     - ``signoff/core12.toml`` prints the extracted differential couplings of x1p and x1n and holds them to 0.015 fF (0 fF drawn). Memory on the extracted core at ss_cold did not finish in 30 minutes, and with the drawn wiring as loads to ground it gives 2.17 mV (open).
   * - S5
     - serious
     - With noise, each calibrated weight from 4 conversions a level adds about 3.4e-8 V2, which leaves the SNDR row at 55.8 to 56.1 dB at 85 C.
     - The model's calibration averages 32 conversions a level (CAL_AVG = 5). The transistor record keeps CAL_AVG = 2.
     - model_sndr, not written yet.
   * - S6
     - serious
     - CI took about 255 CPU-minutes, about 130 minutes on a 2-core machine.
     - Settle and memory run on the stage 1-2 core with its clock, comparators and stage 3 as load. Each bench's ``minutes`` is its budget.
     - ``scripts/cpu_account.py`` prints each bench's CPU time and the total at the end of the CI log. The converter still takes 22 to 27 minutes a corner, and CI 250 CPU-minutes, so CI is over its budget (open, in the pending list).
   * - S7
     - serious
     - The converter deck stopped with a time step too small in most runs, 0.7 to 2.5 ns after a clock edge.
     - chgtol at 1e-14: at 1e-13 the truncation-error test ignored every node under about 100 fF, so single steps crossed the comparators' regeneration (design notes). Step guards (``sim/stepguard.va``) hold the step under 10 ps while a latch or level shifter decides, so the rest of the circuit keeps ngspice's usual trtol.
     - ``converter`` runs to its end at every corner. The crossings (``make crossings``) and the input and duty-cycle runs (``make inputs``) are outside CI, and the converter has not been run in either yet.
   * - S8
     - moderate
     - Model agreement allows about 11 codes one count apart in 64, and flash kick-back and OTA-A's gain at swing can flip 10 to 14.
     - The model takes the flash thresholds in place and each OTA's static transfer.
     - model_rms_lsb, not written yet.
   * - S9
     - moderate
     - BIAS's 10 pF vcn capacitor was one 81 x 81 um MIM, over the kit's 5625 um2.
     - Two 57 x 57 um MIM capacitors.
     - DRC of the drawn BIAS and of the core in ``signoff/core12.toml``.
   * - S10
     - moderate
     - The schematics carried no wire loads.
     - Estimated wire loads (``cw`` capacitors) in core12, stages34, stages_tg, front and pipeline, to be removed inside the drawn core.
     - Every row was measured with them (Baselines).
   * - S11
     - serious
     - The reset-gate level shifter's PMOS saw all of VPUMP, 1.93 V at ff_cold against the kit's 1.6 V.
     - A capacitively driven latch with clamps and cascodes.
     - ``device_voltages`` at every corner, 1.58 V at ff_cold.
   * - S12
     - moderate
     - On slow devices at 1.32 V and -20 C the boot capacitor's bottom plate falls 0.34 V below VSSA at turn-on, taking xmup to 1.644 V.
     - None yet: three wider-xmdis attempts worsened the record at tt.
     - ``device_voltages_slow_high`` (pending).
