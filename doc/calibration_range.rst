Calibration range
=================

At start-up the back end forces stage 2's decision to -1 and then +1 with
the input held at VCM, and measures stage 2's step weight from the
difference of the two conversions. This only works if stage 3, which digitises
stage 2's forced residue, stays inside its +-Vref range (0.4 V differential)
with every offset of stages 1 and 2 added. The calibration-range run checks
that margin over mismatch.

``make calibration-range`` runs ``sweeps/calibration_range.sp`` (the stage 1-4
rig of the settle and memory benches, with stage 2's force pins driven as the
back end drives them) over 30 fixed-seed mismatch samples at ss_cold and at
ff_cold. Each run keeps three conversions at each forced level, after four
unforced ones, and prints stage 3's input at each of them and ``inside_mv``,
the smallest distance of those inputs from +-Vref. A positive figure means the
input stayed inside.

Results
-------

The figures come from one ``make calibration-range`` run (signoff 1.6c, the
design as of this page, schematic with the estimated wire loads).

=========  =======  ===================  ====================  ====================
Corner     Samples  Worst inside_mv      Mean inside_mv        Stage 3 input, mV
=========  =======  ===================  ====================  ====================
ss_cold    30       44.0 (sample 16)     55.3                  -354.3 to 356.0
ff_cold    24       44.7 (sample 16)     54.9                  -355.3 to 355.3
=========  =======  ===================  ====================  ====================

The ff_cold run was stopped after sample 24 to free the machine, so samples
25 to 30 there have not been run. Stage 3's input stays at least 44 mV inside
+-Vref in every sample that ran, so the
forced conversions stay inside the range of stages 3 to 8 with room to spare.

An earlier run of the deck with ``trtol = 30`` stopped with a time step too
small on vrefp at 82 ns in 3 of the 30 ss_cold samples. The deck now keeps
ngspice's default trtol, and every sample ran to its end.
