* stages 3 and 4 on OTA-B, bootstrapped switches
.subckt stages34 inp inn gip gin outp outn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm th tl s3hi s3lo s4hi s4lo vdda vssa

xota x3n x3p x4n x4p outp outn vcmfb sela selb vbn vcn vcp gca1 gca1 gca2 gca2 gcb1 gcb1 gcb2 gcb2 vdda vssa ota k=0.5  $ k = 1/2, stages 3 and 4 sample 300 fF a side
xcmfb outp outn vcmfb vcm vbp p1 p1b p2 p2b vdda vssa cmfb k=0.5

* boosters on OTA-B's output; stage 3 samples through gip and gin of the stage before
xb2p outp g2p p2 p2b vdda vssa boot
xb2n outn g2n p2 p2b vdda vssa boot
xb1p outp g1p p1 p1b vdda vssa boot
xb1n outn g1n p1 p1b vdda vssa boot

* stage 3, Cs = Cf = 150 fF for a gain of 2, signal switches at half of stage 1's
xmdac3 inp inn x3p x3n outp outn gip gin g2p g2n p2 p2b p1e s3hi s3lo
+ b3pa b3pb b3pf b3na b3nb b3nf vrefp vrefn vcmi vpump vdda vssa mdac_boot wsa=2u wsf=4u wfb=4u wrn=2u wrp=4u wrs=1u
xcap3 x3p x3n b3pa b3pb b3pf b3na b3nb b3nf mdac_caps cs_side=7.07u cf_side=7.07u
xc3h inp inn th tl sto s3hi s3hib vdda vssa comparator
xc3l inp inn tl th sto s3lo s3lob vdda vssa comparator

* stage 4
xmdac4 outp outn x4p x4n outp outn g2p g2n g1p g1n p1 p1b p2e s4hi s4lo
+ b4pa b4pb b4pf b4na b4nb b4nf vrefp vrefn vcmi vpump vdda vssa mdac_boot wsa=2u wsf=4u wfb=4u wrn=2u wrp=4u wrs=1u
xcap4 x4p x4n b4pa b4pb b4pf b4na b4nb b4nf mdac_caps cs_side=7.07u cf_side=7.07u
xc4h outp outn th tl ste s4hi s4hib vdda vssa comparator
xc4l outp outn tl th ste s4lo s4lob vdda vssa comparator

* estimated wire loads, 2 fF per 10 um of route
cwx3p x3p vssa 10f
cwx3n x3n vssa 10f
cwx4p x4p vssa 10f
cwx4n x4n vssa 10f
cwoutp outp vssa 20f
cwoutn outn vssa 20f
cwvrefp vrefp vssa 20f
cwvrefn vrefn vssa 20f
cwg1p g1p vssa 4f
cwg1n g1n vssa 4f
cwg2p g2p vssa 4f
cwg2n g2n vssa 4f

* clock inputs, 5 fF each
cwp1 p1 vssa 20f  $ CMFB, two boosters, MDAC4
cwp1b p1b vssa 20f
cwp2 p2 vssa 20f  $ CMFB, two boosters, MDAC3
cwp2b p2b vssa 20f
cwp1e p1e vssa 5f
cwp2e p2e vssa 5f
cwsto sto vssa 10f  $ two comparators
cwste ste vssa 10f
cwsela sela vssa 5f
cwselb selb vssa 5f
.ends stages34
