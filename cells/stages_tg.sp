* two stages on one scaled OTA with transmission-gate switches, stages 5-6 and 7-8
* The odd stage samples inp/inn in phase 1 and the even stage the pair's own output in phase 2.
.subckt stages_tg inp inn outp outn p1 p1b p2 p2b p1e p2e sto ste sela selb
+ vbn vcn vcp vbp vcmi vpump vrefp vrefn vcm th tl sohi solo sehi selo vdda vssa
+ k=0.25 cside=5u wsa=1u wrs=0.5u

xota xon xop xen xep outp outn vcmfb sela selb vbn vcn vcp gca1 gca1 gca2 gca2 gcb1 gcb1 gcb2 gcb2 vdda vssa ota k={k}
xcmfb outp outn vcmfb vcm vbp p1 p1b p2 p2b vdda vssa cmfb k={k}

* odd stage
xmdaco inp inn xop xon outp outn p1 p1b p2 p2b p1e sohi solo
+ bopa bopb bopf bona bonb bonf vrefp vrefn vcmi vpump vdda vssa mdac_tg wsa={wsa} wsf={2*wsa} wfb={2*wsa} wrn={wsa} wrp={2*wsa} wrs={wrs}
xcapo xop xon bopa bopb bopf bona bonb bonf mdac_caps cs_side={cside} cf_side={cside}
xcoh inp inn th tl sto sohi sohib vdda vssa comparator
xcol inp inn tl th sto solo solob vdda vssa comparator

* even stage
xmdace outp outn xep xen outp outn p2 p2b p1 p1b p2e sehi selo
+ bepa bepb bepf bena benb benf vrefp vrefn vcmi vpump vdda vssa mdac_tg wsa={wsa} wsf={2*wsa} wfb={2*wsa} wrn={wsa} wrp={2*wsa} wrs={wrs}
xcape xep xen bepa bepb bepf bena benb benf mdac_caps cs_side={cside} cf_side={cside}
xceh outp outn th tl ste sehi sehib vdda vssa comparator
xcel outp outn tl th ste selo selob vdda vssa comparator

* estimated wire loads, 2 fF per 10 um of route
cwxop xop vssa 10f
cwxon xon vssa 10f
cwxep xep vssa 10f
cwxen xen vssa 10f
cwoutp outp vssa 20f
cwoutn outn vssa 20f
cwvrefp vrefp vssa 20f
cwvrefn vrefn vssa 20f

* clock inputs, 5 fF each
cwp1 p1 vssa 15f  $ CMFB, both MDACs
cwp1b p1b vssa 15f
cwp2 p2 vssa 15f
cwp2b p2b vssa 15f
cwp1e p1e vssa 5f
cwp2e p2e vssa 5f
cwsto sto vssa 10f  $ two comparators
cwste ste vssa 10f
cwsela sela vssa 5f
cwselb selb vssa 5f
.ends stages_tg
