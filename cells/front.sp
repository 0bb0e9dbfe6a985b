* front end: clock, ladder, stages 1 to 4 and their comparators
.subckt front vinp vinn vrefp vrefn vcm clk s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo
+ s1fen s1fup s1fdn s2fen s2fup s2fdn obp obn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda vssa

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

* stages 3 and 4
xs34 oap oan ga1p ga1n obp obn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm t10 t6 s3hi s3lo s4hi s4lo vdda vssa stages34

* estimated wire loads of the routes between blocks, 2 fF per 10 um, over the 200 um of the front end
cwp1 p1 vssa 40f
cwp1b p1b vssa 40f
cwp2 p2 vssa 40f
cwp2b p2b vssa 40f
cwp1e p1e vssa 40f
cwp2e p2e vssa 40f
cwsto sto vssa 50f  $ and two stage-1 comparators
cwste ste vssa 50f  $ and two stage-2 comparators
cwsela sela vssa 40f
cwselb selb vssa 40f
cwvrefp vrefp vssa 40f
cwvrefn vrefn vssa 40f
cwvcm vcm vssa 40f
cwt6 t6 vssa 40f
cwt10 t10 vssa 40f
cwvinp vinp vssa 20f  $ 100 um from the pins to stage 1
cwvinn vinn vssa 20f
cwoap oap vssa 20f  $ 100 um from the core to stage 3
cwoan oan vssa 20f
cwga1p ga1p vssa 20f
cwga1n ga1n vssa 20f
cwh1 h1 vssa 20f  $ decisions of stages 1 and 2 through the force cells into the core
cwl1 l1 vssa 20f
cwh2 h2 vssa 20f
cwl2 l2 vssa 20f
.ends front
