Crossed corners
===============

The sign-off corners pair slow devices with the low supply and the worst-case
passives, and fast devices with the high supply and the best-case passives.
A user's part can also meet the other pairings, so we ran each block's
shortest bench outside CI at three crossed corners, defined in
``sweeps/crossings.toml`` and run by ``make crossings``:

===========  =======  ======  =====  ========
Corner       Devices  Supply  Temp   Passives
===========  =======  ======  =====  ========
ff_hot_low   ff       1.08 V  85 C   bcs
ss_hot_bcs   ss       1.08 V  85 C   bcs
ff_cold_wcs  ff       1.32 V  -20 C  wcs
===========  =======  ======  =====  ========

ss at -20 C and 1.08 V is the sign-off corner ss_cold. Every run below used
the schematic with the estimated wire loads, at nominal mismatch (no
samples), with signoff 1.6c's ``signoff sim`` on the design as of this page.
The OTA, BIAS and comparator figures were run before the reset-gate level
shifter became a capacitively driven latch, and none of those benches
contains it.

Results
-------

==================================================  ==========  ==========  ===========  ============
Figure (row, limit)                                 ff_hot_low  ss_hot_bcs  ff_cold_wcs  Bench
==================================================  ==========  ==========  ===========  ============
OTA DC gain, least of OTA-A to -D (at least 54 dB)  **52.8**    **53.0**    65.6         ota_ac
OTA-A gain at +-0.2 V of swing                      46.8        45.1        64.9         ota_ac
MDAC loop phase margin (at least 60 deg)            80.9        81.0        82.2         ota_ac
Booster crossover over MDAC loop (at least 1)       1.36        1.33        1.35         ota_ac
BIAS start-up (at most 2 us)                        0.41        0.38        0.32         bias_startup
Comparator offset at nominal, mV                    -3          -2          -2           comparator
Comparator decision delay, ns                       0.33        0.61        0.24         comparator
Stage-2 memory (at most 0.25 mV)                    0.019       0.035       0.007        memory
Power-up distance (at most 15 mV)                   2.2         4.0         4.3          power_up
Stage-1 settling error (at most 0.25 mV)            0.154       **0.429**   0.021        settle
Largest device VGS, VGD or VDS (at most 1.6 V)      1.37        1.37        1.58         device_voltages
Converter                                           not run     not run     not run      converter
==================================================  ==========  ==========  ===========  ============

Bold figures miss their limit. The converter has not been run at the
crossed corners yet. The margins of the CMFB, booster and vcn
buffer loops hold with room at all three (81 deg or more).

OTA gain with best-case resistors at 1.08 V
   Both failing corners are hot at 1.08 V with bcs resistors. BIAS is a
   constant-gm reference, so the lower rppd raises every current: OTA-A's
   tail carries 315 uA at ss_hot_bcs against 254 uA at ss_hot, with the
   node voltages within 20 mV of each other. At 1.08 V the PMOS load then
   has only about 0.15 V across it and the output resistance falls with
   the current. Raising vcp would give the load more room, but it takes
   the same room from the P cascode at the high output swing. The case is
   listed in the pending list, not mended.

Settling at ss_hot_bcs
   The settle row misses at ss_hot_bcs (0.429 mV) as it does at ss_hot
   (0.312 mV), the more so with the higher currents of the bcs resistors.
   The crossing runs have ``patience = 3``, because on the shared machine
   the settle runs needed up to three times the bench's 30 minutes.
