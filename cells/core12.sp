* stage 1-2 core: OTA-A with CMFB, BIAS, boosters and both MDACs
.subckt core12 vinp vinn oap oan ga1p ga1n vrefp vrefn vcm p1 p1b p2 p2b p1e p2e sela selb
+ h1 l1 h2 l2 vbn vcn vcp vbp vcmi vpump vdda vssa

xbias vbn vcn vcp vbp vcmi vpump p1 p1b vdda vssa bias

* OTA-A; the summing node of each side feeds the opposite input
xota x1n x1p x2n x2p oap oan vcmfb sela selb vbn vcn vcp vdda vssa ota k=1  $ k = 1, stages 1 and 2 sample 650 fF a side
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
.ends core12
