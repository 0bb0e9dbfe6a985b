Design notes
============

Each failure we met while building the first cut is listed here with its
cause and the fix that the design now carries. Where no fix is in yet, the
item also stands in ``signoff/pending``.

Converter
---------

Feedback capacitors of 1e-20 F
   The MDAC first named its capacitor sizes ``sh`` and ``sf``. The kit's
   ``cap_cmim`` keeps an internal parameter ``sf`` (its length unit) and
   ngspice let the parent's value replace it, so every Cf came out at about
   1e-20 F and the stages ran open loop. The sizes are now ``cs_side`` and
   ``cf_side``. Parameter names of a parent cell must not repeat names used
   inside the kit's subcircuits (``sf``, ``a``, ``p``, ``ps``, ``b``).

Reset gates that never opened, then never closed
   The first reset-gate level shifter pulled down to VCMI. Its 0.4 um PMOS
   overpowered the NMOS, whose gate drive is only VDDA - VCMI, so the gate
   stayed high. With weaker PMOS it worked, but every transition dumped charge
   into VCMI, which rose from 0.51 V to 0.76 V within eight cycles and
   stalled the shifters. The shifter then pulled down to VSSA through a
   cascode NMOS whose gate is at VDDA, so VCMI carries no switching current.
   That cascode protects the pull-down only (next note).

Reset-gate level shifter over the device rating
   The shifter's cross-coupled PMOS had source and well on VPUMP, and the
   cascoded pull-downs took their gates and drains to VSSA, so each PMOS saw
   all of VPUMP from gate to source and from drain to source. On the
   device_voltages bench the largest VGS, VGD or VDS in the front end was
   1.93 V at tt, 1.80 V at ss_hot and ss_cold and 2.06 V at ff_cold, always
   on those PMOS, against the 1.6 V that the kit's sg13_lv model cards give
   for each of the three (VGS_MAX, VGD_MAX, VDS_MAX). No bench looked at
   device voltages before, and with the kit's SOA switch off ngspice never
   warns.

   We first put PMOS cascodes with their gates on VCMI between the cross pair
   and the outputs. That keeps every device within VDDA, but the shifter no
   longer switched at ss_cold and 1.08 V in a scratch deck of the shifter
   alone, loaded with stage 1's reset switches. An inner node falls only to
   VCMI + |Vtp| through its cascode, so the cross pair gets VDDA - |Vtp|,
   about 0.5 V, of gate drive against a threshold near 0.5 V, and the
   holding PMOS wins. Moving the cascodes' wells onto their sources and
   widening them did not change that. Adding a 15 fF capacitor on each inner
   node, kicked down from a local inverter of pe, made it switch, but with
   the drawn cell's wiring on those nodes the latch decided slowly, and the
   converter bench at ss_hot stopped at 3.86 us on a time step too small.

   The latch now has no cascodes and is driven by its capacitors alone. Each
   node u, ub has a 25 fF MIM capacitor from an inverter of pe, three times
   the node with its wiring, so an edge moves it by about 0.8 VDDA and the
   cross-coupled PMOS only restore the high side. Without more, the latch
   came out of the DC operating point at ss_cold with ub at -0.65 V, held
   there because its partner kept the restoring PMOS off, and VPUMP sagged
   to 1.1 V for 200 ns. NMOS clamps with their gates at VDDA now hold each
   node above VDDA - Vtn. With their drains on VDDA they pumped VPUMP 0.1 V
   high at ff_cold, so they draw from VPUMP, which the next rising kick pays
   back. The pull-up drives gr through a PMOS cascode whose gate is on VCMI,
   and gr is pulled down through the NMOS cascode at VDDA as before. A
   2 um pull-up lifted gr before the summing nodes had settled and took
   stage 3's reset switch xrsn to 1.62 V from gate to drain at ff_cold, so
   it is 0.7 um. At tt gr now crosses VCMI 0.15 ns after p1e falls (0.14 ns
   before), 0.20 ns ahead of p1, and rises to 1.5 V 0.79 ns after p1e rises
   (0.66 ns before).

   With this shifter power_up at ff_cold stopped at 1.525 us with a time
   step too small on VDDA, where it gave 4.5 mV before. The circuit was
   quiet up to that CLK edge, the run had taken 5 ns steps before it, and
   with steps of at most 0.1 ns the same deck ran through it. At trtol = 20,
   with itl4 = 40 and with maxord = 2 it still stopped there. The deck now
   caps the step at 2 ns, and the ff_cold run ends at 4.40 mV.

   The device_voltages deck first started VPUMP at VDDA + 0.37 V, as the
   settle and memory decks do. At ff with wcs passives (ff_cold_wcs, a
   crossed corner) that start lifted the pump follower's base to 0.63 V, and
   VPUMP stood up to 0.2 V above VCMI + VDDA for some hundred ns. Stage 3's
   reset switch then reached 1.62 V from gate to drain in the first cycle
   kept. A supply ramp never does this (VPUMP - VCMI peaks at 1.33 V in the
   ff_cold power_up run), so the deck now lets the pump start from its
   preset near VDDA. The figures at the sign-off corners moved by about
   0.01 V or less.

   With this shifter the bench gives 1.48 V at tt, 1.39 V at ss_hot,
   1.43 V at ss_cold and 1.58 V at ff_cold. Each is the drain-source voltage
   of a device in a bootstrapped driver: xmup, whose node x undershoots VSSA,
   and at ss_hot and ss_cold the turn-off cascode xmcas. On slow devices at
   1.32 V and -20 C, where the row device_voltages_slow_high runs, xmup
   reaches 1.644 V (open, in the next note).

   The row holds VGS, VGD and VDS. The model cards rate the bulk terminal at
   1.6 V as well, and the reset switches, whose gates sit at VPUMP (1.71 V on
   average at tt) with their channels on, and the bootstrapped switches go
   beyond that from gate to bulk by design. No bench measures bulk voltages.

