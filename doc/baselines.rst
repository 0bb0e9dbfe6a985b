Baselines
=========

Each table below holds the rows of the specification as measured on one
revision of the schematic, so that a change can be judged against the one
before it. Every figure comes from ``signoff sim signoff/mosaic_pipe.toml
BENCH --corner CORNER`` on the named commit, on the schematic, with the
benches of that commit.

First cut and the mended MDAC
-----------------------------

The first cut chose its MDAC switches with a conditional that the sign-off
netlister drops, so every MDAC carried both switch sets. Commit 908c284 split
the MDAC into bootstrapped and transmission-gate cells with no conditional,
drew stages 1 and 2 from 52 unit capacitors each, and moved settle and memory
onto the front end alone (clock, ladder, stages 1 to 4 and their
comparators). The settle bench also changed its reference: it now stretches
only the measured phase, so the reference shares that phase's history, where
the first cut stretched every low phase. Its figures are therefore not
comparable with the first cut's, and the settle and memory rows are given
again at every corner below with the wire loads in.

OTA, BIAS and comparator cells were not touched by the split, so ota_ac,
bias_startup and comparator keep the first cut's figures.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - First cut, tt / ss_hot / ss_cold / ff_cold
     - 908c284, tt / ss_hot / ss_cold / ff_cold
   * - converter, error_lsb
     - at most 3 LSB
     - 1.94 / 2.76 / stops at 0.28 us / 1.69
     - 1.80 / 2.95 / stops at 2.758 us / stops at 2.156 us
   * - converter, rms_lsb and sndr_db (sine fit, noiseless)
     - (0.30 LSB planned)
     - not printed
     - 0.389, 58.3 dB / 0.610, 54.4 dB / none / none
   * - analog_power, power_mw
     - at most 2 mW
     - 0.96 at tt
     - 0.94 at tt
   * - settling, error_mv
     - at most 0.25 mV
     - 0.19 / 0.10 / 0.039 / 0.28
     - 0.37 at tt (new reference)
   * - memory, shift_mv
     - at most 0.25 mV
     - 0.021 / 0.18 / 0.37 / 0.011
     - 0.082 at tt

Calibrated weights at 908c284: stage 1 803 and 804, stage 2 435 and 433
quarter counts at tt (nominal 815 and 439), and 797, 799, 434, 431 at
ss_hot.

Estimated wire loads
--------------------

Commit c342c86 added the estimated wire loads to every schematic (see the
design notes). Settle and memory at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - settle error_mv (limit 0.25)
     - 0.359
     - 0.910
     - 0.069
     - 0.146
   * - settle amp_ns (length of the measured phase)
     - 21.8
     - 20.9
     - 20.8
     - 22.3
   * - settle dac_delay_ns, from the amplification edge
     - 0.134
     - 0.218
     - 0.223
     - 0.089
   * - settle strobe_to_dac_ns
     - 1.48
     - 2.15
     - 2.27
     - 1.07
   * - memory shift_mv (limit 0.25)
     - 0.082
     - 0.028
     - 0.232
     - 0.044
   * - memory stage1_shift_mv
     - 0.032
     - 0.027
     - 0.125
     - 0.008
   * - memory cascode_gate_ns, within 1 mV after a select
     - 21.9
     - 21.7
     - 21.7
     - 21.9
