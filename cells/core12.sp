* stage 1-2 core: OTA-A with CMFB, BIAS, boosters and both MDACs
.subckt core12 vinp vinn oap oan ga1p ga1n vrefp vrefn vcm p1 p1b p2 p2b p1e p2e sela selb
+ h1 l1 h2 l2 vbn vcn vcp vbp vcmi vpump vdda vssa

xbias vbn vcn vcn vcp vbp vcmi vpump p1 p1b vdda vssa bias

* OTA-A; the summing node of each side feeds the opposite input
xota x1n x1p x2n x2p oap oan vcmfb sela selb vbn vcn vcp gca1 gca1 gca2 gca2 gcb1 gcb1 gcb2 gcb2 vdda vssa ota k=1  $ k = 1, stages 1 and 2 sample 650 fF a side
xcmfb oap oan vcmfb vcm vbp p1 p1b p2 p2b vdda vssa cmfb k=1  $ k follows its OTA

* boosters: input in phase 1, OTA-A output in both phases
xbip vinp gip p1 p1b vdda vssa boot
xbin vinn gin p1 p1b vdda vssa boot
xba2p oap ga2p p2 p2b vdda vssa boot
xba2n oan ga2n p2 p2b vdda vssa boot
xba1p oap ga1p p1 p1b vdda vssa boot
xba1n oan ga1n p1 p1b vdda vssa boot

* stage 1: samples the pins in phase 1, Cs/Cf = 300/350 fF for a gain of 1.86
xmdac1 vinp vinn x1p x1n oap oan gip gin ga2p ga2n p2 p2b p1e h1 l1
+ b1pa b1pb b1pf b1na b1nb b1nf vrefp vrefn vcmi vpump vdda vssa mdac_boot wsa=4u wsf=8u wfb=8u wrn=4u wrp=8u wrs=6u
xcap1 x1p x1n b1pa b1pb b1pf b1na b1nb b1nf mdac_units

* stage 2: samples OTA-A in phase 2
xmdac2 oap oan x2p x2n oap oan ga2p ga2n ga1p ga1n p1 p1b p2e h2 l2
+ b2pa b2pb b2pf b2na b2nb b2nf vrefp vrefn vcmi vpump vdda vssa mdac_boot wsa=4u wsf=8u wfb=8u wrn=4u wrp=8u wrs=6u
xcap2 x2p x2n b2pa b2pb b2pf b2na b2nb b2nf mdac_units
* estimated wire loads, 2 fF per 10 um of route; they go once the core is drawn
cwx1p x1p vssa 20f  $ 100 um over the unit array to OTA-A
cwx1n x1n vssa 20f
cwx2p x2p vssa 20f
cwx2n x2n vssa 20f
cwoap oap vssa 20f
cwoan oan vssa 20f
cwvinp vinp vssa 10f
cwvinn vinn vssa 10f
cwvrefp vrefp vssa 20f
cwvrefn vrefn vssa 20f
cwgip gip vssa 4f  $ 20 um from booster to switch gates
cwgin gin vssa 4f
cwga1p ga1p vssa 4f
cwga1n ga1n vssa 4f
cwga2p ga2p vssa 4f
cwga2n ga2n vssa 4f
cwb1pa b1pa vssa 10f  $ 50 um over the array for a Cs half
cwb1pb b1pb vssa 10f
cwb1pf b1pf vssa 20f  $ 100 um for the 14 Cf units
cwb1na b1na vssa 10f
cwb1nb b1nb vssa 10f
cwb1nf b1nf vssa 20f
cwb2pa b2pa vssa 10f
cwb2pb b2pb vssa 10f
cwb2pf b2pf vssa 20f
cwb2na b2na vssa 10f
cwb2nb b2nb vssa 10f
cwb2nf b2nf vssa 20f

* clock inputs, 5 fF each
cwp1 p1 vssa 35f  $ BIAS, CMFB, four boosters, MDAC2
cwp1b p1b vssa 35f
cwp2 p2 vssa 20f  $ CMFB, two boosters, MDAC1
cwp2b p2b vssa 20f
cwp1e p1e vssa 5f
cwp2e p2e vssa 5f
cwsela sela vssa 5f
cwselb selb vssa 5f
.ends core12