Bootstrapped driver's bottom plate below VSSA (open)
   On slow devices at 1.32 V and -20 C with the wcs passives, the
   device_voltages deck gives 1.644 V from drain to source in xmup of the
   drivers ba2p and ba2n, which drive 24 um of switch gates, 1.605 V in
   ba1p and ba1n, and 1.590 V from gate to source in xmkick. None of the
   sign-off corners puts slow devices at 1.32 V. At the rising edge of ck
   the top plate gives its charge to the switch gates through xmpass while
   ckb falls. The 2 um xmdis lets go of the bottom plate before g is a
   threshold above it, and xmin, whose gate is g, cannot hold it yet: at the
   deepest point the bottom plate is at -0.34 V, the top plate at 0.92 V, g
   at 0.43 V and ckb at 0.37 V. xmkick takes x down with it, so xmup, just
   off with its source on VDDA, carries VDDA + 0.32 V.

   In copies of the deck with only the boot cell changed, a PMOS cascode
   with its gate on VSSA between xmup and x took xmup off the list but left
   xmkick at 1.603 V, because the plate still fell as far. xmkick at 0.5 um
   let the plate fall further (1.696 V), and xmin at 6 and 8 um gave 1.623
   and 1.609 V. xmdis at 4, 6 and 8 um took x to -0.26, -0.22 and -0.18 V.

   Three attempts went through the converter at the four corners, and each
   was left out because it made the noiseless record at tt worse by more
   than a tenth (0.302 LSB RMS with the 2 um xmdis):

   1. xmdis at 8 um (four fingers of 2 um, same cell outline; DRC, LVS and
      extraction of the core passed). Largest voltage 1.563 V at that
      corner, gate to drain of stage 3's reset switch, with the drivers at
      1.504 V; 1.52 V at ff_cold. Settling at ss_hot 0.304 mV, memory at
      ss_cold 0.165 mV, power_up within 0.1 mV of before. Record 0.368,
      0.450, 0.444 and 0.437 LSB at tt, ss_hot, ss_cold and ff_cold.
   2. xmdis at 6 um: no driver device in the five highest, the largest
      1.562 V. Record 0.340, 0.450, 0.462 and 0.440 LSB.
   3. xmdis at 4 um with xmin at 6 um: the drivers at 1.560 V. Record
      0.407, 0.450, 0.440 and 0.463 LSB.

   Each one took ss_hot's record from 0.512 to 0.450 LSB. At tt the
   calibrated weights of stages 1 and 2 came out one or two counts off
   (stage 1's 805 and 806 in the first attempt against 806 and 807 with the
   2 um xmdis, from forced sums each 4 counts smaller), and the sine-fit
   residue grew most in four samples, with codes from 422 to 598, to 0.76
   to 1.23 LSB. The cell keeps the 2 um xmdis, and the row stands in
   ``signoff/pending`` at 1.644 V.

No DC operating point
   The switched-capacitor CMFB and the charge pump have no DC path, so the
   whole-converter operating point failed or put every OTA at a rail. The
   benches that run the whole converter give ``.ic`` values for every CMFB
   gate, OTA output and VPUMP, and the operating point then converges in
   about two minutes. The power-up behaviour itself is BIAS's own bench and
   the power_up bench, which ramps VDDA from 0 with CLK running and no
   ``.ic`` at all.

Start from the wrong CMFB level
   The first decks started every CMFB gate at 0.7 V. The level that the
   switched-capacitor CMFB settles to is vbp, which is 0.59 V at ss_cold and
   0.90 V at ff_cold, so the OTA outputs started far from VCM and took many
   cycles to recover. The 5-cycle settle bench then measured 129 mV at
   ff_cold and 5.1 mV at ss_hot, and the converter stopped at ss_cold 33 ns
   into the run. The decks now start the CMFB gates at VDDA - 0.45 V and,
   except device_voltages, the pump at VDDA + 0.37 V, within 40 mV of their
   settled values at every corner.

Operating point of CLKGEN at ss_cold
   Stacked NOR inputs leave nodes that no device drives at DC. At ss and
   -20 C their leakage is so small that the matrix became singular and
   ngspice returned NaN. Every deck that runs CLKGEN gives ``rshunt=1e11``,
   which is 65 ms on a 650 fF summing node.

