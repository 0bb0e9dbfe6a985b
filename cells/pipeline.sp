* mosaic-pipe analog top level
.subckt pipeline vinp vinn vrefp vrefn vcm clk
+ s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo s5hi s5lo s6hi s6lo s7hi s7lo s8hi s8lo f1 f2 f3
+ s1fen s1fup s1fdn s2fen s2fup s2fdn d0 d1 d2 d3 vdda vssa

xfront vinp vinn vrefp vrefn vcm clk s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo
+ s1fen s1fup s1fdn s2fen s2fup s2fdn obp obn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda vssa front

* stages 5 to 8
xs56 obp obn ocp ocn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm t10 t6 s5hi s5lo s6hi s6lo vdda vssa stages_tg k=0.25 cside=5u wsa=1u wrs=0.5u  $ Cs = Cf = 75 fF, 1/2 um gates on each Cs half
xs78 ocp ocn odp odn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm t10 t6 s7hi s7lo s8hi s8lo vdda vssa stages_tg k=0.125 cside=3.54u wsa=0.5u wrs=0.3u  $ Cs = Cf = 37.5 fF, 0.5/1 um gates on each Cs half

* 2-bit flash on OTA-D in phase 1
xflash odp odn sto t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 f1 f2 f3 vdda vssa flash

* estimated wire loads of the routes between blocks, 2 fF per 10 um, over the 200 um of stages 5 to 8
cwp1 p1 vssa 40f
cwp1b p1b vssa 40f
cwp2 p2 vssa 40f
cwp2b p2b vssa 40f
cwp1e p1e vssa 40f
cwp2e p2e vssa 40f
cwsto sto vssa 45f  $ and the flash
cwste ste vssa 40f
cwsela sela vssa 40f
cwselb selb vssa 40f
cwvrefp vrefp vssa 40f
cwvrefn vrefn vssa 40f
cwvcm vcm vssa 40f
cwt6 t6 vssa 40f
cwt10 t10 vssa 40f
cwvbn vbn vssa 80f  $ 400 um from BIAS in the core
cwvcn vcn vssa 80f
cwvcp vcp vssa 80f
cwvbp vbp vssa 80f
cwvcmi vcmi vssa 80f
cwvpump vpump vssa 80f
cwobp obp vssa 20f  $ 100 um from one stage pair to the next
cwobn obn vssa 20f
cwocp ocp vssa 20f
cwocn ocn vssa 20f
cwodp odp vssa 20f
cwodn odn vssa 20f
.ends pipeline
