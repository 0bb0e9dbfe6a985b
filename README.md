# mosaic-pipe

mosaic-pipe is a 10-bit, 20 MS/s pipelined ADC hard IP for one I/Q baseband
receive channel, in IHP SG13G2 with sg13_lv devices only (VDDA 1.08 to 1.32 V,
-20 to 85 C, 0.8 Vpp differential full scale). Eight 1.5-bit stages share four
telescopic OTAs in pairs, each OTA with one NMOS input pair and its own N
cascode for each of its two stages, so the idle pair is cut off and carries no
memory of the last sample. Stage 1 samples the pins through bootstrapped
switches with no front sample-and-hold. A SystemVerilog back end aligns the
stage codes, measures the step weights of stages 1 and 2 at start-up, and adds
the codes with the measured weights.

```
 VINP/VINN -> BOOT -> MDAC1 -+   MDAC3 -+   MDAC5 -+   MDAC7 -+
                      MDAC2 -+ OTA-A   MDAC4 -+ OTA-B   MDAC6 -+ OTA-C   MDAC8 -+ OTA-D -> FLASH (2 b)
            sub-ADC 1..8: two StrongARM comparators each, thresholds from LADDER
 CLK -> CLKGEN (p1, p2, early phases, strobes, pair selects)      BIAS -> every OTA, VCMI, VPUMP
 19 raw bits -> BACK END (align, calibrate, correct) -> DOUT[11:0], CAL_BUSY;  FORCE, DITHER -> stages
```

## Input and clock

The converter is meant to take a differential input of any level up to full
scale (0.8 Vpp differential, about VCM = 0.6 V) at any frequency up to
Nyquist (10 MHz at 20 MS/s), from a 50 ohm source, with CLK at 20 MHz and a
duty cycle of 45 to 55 %. The two phases follow CLK's high and low times less
the non-overlap gaps, so a duty cycle off 50 % shortens one amplification
phase. The input must be held at VCM (zero differential) while CAL_BUSY is
high, after reset and after each CAL_START, because the calibration measures
the step weights at zero input. So far only -1 dBFS at 9.0625 MHz
with a 50 % clock has been simulated (the converter bench). `make inputs`
runs the converter near Nyquist at -0.1 dBFS, at -20 dBFS at a low
frequency, and at 45 % and 55 % duty cycle, and those runs are listed as
not made yet in `signoff/pending`.

## Results

Each figure below comes from `signoff sim signoff/mosaic_pipe.toml BENCH
--corner CORNER` (the bench is named in the last column) or from
`signoff/core12.toml`, and the Source column says whether it simulates the
schematic (with estimated wire loads) or reads the drawn core's extraction.
No bench simulates the extracted core yet, and the real-number model is not
written yet, so no figure is from the model. Corners: tt (1.2 V, 27 C),
ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C), ff_cold (1.32 V, -20 C).
Every figure in the table is from the `.ci/run` of revision 35a8322 on a
clean clone. The converter's run times are this machine's; earlier runs of
the same deck on another machine took 40 to 48 minutes a corner.

