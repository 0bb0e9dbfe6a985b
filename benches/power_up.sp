* power_up: OTA-A's outputs and summing nodes when the back end's settling count ends, after a supply ramp from 0
.include ../cells/core12.sp
.include ../cells/mdac_boot.sp

* The circuit is the stage 1-2 core (BIAS with its pump, OTA-A with its CMFB,
* the six boosters, both MDACs with their reset paths and capacitors) and
* CLKGEN, every one the real cell. That is the path from a dead supply to the
* first forced conversion: the pump drives the reset gates that take the
* summing nodes to VCMI, the CMFB brings the outputs to VCM, and stage 2 is
* the stage forced first. OTA-B to -D are left out. Stages 3 and 4 with their
* comparators more than doubled the CPU time of a 0.5 us slice, and this run
* already takes about 7 CPU-minutes a corner. They are the same OTA and CMFB
* schematics scaled by k, with every CMFB capacitor scaled alike, so their
* common mode should converge per cycle as OTA-A's does, from the same BIAS.
* What they load BIAS with is kept below as stand-ins.
*
* No node has an .ic. The run starts from the operating point with every
* source at 0.

.param tramp=1u tper=50n tfirst=25n

* The back end leaves SETTLE on the 66th rising CLK edge after RST_N rises
* (rtl/backend.sv): two edges in the reset synchronizer, then settle_count
* counts 63 edges, and on edge 66 the state moves to CALIBRATE. The first
* forced control word is registered on edge 67 and reaches stage 2 after
* edge 68. RST_N rises at the end of the ramp, half a period before edge 1,
* so edge 66 is at 4.275 us. RST_N itself drives nothing here.
.param trst={tramp} nedge=66
.param tstop={tfirst+(floor((trst-tfirst)/tper)+nedge)*tper+2n}

* supply ramp from 0 through 1 ohm, with 10 nF of board decoupling at the pin
* Without the capacitor the run stopped at ss_cold with a time step too small
* at vdda on a clock edge.
vsup vsups 0 pwl(0 0 {tramp} {vdd})
rsup vsups vdda 1
cdec vdda 0 10n

* references and VCM from the bench, ramped with the supply, 50 ohm each
vrefp vrefps 0 pwl(0 0 {tramp} 0.8)
rrefp vrefps vrefp 50
vrefn vrefns 0 pwl(0 0 {tramp} 0.4)
rrefn vrefns vrefn 50
vcm vcms 0 pwl(0 0 {tramp} 0.6)
rcm vcms vcm 50

* input held at VCM while CAL_BUSY is high
rinp vcms vinp 50
rinn vcms vinn 50

* CLK runs from t = 0 at the ramping supply's level
vclkn clkn 0 pulse(0 1 {tfirst} 100p 100p {tper/2-100p} {tper})
bclk clkr 0 v = v(vsups)*v(clkn)
rclk clkr clk 50

xclk clk p1 p1b p2 p2b p1e p2e sto ste sela selb vdda 0 clkgen

* Decisions tied to D = 0 (h low, l high), which the comparators of stages 1
* and 2 decide with the input at VCM. Every D puts the same common mode on
* the bottom plates, so the levels measured here do not depend on the choice.
xcore vinp vinn oap oan ga1p ga1n vrefp vrefn vcm p1 p1b p2 p2b p1e p2e sela selb
+ 0 vdda 0 vdda vbn vcn vcp vbp vcmi vpump vdda 0 core12

* stage 3's sampling load on OTA-A: Cs and Cf, 300 fF a side, on OTA-A's
* output through the real boosters in phase 1, at VCM in phase 2 as behind
* the D = 0 references
xs3p oap ga1p b3p 0 sg13_lv_nmos w=8u l=0.13u
xs3n oan ga1n b3n 0 sg13_lv_nmos w=8u l=0.13u
xr3p b3p p2 vcm 0 sg13_lv_nmos w=8u l=0.13u
xr3n b3n p2 vcm 0 sg13_lv_nmos w=8u l=0.13u
xc3p b3p vcmi cap_cmim w=14.1u l=14.1u
xc3n b3n vcmi cap_cmim w=14.1u l=14.1u

* OTA-B to -D on BIAS, 7/8 of OTA-A's share, scaled from the bias_startup
* bench: gate loads, and the booster sinks of their selected pairs on vcn
xlbn vbn 0 cap_cmim w=20.5u l=20.5u
xlcn vcn 0 cap_cmim w=11.6u l=11.6u
xlcp vcp 0 cap_cmim w=19.1u l=19.1u
xlbp vbp 0 cap_cmim w=8.2u l=8.2u
xlcmi vcmi 0 cap_cmim w=12.3u l=12.3u
xlbst vcn vbn 0 0 sg13_lv_nmos w=7u l=1u ng=14
* The reset-gate level shifters of stages 3 to 8 charge about 80 fF to VPUMP
* once a cycle, about 3 uA. This is an estimate from their gate and drain
* areas, not a simulation.
rlpump vpump 0 560k

* trtol = 30 loosens only the truncation-error control and takes about a third
* off the run. At trtol = 60 it stopped with a time step too small at vdda at
* ff_cold, and at trtol = 100 or with the trapezoidal method at tt.
* The step is capped at 2 ns. With 5 ns steps between CLK edges the ff_cold
* run stopped with a time step too small on vdda on the edge at 1.525 us, and
* so it did at trtol = 20, with itl4 = 40 and with maxord = 2.
.options method=gear reltol=1e-4 trtol=30 rshunt=1e11 klu
.save v(clk) v(vcm) v(vcmi) v(vpump) v(oap) v(oan)
+ v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.tran 5n {tstop} 0 2n
.include power_up_measure.inc
.end
