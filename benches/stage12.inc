* front end with the stage 1-2 core, its clock, ladder and comparators, and stages 3 and 4 as its load
* The deck defines the clock clk and the inputs vinp and vinn.
.include ../cells/front.sp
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

* calibration force released
xfront vinp vinn vrefp vrefn vcm clk s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo
+ 0 0 0 0 0 0 obp obn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 front

* The SC CMFB sets no DC level, so the operating point starts it where it
* runs: the OTA outputs at VCM and the load gates at the level of vbp (VDDA -
* 0.42 to 0.49 V over the corners).
.ic v(xfront.xcore.vcmfb)={vdd-0.45} v(xfront.xs34.vcmfb)={vdd-0.45}
.ic v(xfront.oap)=0.6 v(xfront.oan)=0.6 v(obp)=0.6 v(obn)=0.6