| Figure (row) | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| Converter error, best-fit gain and offset, 9.0625 MHz at -1 dBFS (converter_typical, converter) | at most 3 LSB | 1.89 | 2.64 | 2.38 | 2.38 | schematic | `converter` |
| Record RMS error, noiseless (plan, no row) | 0.30 LSB | **0.302** | **0.512** | **0.443** | **0.426** | schematic | `converter` |
| Record SNDR, noiseless, sine fit (plan, no row) | | 60.6 | 55.9 | 57.2 | 57.6 | schematic | `converter` |
| Converter run time, ngspice's elapsed minutes, at least its CPU time (plan, no row) | 20 CPU-min | **22.7** | **25.2** | **26.9** | **22.2** | schematic | `converter` |
| Analog power, VDDA and references (analog_power) | at most 2 mW | 1.16 | 1.05 | 0.85 | 1.29 | schematic | `converter` |
| OTA DC gain, least of OTA-A to -D, pair a / b (ota_gain_a, ota_gain_b) | at least 54 dB | 60.9 | 55.5 | **no value** | 64.0 | schematic | `ota_ac` |
| OTA gain at +-0.2 V of swing per side, least of OTA-A to -D (plan, no row) | 48 dB | 59.3 | 48.1 | **no value** | 63.2 | schematic | `ota_ac` |
| MDAC loop phase margin, least of all (ota_phase_margin) | at least 60 deg | 81.7 | 81.9 | **no value** | 81.3 | schematic | `ota_ac` |
| CMFB loop phase margin, least of all (ota_cm_phase_margin) | at least 45 deg | 91.2 | 90.8 | **no value** | 91.6 | schematic | `ota_ac` |
| Booster loop phase margin, least of all (ota_booster_phase_margin) | at least 45 deg | 82.0 | 84.4 | **no value** | 81.0 | schematic | `ota_ac` |
| Booster crossover over MDAC loop crossover, least of all (ota_booster_above_loop) | at least 1 | 1.34 | 1.42 | **no value** | 1.27 | schematic | `ota_ac` |
| Unboosted second pole over booster crossover, least of all (ota_booster_below_pole) | at least 1 | 7.35 | 7.70 | **no value** | 7.13 | schematic | `ota_ac` |
| vcn buffer loop phase margin (vcn_buffer_phase_margin) | at least 45 deg | 88.5 | 90.6 | **no value** | 86.4 | schematic | `ota_ac` |
| OTA-A offset, 3 sigma of 30 seeds, pair a / b (ota_a_offset_pair_a, ota_a_offset_pair_b) | within +-4 mV | -3.98 / 2.97 | | | | schematic | `ota_offset` |
| BIAS start-up, worst of 1 and 100 us ramps (bias_startup) | at most 2 us | 0.18 | 0.47 | 0.85 | 0.23 | schematic | `bias_startup` |
| Stage-1 settling error in 22 ns (settling) | at most 0.25 mV | 0.039 | **0.312** | 0.074 | 0.008 | schematic | `settle` |
| Stage-2 memory of the previous residue (memory) | at most 0.25 mV | 0.039 | 0.121 | 0.188 | 0.041 | schematic | `memory` |
| Power-up, 66th CLK edge after reset at the end of a 1 us ramp: OTA-A's outputs from VCM, stage 1 and 2 summing nodes from VCMI at the end of their reset, largest (power_up_ready) | at most 15 mV | 0.28 | 3.8 | 8.0 | 4.4 | schematic | `power_up` |
| Largest VGS, VGD or VDS of any sg13_lv device in the front end over six full-scale samples of alternating sign (device_voltages) | at most 1.6 V | 1.48 | 1.39 | 1.43 | 1.58 | schematic | `device_voltages` |
| The same on slow devices at 1.32 V and -20 C with wcs passives, in the ss_cold column (device_voltages_slow_high) | at most 1.6 V | | | **1.644** | | schematic | `device_voltages` |
| Comparator offset, 3 sigma of 30 seeds (comparator_offset) | within +-60 mV | 41.5 | 44.7 | 42.4 | 39.8 | schematic | `comparator` |
| Stage 1 summing nodes' differential coupling to residue-carrying nets (summing_node_coupling) | at most 0.015 fF | 0 | | | | layout | `coupling` (core12) |
| Back-end self-check failures, unknown outputs after reset (logic_bench, logic_reset) | 0, 0 | 0, 0 | | | | RTL | `logic` (Icarus) |