Converter CPU time (open)
   The first 10-cycle slice took 965 s: 9,608 time points at about 100 ms
   each, with gear integration, ``reltol=1e-4`` and a 20 ps step limit.
   With trapezoidal integration, ``reltol=1e-3``, ``vntol=1e-5``,
   ``chgtol=1e-13``, KLU and a 0.5 ns step limit, 12 cycles took 225 s.
   The whole record (111 cycles) now runs on second-order gear integration
   with a 1 ns step limit, because the trapezoidal method failed (below).
   The converter bench with the boosted OTA took 44.6 CPU-minutes at tt,
   43.8 at ss_hot and 42.6 at ff_cold, against the 30 planned. At tt that is
   139,000 Newton iterations at about 19 ms each, and 6,754 of the 30,127
   time points were rejected.
   With ``chgtol=1e-14``, which it needs to run to its end (see the next
   entry), the bench took 62 to 68 CPU-minutes per corner, and with the step
   guards and ``trtol`` 7 it took 40 to 48 (see "Where the converter's
   time goes"), and 22 to 27 on the machine of the ``.ci/run`` of
   revision 35a8322. CI can afford 20 CPU-minutes a corner for it, so the item
   stays open.

Time step too small in the converter
   Some converter runs stopped with "Timestep too small ... cause
   unrecorded" 0.7 to 2.5 ns after a clock edge. We reproduced two stops
   and saved every node over the last 10 ns before each: the converter bench
   at ss_hot, which stopped at 4.05628 us, 1.28 ns after a rising edge, and
   the deck before the wire loads at ff_cold, which stopped at 2.15616 us,
   1.16 ns after a rising edge. At each last point ngspice made 12 or 13
   attempts of 101 Newton iterations (1212 and 1313 in all), from a step of
   60 to 300 ps down to 1e-20 s. At ss_hot the eight even-stage comparators
   were regenerating after ``ste``. At ff_cold the non-overlap gap was
   ending, and ``e1`` was about to flip the reset-gate level shifters of the
   four odd stages, whose cross-coupled loads regenerate like a latch. No node was outside the supplies, none was NaN, and the PSP
   noise nodes sat at 0 V.

   Three facts explain the stops. The truncation-error test allows a
   charge error of reltol times the larger of the charge and chgtol. With
   ``chgtol=1e-13`` that is 1e-16 C on every node under about 100 fF, or
   about 25 mV on a 4 fF latch node, so the test never shortened a step for
   a latch. Steps of 60 to 110 ps then crossed a regeneration whose time
   constant is near 30 ps at ss_hot (the comparators' differential output
   grew 1.44 times in 11.8 ps in a 9-cycle copy of the deck), and Newton had
   to jump the whole decision in one step. Next, the kit's PSP and rppd
   models are compiled Verilog-A. ngspice's source shows that it evaluates
   them at the last Newton iterate and that a rejected step does not
   restore the last accepted solution, so every retry starts from the
   diverged iterate, and smaller steps could not recover. Finally, "cause
   unrecorded" means that a device rather than a node reported
   non-convergence in the last iteration. Neither kit model does so (their
   sources use no limiting), which leaves the adc_bridge, whose inputs
   ngspice limits to 0.1 V or 25 % per iteration. Some comparator output was
   therefore still moving by that much between iterations at a 1e-20 s
   step.

   The same event shows up without a stop. In the full ss_hot run the
   accepted step fell 50 to 300 times (two or three failed attempts in a
   row) 1.28 ns after the rising edge in 21 of the 40 calibration cycles.
   There the back end's dither change at 1.2 ns adds a breakpoint, after
   which ngspice restarts with backward Euler and a step near 10 ps, close
   to the regeneration time constant. A 14-cycle copy of the deck at ss_hot
   has five of these cascades. With ``abstol=1e-12`` it still has five, and
   with ``chgtol=1e-14`` it has none, at 1.86 times the CPU time (455 s
   against 245 s).

   The deck now uses ``chgtol=1e-14``, which is ngspice's default. It keeps
   the two changes made earlier: d_cosim's output delay of 1.2 ns, above the
   1 ns step limit, because d_cosim cannot abandon a time step and an
   earlier answer would cut the analog step short, and ``cshunt=1e-17``.
   The converter bench with the mended deck gave:

   ========  ============  =========  =======  =======  =========  ==================  =========
   Corner    Run           error_lsb  rms_lsb  sndr_db  CPU-min    Points (rejected)   Newton
   ========  ============  =========  =======  =======  =========  ==================  =========
   ss_hot    to the end    2.35       0.486    56.3     63.3       66,911 (17,930)     228,760
   ss_cold   to the end    2.91       0.544    55.5     67.5       70,617 (18,950)     245,635
   ff_cold   to the end    2.11       0.458    57.0     62.2       66,594 (17,760)     225,350
   ========  ============  =========  =======  =======  =========  ==================  =========

   The same bench with ``chgtol=1e-13``, run on the same day, gave at tt
   2.07 LSB (35.9 CPU-minutes, 31,851 points with 7,051 rejected, 130,212
   iterations), at ss_cold 2.89 LSB (36.9, 31,851 with 7,000, 134,308), at
   ff_cold 1.79 LSB (35.4, 31,822 with 7,124, 128,781), and stopped at
   ss_hot at 4.05628 us after 25.5 CPU-minutes. CPU-minutes are user time
   on a machine shared with other runs. The step cascades of the kind above
   went from 21 to none at ss_hot, and one at 1.106 us remains at ss_cold
   (it was there before too). The errors moved by up to 0.3 LSB with the
   tolerance, so ss_cold's 2.91 LSB against its limit of 3 lies within that
   spread.
   The mended deck was not run at tt on those cells. Its runs on the
   present cells are in the next entry.

   Two things we tried did not help the search. A run paused with ``stop
   when`` and resumed does not repeat the original step history, because
   ngspice sets up the analysis again on ``resume``, so options cannot be
   tried at a stop that way. And a 0.8 ns step limit at ff_cold ran to the
   end, which says nothing either way about a stop that moves. We did not
   run the deck without d_cosim, with Sparse instead of KLU or with
   trapezoidal integration after this change.

Where the converter's time goes
   We profiled 10-cycle slices of the converter deck (the first ten cycles
   of calibration, as ``make slice`` runs them) from the time points that
   ``wrdata`` writes and the totals of ``rusage``. At tt the deck took 440
   accepted time points a cycle, with a quarter of all attempts rejected,
   3.4 Newton iterations an attempt and 14 ms an iteration, nine tenths of
   it in the loading of the 1,350 PSP transistors. Five sixths of the points
   sit in the 3 ns after each clock edge, at steps of 12 to 15 ps: the clock
   generator's chain, the phase drivers, the boosters, the level shifters,
   the DAC logic and the comparators switch there one after the other. The
   rest of each half cycle runs at the 1 ns step limit, about 40 points a
   cycle.

   The log gave the cause: "Reducing trtol to 1 for xspice 'A' devices".
   Once a deck holds an XSPICE device, ngspice sets ``trtol`` to 1 instead
   of 7 for the whole circuit, so every truncation-error test is seven times
   tighter than in a purely analog deck. Here the A devices are the bridges
   and d_cosim, which only compare against a threshold or drive a ramp, so
   nothing in them needs the tighter test. Each change below was run on
   the same slice, alone, and is compared by Newton iterations, because the
   CPU time moved by up to 20 % with the load of the machine (312 and 372
   CPU-seconds for two runs of the same iteration count).

   ================================================  =======  ===========  ==================
   Change to the slice                               Corner   Iterations   Accepted (rejected)
   ================================================  =======  ===========  ==================
   none (the deck before this change)                tt       20,163       4,479 (1,518)
   none                                              ss_hot   20,330       4,417 (1,557)
   back end replaced by fixed control levels         tt       19,718       4,384 (1,486)
   bridges ten times slower (100 ps, 1 ns ramps)     tt       20,091       4,458 (1,514)
   clock edges of 1 ns instead of 100 ps             tt       21,969       4,494 (1,576)
   XSPICE input limiting off (``convstep=1e3``)      ss_hot   20,283       4,418 (1,564)
   ``chgtol=1e-13``                                  tt       11,937       2,252 (620)
   ``trtol`` 7 (``set xtrtol=7``)                    ss_hot   11,445       2,157 (650)
   ``trtol`` 7, step guards at 20 ps                 ss_hot   12,834       2,755 (586)
   ``trtol`` 7, guards at 20 ps, 5 ns step limit     ss_hot   12,435       2,548 (591)
   ``trtol`` 7, guards at 20 ps, ``chgtol=1e-13``    ss_hot   13,452       2,229 (367)
   ``trtol`` 7, step guards at 10 ps (the deck now)  ss_hot   15,177       3,597 (610)
   ================================================  =======  ===========  ==================

   The back end, its bridges, the clock's edges with their breakpoints and
   the limiting of the bridges' inputs cost almost nothing. With 1 ns clock
   edges the breakpoints cut the step to 100 ps instead of 10 ps, and the
   slice took 9 % more iterations, as the clock buffer then switches more
   slowly. A 5 ns step limit saved 3 % but would let d_cosim see an input
   inside a step longer than its 1.2 ns delay, so the 1 ns limit stays.

   ``trtol`` 7 alone loosens the test on a latch node under 10 fF about as
   far as ``chgtol=1e-13`` did (an error of 7e-17 C a step against 1e-16 C),
   and that let steps cross the regeneration and stopped the deck (see the
   previous entry). The deck therefore bounds the step where a decision is
   taken and nowhere else. ``sim/stepguard.va`` is a Verilog-A
   module with no current that asks for steps of at most 10 ps while its
   pair is deciding: a comparator latch from the moment its strobe is high
   until its outputs are 0.5 V apart, and a reset-gate level shifter while
   its two nodes are within 0.5 V. All nineteen latches and eight shifters
   have one (``tests/test_converter_guards.py`` checks that every guarded
   node exists inside its cell). The regeneration time constant, from the
   growth of the stage-2 comparator's outputs from 20 to 200 mV, is 17 ps
   at tt, 27 ps at ss_hot and 12 to 13 ps at ff_cold (a slice of this deck).
   A backward-difference step much longer than that cannot follow the
   growth, and the stops began with such steps. At ff_cold the guard's
   10 ps is 0.8 of the time constant, about the ratio that the deck at
   ``trtol`` 1 kept at tt (13 ps steps), and every step of that slice's
   decisions was 10 ps. The guards are active for about 1 ns a cycle and
   give back two fifths of the iterations that ``trtol`` 7 saves.

   The back end now also writes ``codes.log``, the sum that DOUT of every
   sample is taken from, calibration included, so slices can be compared
   before any valid output. ``make slice CORNER=X RELTOL=1e-4`` with
   ``make slice-compare CORNER=X RELTOL=1e-4`` ran the slice at a reltol ten
   times tighter at three corners. At tt and ss_hot its four codes are the
   same as at ``reltol=1e-3`` (23,275 and 25,818 iterations against 13,375
   and 15,177). At ff_cold (23,568 against 12,248) three of the four moved
   by one flash step, 1.16 LSB: sample 0, still in the start-up from the
   initial conditions, and samples 1 and 2, forced conversions at zero input
   whose sums swapped between -2 and +2 quarter counts. ``slice_compare.py``
   fails on that (its limit is a quarter LSB), and the miss stands.

   The converter bench (``signoff sim signoff/mosaic_pipe.toml converter
   --corner CORNER``) with this deck, against the deck before it (``trtol``
   1, no guards) on the same cells, gave:

   ========  ==========  =========  =======  =======  ========  =======  ==================  =======
   Corner    Deck        error_lsb  rms_lsb  sndr_db  power_mw  CPU-min  Points (rejected)   Newton
   ========  ==========  =========  =======  =======  ========  =======  ==================  =======
   tt        this        1.85       0.346    59.4     1.167     42.1     39,072 (5,982)      147,370
   tt        before      2.40       0.451    57.1     1.168     65.7     66,338 (16,978)     223,873
   ss_hot    this        2.40       0.448    57.0     1.054     49.4     46,059 (6,920)      166,933
   ss_hot    before      2.25       0.427    57.5     1.055     66.7     66,515 (17,650)     226,610
   ss_cold   this        2.62       0.473    56.7     0.852     46.6     47,861 (7,573)      180,146
   ss_cold   before      2.86       0.561    55.2     0.853     67.7     70,235 (18,722)     243,925
   ff_cold   this        2.28       0.461    56.9     1.300     36.6     35,787 (6,281)      136,952
   ========  ==========  =========  =======  =======  ========  =======  ==================  =======

   Every run went to its end, and none of them shows a step collapse of the
   kind in the previous entry (a step 50 times shorter than the three before
   it, away from a clock edge). CPU-minutes are user time on a machine
   shared with other runs.

   The deck is about a third faster, still about twice the 20 CPU-minutes a
   corner that CI can afford, and its figures do not stay within 0.05 LSB of
   the deck before it: error_lsb moved by -0.55, +0.15 and -0.23 LSB and
   rms_lsb by -0.105, +0.021 and -0.088 LSB at tt, ss_hot and ss_cold. The
   difference comes from the calibration. Each forced level is the sum of
   four conversions at zero input, whose last residues sit at the flash
   thresholds, so one flash decision that flips moves a sum by 4 quarter
   counts and a step weight by 1. At tt four of the 24 forced conversions
   came out one flash step further from zero with this deck (weights
   806/807 and 436/436 against 805/806 and 435/435), and 56 of the 64
   record codes moved, most by 1 to 3 DOUT counts (a quarter of an LSB
   each) and five by 4 to 6. Reading the record of one run with the
   sampling instants of the other moves error_lsb by less than 0.003 LSB,
   so the difference is in the codes and not in the measurement.

   We have not shown which of the two decks is nearer the converged answer.
   The slices above show that a tighter reltol alone moves such codes by a
   flash step. The deck before was also started at ff_cold, for the
   comparison there, and this deck at ``trtol`` 1 (the guards alone, which
   only shorten steps) at tt, to see how far the figures move with a change
   that loosens nothing. Both runs were stopped from outside after about 45
   CPU-minutes, before their end, and gave no figures.

Converter error at typical, four attempts
   The ``converter`` bench at tt (9.0625 MHz, -1 dBFS, 64 samples after
   calibration) gave, in turn:

   ==========  =========  ==================================================
   Attempt     error_lsb  Change
   ==========  =========  ==================================================
   1           14.0       first whole-circuit record, samples taken at the
                          pin voltage when the reset gate crossed VCMI
   2           5.82       samples taken at the tracking instant (below)
   3           4.17       stage 1 strobed on ``sto``, 6 um reset switches
   4           2.21       boosted N cascodes in every OTA
   ==========  =========  ==================================================

   After attempt 3 the errors came in pairs of about +-3 LSB near the
   stage-2 transitions, because the plain OTA lost gain over the residue
   swing (36 dB at +-0.2 V at tt), and the forced calibration levels sit at
   that swing. With the boosters the swing gain is 59.6 dB at tt and the
   measured weights moved from 770/778 and 426/419 to 804/806 and 436/435
   quarter counts, against nominal 815 and 439.

Stage-1 kick-back at the sampling instant
   Stage 1's comparators first strobed on the early edge, as planned. The
   early edge is also the instant at which the reset gate opens and the
   input is taken, so the StrongARM kick-back reached the sampling
   capacitors through the bootstrapped switch while they were still
   tracking. Stage 1 now strobes on ``sto`` like stages 3, 5 and 7, about
   0.4 ns later at tt, when the summing nodes are open and the sample no
   longer changes.

Error that grew with the input slope
   The converter's first measurement took each sample at the pin voltage
   when the reset gate crossed VCMI. The sampled charge actually follows
   the pin with the RC delay of the source, the bootstrapped switch and
   650 fF, about 0.3 ns, so at 9 MHz the error reached 14 LSB and moved
   with the slope. The script now regresses the difference between pin and
   capacitor voltage against the slope while tracking, and takes the
   sample at the crossing minus that delay (``aperture_ps``).

Record error above 0.30 LSB RMS (open)
   The noiseless 64-sample record must stay within about 0.30 LSB RMS for
   the SNDR row. The step-guarded deck gives 0.35 LSB RMS at tt (59.4 dB) and
   0.45 to 0.47 at the other corners, and the chgtol 1e-14 deck before it
   0.45 at tt (57.1 dB, 2.40 LSB worst). We located the error stage by stage
   in one tt run of the earlier deck that saved every OTA output and the
   clock phases. At each amplification phase's end
   we fitted each stage's residue as gain x input + step x D + offset, with
   stage 1's input taken 60 ps before p1e falls, where the fit is best.

   =====  ========  ==========  =====================  ==================
   Stage  Gain      Step, mV    Fit residual, mV RMS   Residual at input
   =====  ========  ==========  =====================  ==================
   1      1.8519    338.4       0.123                  0.085 LSB
   2      1.8514    338.6       0.082                  0.031 LSB
   3      1.9912    394.3       0.036                  0.007 LSB
   4      1.9906    394.2       0.015                  0.001 LSB
   5      1.9942    394.9       0.084                  0.004 LSB
   6      1.9934    395.0       0.040                  0.001 LSB
   7      1.9841    392.8       0.165                  0.002 LSB
   8      1.9908    394.9       0.099                  0.001 LSB
   =====  ========  ==========  =====================  ==================

   Every stage is linear to well under the target once its own gain and
   step are known, and stage 1 shows no memory of the previous residue (a
   coefficient of -0.0004). Stages 3 to 8 are not calibrated, though, and
   their gains are 0.29 to 0.80 % under 2 (0.44 % at stage 3, where about
   0.03 % is wanted), so each of their decision edges leaves a step in the
   transfer. The steps also correspond to 0.396 V between the references
   instead of 0.4 V, about what the ladder's 36 uA (read in the settle rig)
   drops across each 50 ohm reference source of the bench. We take the uncalibrated gain errors to be the main part of the
   record error, but a reconstruction of the record from these fits has not
   been run. The fix the review names is more gain at swing in OTA-B to -D.

Shared OTA and BIAS
-------------------

DC gain below 54 dB
   The sg13_lv NMOS input pair reaches gm x ro of only 12 to 16 at 50/0.5 um
   and 0.15 to 0.2 V of drain-source voltage, and the N cascode 19 to 28, so
   the plain telescopic stage stopped at 44 to 51 dB over corners, with 26 dB
   left at +-0.2 V of swing at ss_hot. Each N cascode now has a booster, a
   PMOS common-source stage fed from a switched supply taken from vcn, with an
   NMOS sink from vbn. The idle pair's booster supply is cut and its cascode
   gates are pulled to ground as before. The gain is 57.3 to 63.5 dB over
   corners and 48.5 dB at swing at ss_hot.

Booster loop slower than the MDAC loop
   The booster loop must cross over above the MDAC loop (beta x GBW). On the
   first boosted OTA it crossed under it at OTA-A pair b, 0.84 of it at
   ss_cold (86.7 against 103.5 MHz), because the booster's 64 to 80 uS drove
   about 100 fF at the cascode gate, and because the booster sinks, drawn as
   0.5 um fingers, sat 17 mV (tt) to 30 mV (ss_cold) above xref in
   threshold and carried only 58 to 82 % of their mirror ratio. The booster
   is now 12 um wide in 8 fingers and each sink is one 4 um finger, with
   xcns and the replica xcnd in BIAS following the booster current. ota_ac
   now gives the booster crossover 1.29 to 1.34 times the MDAC loop's over
   the four corners, and the row ota_booster_above_loop holds.

OTA-A offset at 3 sigma
   ota_offset at tt over 30 fixed-seed samples gives -3.98 mV at 3 sigma
   about the mean through pair a (sigma 1.26 mV) and 2.97 mV through pair b
   (sigma 0.97 mV), against 4 mV, in the ``.ci/run`` of revision 35a8322.
   Earlier runs gave 4.12 and 4.25 mV through pair a; ``signoff sim`` of
   the bench at revision cb7ac4b, which gave 4.25 mV then, now gives the
   same -3.98 mV, so the move did not come from the circuit: the sign-off
   tool or the kit under it has changed since. Thirty samples fix each
   sigma to about 13 %, so the row holds with little to spare. In a
   separate run we regressed
   each sample's offset on its device thresholds: about 1.0 mV of sigma
   comes from the input pair and 0.3 to 0.6 mV from the PMOS load, whose gm
   equals the pair's (2.0 mS), so its threshold difference enters at nearly
   full weight. A larger input pair, or a load at lower gm/Id, would bring
   it down, and the load's lower gm/Id costs swing window at ss.

Slow cascode gates after a pair change
   During the select overlap the newly selected pair's drains sit near the
   tail voltage, close to the booster's target, so the booster barely
   conducts. The gate slews only once the old pair lets go, and with the
   first 4 um boosters it took 6 to 7 ns to reach 90 % at ss_hot and
   ss_cold, while the tail node collapsed to about 50 mV as the old pair's
   switch opened. The 12 um boosters charge the gate about three times
   faster. The memory bench prints the time from the select until the gate
   is within 1 mV of its final level (cascode_gate_ns), which is 18.6 ns at
   tt, 20.4 at ss_hot, 20.5 at ss_cold and 16.4 at ff_cold. The last
   millivolt follows the recovery of vcn, not the booster.

Settling tail from vcn droop
   At tt the settle error kept falling after 22 ns with a time constant near
   20 ns. Each select charges the new cascode gates from vcn, which dipped
   31 mV and recovered through its buffer, and OTA-A's gain moved from 758 to
   975 as the pair drains followed vcn back up. The vcn buffer now has four
   times the gm (80/0.5 um mirror, 88/1 um tail, both in 16 fingers), and
   the tt settle error fell to 0.039 mV.

Amplification phase at the slow corners
   With the clock's duty cycle fixed, the amplification phase came out at
   only 20.8 to 20.9 ns at ss_hot and ss_cold, because the non-overlap
   delays grow there. The settle and memory benches measure the phase in a
   first 110 ns run and then set the clock's low time so that the phase
   lasts exactly 22 ns at every corner.

Memory measured during start-up
   At ss_cold the memory bench took the shift from the third sample after
   start-up. A run with that phase stretched dropped stage 1's shift from
   0.125 mV to 0.022 mV, so the figure was still settling from start-up and
   not charge kept from the previous residue. The bench now takes sample 7,
   which gave 0.055 mV there.

Operating point of the stage 1-2 rig with KLU
   With KLU the transient's operating point failed at ss_hot, stopping on a
   node of the clock generator. The sparse solver converges by source
   stepping, so settle and memory run without KLU. ota_ac needs gmin = 1e-11
   at ss_cold for the same reason.

Settling at ss_hot (open)
   The settle row asks for 0.25 mV after 22 ns. ss_hot is the only corner
   that misses (0.312 mV with the present reset-gate latch, against 0.039 at
   tt, 0.074 at ss_cold and 0.008 at ff_cold). The attempts so far, each with
   settle at ss_hot and the earlier level shifter:

   ======================================================  ==========  ========================
   Change                                                  Error, mV   Side effect
   ======================================================  ==========  ========================
   wire loads added, first boosters (baseline)             0.91
   12 um boosters, wide-finger sinks, 4x vcn buffer        0.31        kept
   selects overlapping 1.4 ns longer (NAND and RC)         0.40        memory worse
   tail 250 uA, loads 280/0.5 um, P cascodes 500 um        0.25        gain 53.6 dB at ss_hot
   as above, N cascodes at L = 0.4 um                      0.16 (a)
   as above, P cascodes 700/0.5 um                         none (b)    gain 53.5 dB, 25 at swing
   tail 225 uA, N cascodes at L = 0.4 um                   0.31 (a)
   ======================================================  ==========  ========================

   (a) At +0.39 V only, because the run was stopped before the other
   levels. (b) Stopped before its first level, once ota_ac had shown the gain.

   More tail current settles faster, but at 1.08 V it leaves the boosters
   only about 0.15 V of Vsd (their Vsg less the cascode's Vgs), so the gain
   row fails first. The OTA keeps the 200 uA design.

Drawn wiring against the estimated wire loads (open)
   The drawn core carries 3 to 29 times the wire loads that the schematic
   estimated (layout notes, core12 results): 210 and 240 fF on OTA-A's
   outputs against 20, 116 fF on each of ga2p and ga2n against 4, 65 to 76
   fF on each bottom plate against 10 to 20, 105 to 131 fF on the p1 and p2
   lines against 20 to 35. With the drawn totals put into the schematic as
   loads to ground, settle at ss_hot gave -1.70 mV at +0.39 V (against 0.25)
   and memory at ss_cold 2.17 mV (stage 1 0.93 mV, against 0.25). The
   extracted core itself was not simulated to the end: memory on it at
   ss_cold did not finish in 30 minutes, several times the schematic's run
   time. Lumping a coupling to ground overstates some of these loads, but
   the core's routes must come down, and ga2p and ga2n, which cross the
   whole core against a boot capacitor of about 385 fF, come first. The
   benches keep the estimates until then.

ota_ac without a value at ss_cold (open)
   After vcn's 10 pF capacitor was split into two MIM instances, the ota_ac
   deck stopped giving figures at ss_cold. Its operating points at +-0.2 V
   of output swing each start from zero, fail gmin and source stepping and
   fall back to a transient operating point, which lands on a wrong state
   (a negative gain at the low point, 25 mV of offset through pair b), and
   the dB of a negative gain voids the run. The deck and the OTA are
   unchanged and gave figures at ss_cold before, so the convergence is
   fragile rather than the circuit wrong. One instance with m = 2 did not
   converge either. Starting each swing point from the nominal operating
   point is the next step.

Late start-up of vcn at ss_hot
   With vcn as the booster supply, its replica branch first took its
   current from a PMOS source with only about VDDA - 0.85 V across it. On
   the 100 us supply ramp at ss_hot that source sat in triode near 1 V, so
   the cascode current came within 5 % only after 2.53 us. The resistor
   ``xrcn`` now has its own source ``xcnr`` with ample headroom, the booster
   replica ``xcnd`` became a follower above it, and ``lrcn`` was trimmed to
   43.05 to hold vcn within 2.2 mV of its earlier value. The worst start-up
   is 0.86 us at ss_cold. Note that vcn itself is still 24 to 38 mV low at
   92 % of the supply, which no row checks.

Stronger boosters pull vcn down
   Four times the booster current dropped vcn by 90 to 120 mV and left the
   cascode gates at 0.41 V. The vcn buffer and its feed-forward source are
   sized for today's booster current and must grow with it.

Output window at 1.08 V
   PSP saturation voltages are 0.12 to 0.2 V at the ss corners, not the 0.09
   to 0.10 V of the headroom plan, so the N cascode enters triode below about
   0.4 V of output.
   With the boosters the gain at +-0.2 V of swing is 48.3 dB at ss_hot,
   just above the 48 dB of the plan.

N cascode gate droop
   Each pair select charges the newly enabled cascode gates from vcn, 11 to
   13 uA on average, and vcn fell 140 mV. vcn now comes from a buffer with
   10 pF of decoupling.

Pump loading VCMI
   The pump drew 20 uA from its base node, which pulled VCMI down 43 mV at
   ss_cold. The pump now runs from a follower on a second VCMI replica.

CMFB refresh at ss_cold
   PMOS-only switches near 0.55 V barely conduct at ss_cold, so the refresh
   stalled. Every CMFB switch is a transmission gate.

Slow supply ramp
   The vcp branch moved 7 to 12 % for an 8 % supply change, so start-up took
   4 to 5 us on the 100 us ramp. The constant-gm device now has L = 4 um and
   the vcp sink is a long mirror. The worst case is 1.26 us.

Summing nodes above VCMI while amplifying
   A summing node ends its reset on VCMI, but in its amplification phase it
   sits 35 to 48 mV higher in steady operation (stage 1 on the power_up
   bench's 66th edge: 47.9 mV at tt, 47.4 at ss_hot, 35.2 at ss_cold and
   48.2 at ff_cold). We take it to be the charge that the newly selected
   pair's gates give up. The power_up figure therefore takes each summing
   node at the end of its reset, and prints the amplifying level beside it.

Output common mode off VCM in steady operation
   OTA-A's SC CMFB holds the outputs 8.0 mV under VCM at ss_cold, 3.8 mV
   under at ss_hot and 4.4 mV over at ff_cold (0.28 mV at tt), on the
   power_up bench's 66th edge. It is the largest part of the power_up figure
   at every corner.

Comparators and flash
---------------------

Hysteresis of 20 mV
   The NAND load that each StrongARM output saw depended on the stored
   state. Each output now drives the grounded NMOS of its NAND.

Metastable SR latch at the operating point
   The operating point put q and qb at mid-supply. The comparator bench sets
   ``.ic`` on both.

Time step too small on VREFP
   About one run in 40 stopped during a near-metastable decision. The ladder
   now decouples VREFP and VREFN as well as every tap.

Decision delay at ss_cold
   0.90 ns with the decoder load. Wider tail, inputs and latch bring it to
   0.87 ns at the worst seed.

Flash thresholds off by 10 to 14 % (open)
   When the tail falls, every input gate is pulled through Cgs, harder for a
   gate at 0.7 V than at 0.5 V, so the three comparators on one input move it
   by up to 84 mV through a 2 kohm source. The dither steps repeat exactly,
   so they still cancel in the calibration differences.

Back end
--------

Lost registers in synthesis
   Non-blocking writes to single members of a packed struct left 114 of the
   303 flip-flops. The control word is built whole in ``always_comb``.

Reset at time zero in d_cosim
   ngspice sets every input to 0 before the first process runs, so the
   asynchronous reset saw no edge. The wrapper drives a 0.1 ns power-on
   pulse.

Two drivers on one digital node
   A bridge output and a d_cosim output had the same node name, and the bits
   were lost. Node names in the decks are unique per driver.
