* calibration_range: stage 3's input against +-Vref with stage 2 forced to -1 and +1 at zero input
.include ../cells/front.sp
.include ../cells/core12.sp
.include ../cells/mdac_boot.sp
.include ../cells/stages34.sp

* CLK rises at 5 ns + k x 50 ns. Sample n is taken by stage 1 at CLK's fall
* after edge n, sampled by stage 2 on edge n + 1 and by stage 3 on p1e's fall
* n + 2. The first nwarm samples run unforced while the deck leaves its
* operating point. Then stage 2 is forced to -1 for four samples and to +1
* for four, and the back end drops the first conversion of each level.
*
* The start from .ic upsets VCMI by about 100 mV at ff_cold, and it takes
* many cycles to come back, so the residues still creep at the kept
* conversions. With nwarm = 20 the figure at ff_cold moved by 0.36 mV
* against nwarm = 4.
.param tper=50n tfirst=5n vref=0.4 nwarm=4
.param tstop={tfirst+(nwarm+8)*tper+tper/2+3n}

vdda vdda 0 {vdd}
vrefp vrefps 0 0.8
rrefp vrefps vrefp 50
vrefn vrefns 0 0.4
rrefn vrefns vrefn 50
vcm vcms 0 0.6
rcm vcms vcm 50

vclk clks 0 pulse(0 {vdd} {tfirst} 100p 100p {tper/2-100p} {tper})
rclk clks clk 50

* input held at VCM while CAL_BUSY is high
rinp vcms vinp 50
rinn vcms vinn 50

* Stage 2's force pins change in the low phase before the amplification
* phase of samples nwarm and nwarm + 4. The back end drives them through its
* output cells, about 1 kohm.
.param tminus={tfirst+nwarm*tper+tper*3/4} tplus={tfirst+(nwarm+4)*tper+tper*3/4}
vs2fen s2fens 0 pwl(0 0 {tminus} 0 {tminus+100p} {vdd})
rs2fen s2fens s2fen 1k
vs2fdn s2fdns 0 pwl(0 0 {tminus} 0 {tminus+100p} {vdd} {tplus} {vdd} {tplus+100p} 0)
rs2fdn s2fdns s2fdn 1k
vs2fup s2fups 0 pwl(0 0 {tplus} 0 {tplus+100p} {vdd})
rs2fup s2fups s2fup 1k

* stage 1 released
xfront vinp vinn vrefp vrefn vcm clk s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo
+ 0 0 0 s2fen s2fup s2fdn obp obn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 front

* The SC CMFB and the pump set no DC level, so the operating point starts
* them where they run, as in the settle and memory benches.
.ic v(xfront.xcore.vcmfb)={vdd-0.45} v(xfront.xs34.vcmfb)={vdd-0.45}
.ic v(xfront.oap)=0.6 v(xfront.oan)=0.6 v(obp)=0.6 v(obn)=0.6
.ic v(vpump)={vdd+0.37}

* A 1 ns step limit keeps the run short. trtol = 30 cut it further, but
* then 3 of 30 samples at ss_cold stopped at 82 ns with a time step too small
* on vrefp, so trtol stays at its default. KLU is left out because with it
* the operating point failed (a singular matrix at CLKGEN's g1) in one
* mismatch sample at ff_cold.
.options method=gear reltol=1e-4 rshunt=1e11
.save v(xfront.oap) v(xfront.oan) v(p1e) v(vdda)
.tran 0.2n {tstop} 0 1n
.include calibration_range_measure.inc
.end
