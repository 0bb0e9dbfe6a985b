* mosaic-pipe analog top level
.subckt pipeline vinp vinn vrefp vrefn vcm clk
+ s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo s5hi s5lo s6hi s6lo s7hi s7lo s8hi s8lo f1 f2 f3
+ s1fen s1fup s1fdn s2fen s2fup s2fdn d0 d1 d2 d3 vdda vssa

xclk clk p1 p1b p2 p2b p1e p2e sto ste sela selb vdda vssa clkgen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vssa ladder

* stages 1 and 2 with OTA-A
xcore vinp vinn oap oan ga1p ga1n vrefp vrefn vcm p1 p1b p2 p2b p1e p2e sela selb
+ h1 l1 h2 l2 vbn vcn vcp vbp vcmi vpump vdda vssa core12
xf1 s1hi s1lo s1fen s1fup s1fdn h1 l1 vdda vssa force
xf2 s2hi s2lo s2fen s2fup s2fdn h2 l2 vdda vssa force
xc1h vinp vinn t10 t6 sto s1hi s1hib vdda vssa comparator  $ t10 - t6 = +100 mV, the +Vref/4 threshold
xc1l vinp vinn t6 t10 sto s1lo s1lob vdda vssa comparator  $ t6 - t10 = -100 mV, the -Vref/4 threshold
xc2h oap oan t10 t6 ste s2hi s2hib vdda vssa comparator
xc2l oap oan t6 t10 ste s2lo s2lob vdda vssa comparator

* stages 3 to 8
xs34 oap oan ga1p ga1n obp obn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm t10 t6 s3hi s3lo s4hi s4lo vdda vssa stages34
xs56 obp obn ocp ocn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm t10 t6 s5hi s5lo s6hi s6lo vdda vssa stages_tg k=0.25 cside=5u wsa=1u wrs=0.5u  $ Cs = Cf = 75 fF, 1/2 um gates on each Cs half
xs78 ocp ocn odp odn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm t10 t6 s7hi s7lo s8hi s8lo vdda vssa stages_tg k=0.125 cside=3.54u wsa=0.5u wrs=0.3u  $ Cs = Cf = 37.5 fF, 0.5/1 um gates on each Cs half

* 2-bit flash on OTA-D in phase 1
xflash odp odn sto t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 f1 f2 f3 vdda vssa flash
.ends pipeline
