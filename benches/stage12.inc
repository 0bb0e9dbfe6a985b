* stage 1-2 core with its clock, ladder and comparators, and stages 3 and 4 as its load
* The deck defines the clock clk and the inputs vinp and vinn.
.include ../cells/core12.sp
.include ../cells/mdac_boot.sp
.include ../cells/stages34.sp

vdda vdda 0 {vdd}
vrefp vrefps 0 0.8
rrefp vrefps vrefp 50
vrefn vrefns 0 0.4
rrefn vrefns vrefn 50
vcm vcms 0 0.6
rcm vcms vcm 50

xclk clk p1 p1b p2 p2b p1e p2e sto ste sela selb vdda 0 clkgen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* stages 1 and 2, calibration force released
xcore vinp vinn oap oan ga1p ga1n vrefp vrefn vcm p1 p1b p2 p2b p1e p2e sela selb
+ h1 l1 h2 l2 vbn vcn vcp vbp vcmi vpump vdda 0 core12
xf1 s1hi s1lo 0 0 0 h1 l1 vdda 0 force
xf2 s2hi s2lo 0 0 0 h2 l2 vdda 0 force
xc1h vinp vinn t10 t6 sto s1hi s1hib vdda 0 comparator
xc1l vinp vinn t6 t10 sto s1lo s1lob vdda 0 comparator
xc2h oap oan t10 t6 ste s2hi s2hib vdda 0 comparator
xc2l oap oan t6 t10 ste s2lo s2lob vdda 0 comparator

* stages 3 and 4 as the load
xs34 oap oan ga1p ga1n obp obn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm t10 t6 s3hi s3lo s4hi s4lo vdda 0 stages34

* The SC CMFB and the pump set no DC level, so the operating point starts them
* where they run: the OTA outputs at VCM, the load gates at the level of vbp
* (VDDA - 0.42 to 0.49 V over the corners) and the pump near VCMI + VDDA.
.ic v(xcore.vcmfb)={vdd-0.45} v(xs34.vcmfb)={vdd-0.45}
.ic v(oap)=0.6 v(oan)=0.6 v(obp)=0.6 v(obn)=0.6
.ic v(vpump)={vdd+0.37}