Bold figures miss their limit or budget. The power-up figure is the output common mode
that OTA-A's CMFB holds in steady operation: in that run VCMI, VPUMP and stage
1's summing nodes while amplifying moved by less than 0.01 mV over the last 10
cycles before the edge. The comparator and OTA-A offset figures are
the worst side of mean +- 3 sigma. At ss_cold the ota_ac run gives no value
(design notes, "ota_ac without a value at ss_cold"). The coupling comes from a capacitance-only
extraction, which no corner changes. The drawn core's wiring is several times
the estimated wire loads (Design notes, "Drawn wiring against the estimated
wire loads"), so the schematic figures of settle, memory and the
converter are optimistic until the benches run on the extraction. On the
drawn core's extraction, memory and settling fail at tt and at ss_hot. The crossed
corners and the calibration range have documents of their own (Crossed
corners, Calibration range).

Rows that are missed, and every part not built yet, are listed with their
reasons in `signoff/pending`.

## Layout

The stage 1-2 core (OTA-A, its CMFB, BIAS, the six bootstrapped drivers and
both MDACs) is drawn by `layout/core12.tcl` and is 295.4 x 261.2 µm
(77145 µm²). `signoff/core12.toml` checks it and each drawn cell it places
with the kit's DRC deck, LVS in netgen and a capacitance-only extraction, and
holds the extracted differential coupling of the stage 1 summing nodes to
0.015 fF (0 fF drawn). The benches still simulate the core's schematic with
estimated wire loads. See `doc/layout.rst`.

![core12](doc/core12.png)

## Using it

The first two make targets below do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make converter` | builds the back end for ngspice's d_cosim and the step guard, and runs the whole converter at typical (calibration, then the 64-sample record), printing its figures |
| `make slice CORNER=ss_hot` | runs a timed 10-cycle slice of the converter deck; with `RELTOL=1e-4` it runs the same slice at that reltol in a folder of its own, and `make slice-compare CORNER=ss_hot RELTOL=1e-4` then prints the back end's codes of both, sample by sample |
| `make test` | unit tests of the measurement scripts, the back end's Icarus bench, the d_cosim smoke deck, and `signoff run` on every configuration in `signoff/` |
| `make calibration-range` | runs stage 2's forced levels at zero input over 30 mismatch samples at ss_cold and ff_cold and prints stage 3's input range (outside CI, a few CPU-hours) |
| `make crossings` | runs each block's shortest bench and the converter at the crossed corners of `sweeps/crossings.toml` (fast devices hot at 1.08 V, and each device corner against the other end of the passives), outside CI |
| `make inputs` | runs the converter at tt near Nyquist at -0.1 dBFS, at -20 dBFS at a low frequency, and with 45 % and 55 % clock duty cycles, outside CI |
| `make layout` | draws the stage 1-2 core and each of its cells (MDAC unit array, MDAC switch cell and its reference cell, booster, CMFB, BIAS, OTA-A) in Magic into `build/layout/`, one GDS each |
| `python3 scripts/cpu_account.py -- COMMAND` | runs the command, passes its exit status through and ends with its CPU minutes per signoff bench (over corners and samples), for the fault reruns and in total (`cpu: total`) |

`.ci/run` installs what the project uses and runs `make test` under `scripts/cpu_account.py`.

The project needs `signoff`, the sign-off tool of this design environment, with
ngspice 45 (with d_cosim), Icarus Verilog, OpenVAF and the IHP SG13G2 kit under
`$PDK_ROOT`, and Magic and KLayout for `make layout`. Only a `SIGNOFF PASS`
verdict is signed off. Every figure that is not met yet, and every block, bench
or fault that is not built yet, is listed with its reason in `signoff/pending`,
which CI prints.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block, sizes explained beside the devices |
| `benches/` | ngspice decks that the sign-off runs |
| `rtl/` | synthesisable back end |
| `sim/` | the back end's d_cosim wrapper, with its logs, and the time-step guard of the converter decks (Verilog-A, built by OpenVAF) |
| `scripts/` | measurements on the converter record |
| `tests/` | unit tests, the back end's bench, the d_cosim smoke deck, and under `tests/cases/` the synthetic decks that test the bench measurements |
| `sweeps/` | the strobe-delay sweep, the calibration-range run and the crossed corners, outside CI by `make strobe-sweep`, `make calibration-range` and `make crossings` |
| `layout/` | the Magic script that draws the stage 1-2 core, the script that restores the resistor layers that Magic leaves out, and the picture script for the documents |
| `doc/` | block ports, design review, design notes, baselines, strobe-delay sweep, calibration range, crossed corners, layout |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
