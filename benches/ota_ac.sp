OTA-A to -D open-loop gain and the margins of the MDAC, CMFB, booster and vcn buffer loops

.options method=gear reltol=1e-4 itl1=400 gmin=1e-11
.func cside(c) '(sqrt(0.0256+6*c)-0.16)/3*1e-6'

* Bench-side copy of OTA-A without pair b, to compare the gain with the idle pair in place
* No port of the real cell reaches the idle branch, so the comparison needs
* this copy, and its sizes must follow cells/ota.sp by hand.
.subckt ota_noidle inpa inna outp outn vcmfb sela vbn vcn vcp vdda vssa k=1
xtail tail vbn vssa vssa sg13_lv_nmos w={120u*k} l=1u ng={max(1,floor(12*k+0.5))}
xswa sa sela tail vssa sg13_lv_nmos w={20u*k} l=0.13u ng={max(1,floor(4*k+0.5))}
xina1 da1 inpa sa vssa sg13_lv_nmos w={50u*k} l=0.5u ng={max(1,floor(10*k+0.5))}
xina2 da2 inna sa vssa sg13_lv_nmos w={50u*k} l=0.5u ng={max(1,floor(10*k+0.5))}
xcasa1 outn gca1 da1 vssa sg13_lv_nmos w={80u*k} l=0.5u ng={max(1,floor(8*k+0.5))}
xcasa2 outp gca2 da2 vssa sg13_lv_nmos w={80u*k} l=0.5u ng={max(1,floor(8*k+0.5))}
xldp yp vcmfb vdda vdda sg13_lv_pmos w={160u*k} l=0.35u ng={max(1,floor(16*k+0.5))}
xldn yn vcmfb vdda vdda sg13_lv_pmos w={160u*k} l=0.35u ng={max(1,floor(16*k+0.5))}
xpcp outp vcp yp vdda sg13_lv_pmos w={400u*k} l=0.35u ng={max(1,floor(40*k+0.5))}
xpcn outn vcp yn vdda sg13_lv_pmos w={400u*k} l=0.35u ng={max(1,floor(40*k+0.5))}
xbsa ba selan vcn vdda sg13_lv_pmos w={max(1u,24u*k)} l=0.13u
xbta1 gca1 da1 ba vdda sg13_lv_pmos w={12u*k} l=0.5u ng={max(1,floor(8*k+0.5))}
xbta2 gca2 da2 ba vdda sg13_lv_pmos w={12u*k} l=0.5u ng={max(1,floor(8*k+0.5))}
xbka1 gca1 vbn vssa vssa sg13_lv_nmos w={4u*k} l=1u
xbka2 gca2 vbn vssa vssa sg13_lv_nmos w={4u*k} l=1u
xinvap selan sela vdda vdda sg13_lv_pmos w=4u l=0.13u
xinvan selan sela vssa vssa sg13_lv_nmos w=2u l=0.13u
xgan1 gca1 selan vssa vssa sg13_lv_nmos w={max(0.5u,4u*k)} l=0.13u
xgan2 gca2 selan vssa vssa sg13_lv_nmos w={max(0.5u,4u*k)} l=0.13u
xcla1 da1 selan vssa vssa sg13_lv_nmos w={max(0.5u,2u*k)} l=0.13u
xcla2 da2 selan vssa vssa sg13_lv_nmos w={max(0.5u,2u*k)} l=0.13u
.ends ota_noidle

* supplies, VCM through the bench's 50 ohm
vdd vdda 0 {vdd}
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 50
* common DC input offset, swept for the gain at swing
vsw vsw 0 0

* bias with the pump clock stopped
* vcn carries the boosters' current, so each BIAS feeds the boosters of one
* OTA of each size, as in the pipeline. The pair b copies take vcn2, and the
* gain and gm copies of OTA-A take vcn3. vbf and ibf break each vcn buffer
* loop between its output and vcn.
xbias vbn vcn vcnb_a vcp vbp vcmi vpump 0 vdda vdda 0 bias
xbias2 vbn2 vcn2 vcnb_b vcp2 vbp2 vcmi2 vpump2 0 vdda vdda 0 bias
xbias3 vbn3 vcn3 vcn3 vcp3 vbp3 vcmi3 vpump3 0 vdda vdda 0 bias
vbf_a vcn vcnb_a dc 0 ac 0
ibf_a 0 vcnb_a dc 0 ac 0
vbf_b vcn2 vcnb_b dc 0 ac 0
ibf_b 0 vcnb_b dc 0 ac 0
xwvcn_a vcn 0 cap_cmim w={cside(80)} l={cside(80)}  $ the pipeline's estimated vcn route
xwvcn_b vcn2 0 cap_cmim w={cside(80)} l={cside(80)}

* Every CMFB is held in phase 1 for DC and AC (set 1 on vcm and vbp, set 2
* across the outputs). With no clock the caps set no DC level, and gate
* leakage would drift a floating node, so bh/rh pull vcmfb through 1 Mohm to
* where the refresh would leave it, and 10 Mohm hold each summing node at
* vcmi. Both paths act below 200 kHz, far under every loop's crossover.
*
* Each active pair sees its own Cs and Cf, and each output carries the next
* stage's sampling capacitors plus 150 fF (OTA-A) or 50 fF (OTA-B to -D) of
* comparators, switches and wiring. The flash's three comparators are taken
* as 30 fF. The idle pair's gates sit at vcmi through a 1 kohm reset switch.
*
* vbo and ibo break the active pair's booster loops between booster output
* and cascode gate. cgc is altered to 1 F to hold the cascode gates in AC,
* which leaves the main amplifier unboosted for its second pole.

* OTA-A pair a: stage 1 amplifying into stage 2
xo_aa yp_aa yn_aa ip_aa in_aa op_aa on_aa cfo_aa vdda 0 vbn vcn vcp
+ bo1_aa gc1_aa bo2_aa gc2_aa gx1_aa gx1_aa gx2_aa gx2_aa vdda 0 ota k=1
xc_aa op_aa on_aa cf_aa vcm vbp vdda 0 0 vdda vdda 0 cmfb k=1
vpc_aa cfo_aa cf_aa dc 0 ac 0
icm_aa 0 cf_aa dc 0 ac 0
bh_aa hh_aa 0 v = v(vbp) + (v(op_aa)+v(on_aa))/2 - v(vcm)
rh_aa hh_aa cf_aa 1meg
esp_aa yp_aa mp_aa vsw 0 0.5
esn_aa yn_aa mn_aa vsw 0 -0.5
vpp_aa mp_aa xp_aa dc 0 ac 0
vpn_aa mn_aa xn_aa dc 0 ac 0 180
iip_aa 0 xp_aa dc 0 ac 0
iin_aa 0 xn_aa dc 0 ac 0 180
rbp_aa xp_aa vcmi 10meg
rbn_aa xn_aa vcmi 10meg
xsp_aa xp_aa vcm cap_cmim w={cside(300)} l={cside(300)}
xsn_aa xn_aa vcm cap_cmim w={cside(300)} l={cside(300)}
xfp_aa xp_aa on_aa cap_cmim w={cside(350)} l={cside(350)}
xfn_aa xn_aa op_aa cap_cmim w={cside(350)} l={cside(350)}
rip_aa ip_aa vcmi 1k
rin_aa in_aa vcmi 1k
xlp_aa op_aa ip_aa cap_cmim w={cside(650)} l={cside(650)}
xln_aa on_aa in_aa cap_cmim w={cside(650)} l={cside(650)}
xwp_aa op_aa 0 cap_cmim w={cside(150)} l={cside(150)}
xwn_aa on_aa 0 cap_cmim w={cside(150)} l={cside(150)}
vbo1_aa gc1_aa bo1_aa dc 0 ac 0
vbo2_aa gc2_aa bo2_aa dc 0 ac 0
ibo1_aa 0 bo1_aa dc 0 ac 0
ibo2_aa 0 bo2_aa dc 0 ac 0
cgc1_aa gc1_aa 0 1e-18
cgc2_aa gc2_aa 0 1e-18

* OTA-A pair b: stage 2 amplifying into stage 3
xo_ab ip_ab in_ab yp_ab yn_ab op_ab on_ab cfo_ab 0 vdda vbn vcn2 vcp
+ gx1_ab gx1_ab gx2_ab gx2_ab bo1_ab gc1_ab bo2_ab gc2_ab vdda 0 ota k=1
xc_ab op_ab on_ab cf_ab vcm vbp vdda 0 0 vdda vdda 0 cmfb k=1
vpc_ab cfo_ab cf_ab dc 0 ac 0
icm_ab 0 cf_ab dc 0 ac 0
bh_ab hh_ab 0 v = v(vbp) + (v(op_ab)+v(on_ab))/2 - v(vcm)
rh_ab hh_ab cf_ab 1meg
esp_ab yp_ab mp_ab vsw 0 0.5
esn_ab yn_ab mn_ab vsw 0 -0.5
vpp_ab mp_ab xp_ab dc 0 ac 0
vpn_ab mn_ab xn_ab dc 0 ac 0 180
iip_ab 0 xp_ab dc 0 ac 0
iin_ab 0 xn_ab dc 0 ac 0 180
rbp_ab xp_ab vcmi 10meg
rbn_ab xn_ab vcmi 10meg
xsp_ab xp_ab vcm cap_cmim w={cside(300)} l={cside(300)}
xsn_ab xn_ab vcm cap_cmim w={cside(300)} l={cside(300)}
xfp_ab xp_ab on_ab cap_cmim w={cside(350)} l={cside(350)}
xfn_ab xn_ab op_ab cap_cmim w={cside(350)} l={cside(350)}
rip_ab ip_ab vcmi 1k
rin_ab in_ab vcmi 1k
xlp_ab op_ab vcmi cap_cmim w={cside(300)} l={cside(300)}
xln_ab on_ab vcmi cap_cmim w={cside(300)} l={cside(300)}
xwp_ab op_ab 0 cap_cmim w={cside(150)} l={cside(150)}
xwn_ab on_ab 0 cap_cmim w={cside(150)} l={cside(150)}
vbo1_ab gc1_ab bo1_ab dc 0 ac 0
vbo2_ab gc2_ab bo2_ab dc 0 ac 0
ibo1_ab 0 bo1_ab dc 0 ac 0
ibo2_ab 0 bo2_ab dc 0 ac 0
cgc1_ab gc1_ab 0 1e-18
cgc2_ab gc2_ab 0 1e-18

* OTA-B pair a: stage 3 into stage 4
xo_ba yp_ba yn_ba ip_ba in_ba op_ba on_ba cfo_ba vdda 0 vbn vcn vcp
+ bo1_ba gc1_ba bo2_ba gc2_ba gx1_ba gx1_ba gx2_ba gx2_ba vdda 0 ota k=0.5
xc_ba op_ba on_ba cf_ba vcm vbp vdda 0 0 vdda vdda 0 cmfb k=0.5
vpc_ba cfo_ba cf_ba dc 0 ac 0
icm_ba 0 cf_ba dc 0 ac 0
bh_ba hh_ba 0 v = v(vbp) + (v(op_ba)+v(on_ba))/2 - v(vcm)
rh_ba hh_ba cf_ba 1meg
esp_ba yp_ba mp_ba vsw 0 0.5
esn_ba yn_ba mn_ba vsw 0 -0.5
vpp_ba mp_ba xp_ba dc 0 ac 0
vpn_ba mn_ba xn_ba dc 0 ac 0 180
iip_ba 0 xp_ba dc 0 ac 0
iin_ba 0 xn_ba dc 0 ac 0 180
rbp_ba xp_ba vcmi 10meg
rbn_ba xn_ba vcmi 10meg
xsp_ba xp_ba vcm cap_cmim w={cside(150)} l={cside(150)}
xsn_ba xn_ba vcm cap_cmim w={cside(150)} l={cside(150)}
xfp_ba xp_ba on_ba cap_cmim w={cside(150)} l={cside(150)}
xfn_ba xn_ba op_ba cap_cmim w={cside(150)} l={cside(150)}
rip_ba ip_ba vcmi 1k
rin_ba in_ba vcmi 1k
xlp_ba op_ba ip_ba cap_cmim w={cside(300)} l={cside(300)}
xln_ba on_ba in_ba cap_cmim w={cside(300)} l={cside(300)}
xwp_ba op_ba 0 cap_cmim w={cside(50)} l={cside(50)}
xwn_ba on_ba 0 cap_cmim w={cside(50)} l={cside(50)}
vbo1_ba gc1_ba bo1_ba dc 0 ac 0
vbo2_ba gc2_ba bo2_ba dc 0 ac 0
ibo1_ba 0 bo1_ba dc 0 ac 0
ibo2_ba 0 bo2_ba dc 0 ac 0
cgc1_ba gc1_ba 0 1e-18
cgc2_ba gc2_ba 0 1e-18

* OTA-B pair b: stage 4 into stage 5
xo_bb ip_bb in_bb yp_bb yn_bb op_bb on_bb cfo_bb 0 vdda vbn vcn2 vcp
+ gx1_bb gx1_bb gx2_bb gx2_bb bo1_bb gc1_bb bo2_bb gc2_bb vdda 0 ota k=0.5
xc_bb op_bb on_bb cf_bb vcm vbp vdda 0 0 vdda vdda 0 cmfb k=0.5
vpc_bb cfo_bb cf_bb dc 0 ac 0
icm_bb 0 cf_bb dc 0 ac 0
bh_bb hh_bb 0 v = v(vbp) + (v(op_bb)+v(on_bb))/2 - v(vcm)
rh_bb hh_bb cf_bb 1meg
esp_bb yp_bb mp_bb vsw 0 0.5
esn_bb yn_bb mn_bb vsw 0 -0.5
vpp_bb mp_bb xp_bb dc 0 ac 0
vpn_bb mn_bb xn_bb dc 0 ac 0 180
iip_bb 0 xp_bb dc 0 ac 0
iin_bb 0 xn_bb dc 0 ac 0 180
rbp_bb xp_bb vcmi 10meg
rbn_bb xn_bb vcmi 10meg
xsp_bb xp_bb vcm cap_cmim w={cside(150)} l={cside(150)}
xsn_bb xn_bb vcm cap_cmim w={cside(150)} l={cside(150)}
xfp_bb xp_bb on_bb cap_cmim w={cside(150)} l={cside(150)}
xfn_bb xn_bb op_bb cap_cmim w={cside(150)} l={cside(150)}
rip_bb ip_bb vcmi 1k
rin_bb in_bb vcmi 1k
xlp_bb op_bb vcmi cap_cmim w={cside(150)} l={cside(150)}
xln_bb on_bb vcmi cap_cmim w={cside(150)} l={cside(150)}
xwp_bb op_bb 0 cap_cmim w={cside(50)} l={cside(50)}
xwn_bb on_bb 0 cap_cmim w={cside(50)} l={cside(50)}
vbo1_bb gc1_bb bo1_bb dc 0 ac 0
vbo2_bb gc2_bb bo2_bb dc 0 ac 0
ibo1_bb 0 bo1_bb dc 0 ac 0
ibo2_bb 0 bo2_bb dc 0 ac 0
cgc1_bb gc1_bb 0 1e-18
cgc2_bb gc2_bb 0 1e-18

* OTA-C pair a: stage 5 into stage 6
xo_ca yp_ca yn_ca ip_ca in_ca op_ca on_ca cfo_ca vdda 0 vbn vcn vcp
+ bo1_ca gc1_ca bo2_ca gc2_ca gx1_ca gx1_ca gx2_ca gx2_ca vdda 0 ota k=0.25
xc_ca op_ca on_ca cf_ca vcm vbp vdda 0 0 vdda vdda 0 cmfb k=0.25
vpc_ca cfo_ca cf_ca dc 0 ac 0
icm_ca 0 cf_ca dc 0 ac 0
bh_ca hh_ca 0 v = v(vbp) + (v(op_ca)+v(on_ca))/2 - v(vcm)
rh_ca hh_ca cf_ca 1meg
esp_ca yp_ca mp_ca vsw 0 0.5
esn_ca yn_ca mn_ca vsw 0 -0.5
vpp_ca mp_ca xp_ca dc 0 ac 0
vpn_ca mn_ca xn_ca dc 0 ac 0 180
iip_ca 0 xp_ca dc 0 ac 0
iin_ca 0 xn_ca dc 0 ac 0 180
rbp_ca xp_ca vcmi 10meg
rbn_ca xn_ca vcmi 10meg
xsp_ca xp_ca vcm cap_cmim w={cside(75)} l={cside(75)}
xsn_ca xn_ca vcm cap_cmim w={cside(75)} l={cside(75)}
xfp_ca xp_ca on_ca cap_cmim w={cside(75)} l={cside(75)}
xfn_ca xn_ca op_ca cap_cmim w={cside(75)} l={cside(75)}
rip_ca ip_ca vcmi 1k
rin_ca in_ca vcmi 1k
xlp_ca op_ca ip_ca cap_cmim w={cside(150)} l={cside(150)}
xln_ca on_ca in_ca cap_cmim w={cside(150)} l={cside(150)}
xwp_ca op_ca 0 cap_cmim w={cside(50)} l={cside(50)}
xwn_ca on_ca 0 cap_cmim w={cside(50)} l={cside(50)}
vbo1_ca gc1_ca bo1_ca dc 0 ac 0
vbo2_ca gc2_ca bo2_ca dc 0 ac 0
ibo1_ca 0 bo1_ca dc 0 ac 0
ibo2_ca 0 bo2_ca dc 0 ac 0
cgc1_ca gc1_ca 0 1e-18
cgc2_ca gc2_ca 0 1e-18

* OTA-C pair b: stage 6 into stage 7
xo_cb ip_cb in_cb yp_cb yn_cb op_cb on_cb cfo_cb 0 vdda vbn vcn2 vcp
+ gx1_cb gx1_cb gx2_cb gx2_cb bo1_cb gc1_cb bo2_cb gc2_cb vdda 0 ota k=0.25
xc_cb op_cb on_cb cf_cb vcm vbp vdda 0 0 vdda vdda 0 cmfb k=0.25
vpc_cb cfo_cb cf_cb dc 0 ac 0
icm_cb 0 cf_cb dc 0 ac 0
bh_cb hh_cb 0 v = v(vbp) + (v(op_cb)+v(on_cb))/2 - v(vcm)
rh_cb hh_cb cf_cb 1meg
esp_cb yp_cb mp_cb vsw 0 0.5
esn_cb yn_cb mn_cb vsw 0 -0.5
vpp_cb mp_cb xp_cb dc 0 ac 0
vpn_cb mn_cb xn_cb dc 0 ac 0 180
iip_cb 0 xp_cb dc 0 ac 0
iin_cb 0 xn_cb dc 0 ac 0 180
rbp_cb xp_cb vcmi 10meg
rbn_cb xn_cb vcmi 10meg
xsp_cb xp_cb vcm cap_cmim w={cside(75)} l={cside(75)}
xsn_cb xn_cb vcm cap_cmim w={cside(75)} l={cside(75)}
xfp_cb xp_cb on_cb cap_cmim w={cside(75)} l={cside(75)}
xfn_cb xn_cb op_cb cap_cmim w={cside(75)} l={cside(75)}
rip_cb ip_cb vcmi 1k
rin_cb in_cb vcmi 1k
xlp_cb op_cb vcmi cap_cmim w={cside(75)} l={cside(75)}
xln_cb on_cb vcmi cap_cmim w={cside(75)} l={cside(75)}
xwp_cb op_cb 0 cap_cmim w={cside(50)} l={cside(50)}
xwn_cb on_cb 0 cap_cmim w={cside(50)} l={cside(50)}
vbo1_cb gc1_cb bo1_cb dc 0 ac 0
vbo2_cb gc2_cb bo2_cb dc 0 ac 0
ibo1_cb 0 bo1_cb dc 0 ac 0
ibo2_cb 0 bo2_cb dc 0 ac 0
cgc1_cb gc1_cb 0 1e-18
cgc2_cb gc2_cb 0 1e-18

* OTA-D pair a: stage 7 into stage 8
xo_da yp_da yn_da ip_da in_da op_da on_da cfo_da vdda 0 vbn vcn vcp
+ bo1_da gc1_da bo2_da gc2_da gx1_da gx1_da gx2_da gx2_da vdda 0 ota k=0.125
xc_da op_da on_da cf_da vcm vbp vdda 0 0 vdda vdda 0 cmfb k=0.125
vpc_da cfo_da cf_da dc 0 ac 0
icm_da 0 cf_da dc 0 ac 0
bh_da hh_da 0 v = v(vbp) + (v(op_da)+v(on_da))/2 - v(vcm)
rh_da hh_da cf_da 1meg
esp_da yp_da mp_da vsw 0 0.5
esn_da yn_da mn_da vsw 0 -0.5
vpp_da mp_da xp_da dc 0 ac 0
vpn_da mn_da xn_da dc 0 ac 0 180
iip_da 0 xp_da dc 0 ac 0
iin_da 0 xn_da dc 0 ac 0 180
rbp_da xp_da vcmi 10meg
rbn_da xn_da vcmi 10meg
xsp_da xp_da vcm cap_cmim w={cside(37.5)} l={cside(37.5)}
xsn_da xn_da vcm cap_cmim w={cside(37.5)} l={cside(37.5)}
xfp_da xp_da on_da cap_cmim w={cside(37.5)} l={cside(37.5)}
xfn_da xn_da op_da cap_cmim w={cside(37.5)} l={cside(37.5)}
rip_da ip_da vcmi 1k
rin_da in_da vcmi 1k
xlp_da op_da ip_da cap_cmim w={cside(75)} l={cside(75)}
xln_da on_da in_da cap_cmim w={cside(75)} l={cside(75)}
xwp_da op_da 0 cap_cmim w={cside(50)} l={cside(50)}
xwn_da on_da 0 cap_cmim w={cside(50)} l={cside(50)}
vbo1_da gc1_da bo1_da dc 0 ac 0
vbo2_da gc2_da bo2_da dc 0 ac 0
ibo1_da 0 bo1_da dc 0 ac 0
ibo2_da 0 bo2_da dc 0 ac 0
cgc1_da gc1_da 0 1e-18
cgc2_da gc2_da 0 1e-18

* OTA-D pair b: stage 8 into the flash
xo_db ip_db in_db yp_db yn_db op_db on_db cfo_db 0 vdda vbn vcn2 vcp
+ gx1_db gx1_db gx2_db gx2_db bo1_db gc1_db bo2_db gc2_db vdda 0 ota k=0.125
xc_db op_db on_db cf_db vcm vbp vdda 0 0 vdda vdda 0 cmfb k=0.125
vpc_db cfo_db cf_db dc 0 ac 0
icm_db 0 cf_db dc 0 ac 0
bh_db hh_db 0 v = v(vbp) + (v(op_db)+v(on_db))/2 - v(vcm)
rh_db hh_db cf_db 1meg
esp_db yp_db mp_db vsw 0 0.5
esn_db yn_db mn_db vsw 0 -0.5
vpp_db mp_db xp_db dc 0 ac 0
vpn_db mn_db xn_db dc 0 ac 0 180
iip_db 0 xp_db dc 0 ac 0
iin_db 0 xn_db dc 0 ac 0 180
rbp_db xp_db vcmi 10meg
rbn_db xn_db vcmi 10meg
xsp_db xp_db vcm cap_cmim w={cside(37.5)} l={cside(37.5)}
xsn_db xn_db vcm cap_cmim w={cside(37.5)} l={cside(37.5)}
xfp_db xp_db on_db cap_cmim w={cside(37.5)} l={cside(37.5)}
xfn_db xn_db op_db cap_cmim w={cside(37.5)} l={cside(37.5)}
rip_db ip_db vcmi 1k
rin_db in_db vcmi 1k
xlp_db op_db vcmi cap_cmim w={cside(30)} l={cside(30)}
xln_db on_db vcmi cap_cmim w={cside(30)} l={cside(30)}
xwp_db op_db 0 cap_cmim w={cside(50)} l={cside(50)}
xwn_db on_db 0 cap_cmim w={cside(50)} l={cside(50)}
vbo1_db gc1_db bo1_db dc 0 ac 0
vbo2_db gc2_db bo2_db dc 0 ac 0
ibo1_db 0 bo1_db dc 0 ac 0
ibo2_db 0 bo2_db dc 0 ac 0
cgc1_db gc1_db 0 1e-18
cgc2_db gc2_db 0 1e-18

* OTA-A pair a without pair b, loaded as instance aa
xo_ni yp_ni yn_ni op_ni on_ni cfo_ni vdda vbn vcn3 vcp vdda 0 ota_noidle k=1
xc_ni op_ni on_ni cfo_ni vcm vbp vdda 0 0 vdda vdda 0 cmfb k=1
bh_ni hh_ni 0 v = v(vbp) + (v(op_ni)+v(on_ni))/2 - v(vcm)
rh_ni hh_ni cfo_ni 1meg
vpp_ni yp_ni xp_ni dc 0 ac 0
vpn_ni yn_ni xn_ni dc 0 ac 0 180
rbp_ni xp_ni vcmi 10meg
rbn_ni xn_ni vcmi 10meg
xsp_ni xp_ni vcm cap_cmim w={cside(300)} l={cside(300)}
xsn_ni xn_ni vcm cap_cmim w={cside(300)} l={cside(300)}
xfp_ni xp_ni on_ni cap_cmim w={cside(350)} l={cside(350)}
xfn_ni xn_ni op_ni cap_cmim w={cside(350)} l={cside(350)}
xlp_ni op_ni vcmi cap_cmim w={cside(650)} l={cside(650)}
xln_ni on_ni vcmi cap_cmim w={cside(650)} l={cside(650)}
xwp_ni op_ni 0 cap_cmim w={cside(150)} l={cside(150)}
xwn_ni on_ni 0 cap_cmim w={cside(150)} l={cside(150)}

* OTA-A pair a with its outputs held at VCM, for gm
xo_gm gp_gm gn_gm vcmi vcmi ho_gm hn_gm vbp vdda 0 vbn vcn3 vcp
+ ga1_gm ga1_gm ga2_gm ga2_gm gb1_gm gb1_gm gb2_gm gb2_gm vdda 0 ota k=1
vgp_gm gp_gm vcmi dc 0 ac 0
vgn_gm gn_gm vcmi dc 0 ac 0 180
vhp_gm ho_gm vcm 0
vhn_gm hn_gm vcm 0

.control
set num_threads=1
set insts = ( aa ab ba bb ca cb da db )
set biases = ( a b )
set cols = ( loop_aa loop_ab loop_ba loop_bb loop_ca loop_cb loop_da loop_db )
set bcols = ( loop_a loop_b )
set wr_singlescale
set wr_vecnames
op

* Each loop run writes its return-side voltages or its injection currents,
* from which the post script forms every loop gain and margin.

* differential loop, voltage injection (also open-loop gain and gm)
foreach i $insts
  alter vpp_$i acmag = 1
  alter vpn_$i acmag = 1
end
alter vpp_ni acmag = 1
alter vpn_ni acmag = 1
alter vgp_gm acmag = 0.5
alter vgn_gm acmag = 0.5
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = v(xp_$i)
end
wrdata loop_mdac_volt.txt $cols
set pvolt = $curplot
alter vpp_ni acmag = 0
alter vpn_ni acmag = 0
alter vgp_gm acmag = 0
alter vgn_gm acmag = 0

* differential loop, current injection
foreach i $insts
  alter vpp_$i acmag = 0
  alter vpn_$i acmag = 0
  alter iip_$i acmag = 1
  alter iin_$i acmag = 1
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = i(vpp_$i)
end
wrdata loop_mdac_curr.txt $cols

* CM loop, voltage then current injection
foreach i $insts
  alter iip_$i acmag = 0
  alter iin_$i acmag = 0
  alter vpc_$i acmag = 1
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = v(cf_$i)
end
wrdata loop_cm_volt.txt $cols
foreach i $insts
  alter vpc_$i acmag = 0
  alter icm_$i acmag = 1
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = i(vpc_$i)
end
wrdata loop_cm_curr.txt $cols
foreach i $insts
  alter icm_$i acmag = 0
end

* booster loops, differential, voltage then current injection
foreach i $insts
  alter vbo1_$i acmag = 1
  alter vbo2_$i acmag = 1
  alter vbo2_$i acphase = 180
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = v(bo1_$i)
end
wrdata loop_boost_volt.txt $cols
foreach i $insts
  alter vbo1_$i acmag = 0
  alter vbo2_$i acmag = 0
  alter ibo1_$i acmag = 1
  alter ibo2_$i acmag = 1
  alter ibo2_$i acphase = 180
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = i(vbo1_$i)
end
wrdata loop_boost_curr.txt $cols

* booster loops, common mode
foreach i $insts
  alter ibo1_$i acmag = 0
  alter ibo2_$i acmag = 0
  alter ibo2_$i acphase = 0
  alter vbo1_$i acmag = 1
  alter vbo2_$i acmag = 1
  alter vbo2_$i acphase = 0
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = v(bo1_$i)
end
wrdata loop_boost_cm_volt.txt $cols
foreach i $insts
  alter vbo1_$i acmag = 0
  alter vbo2_$i acmag = 0
  alter ibo1_$i acmag = 1
  alter ibo2_$i acmag = 1
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = i(vbo1_$i)
end
wrdata loop_boost_cm_curr.txt $cols

* differential loop with the cascode gates held in AC, for the second pole
foreach i $insts
  alter ibo1_$i acmag = 0
  alter ibo2_$i acmag = 0
  alter cgc1_$i = 1
  alter cgc2_$i = 1
  alter vpp_$i acmag = 1
  alter vpn_$i acmag = 1
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = v(xp_$i)
end
wrdata loop_held_volt.txt $cols
foreach i $insts
  alter vpp_$i acmag = 0
  alter vpn_$i acmag = 0
  alter iip_$i acmag = 1
  alter iin_$i acmag = 1
end
ac dec 20 1k 10g
foreach i $insts
  let loop_$i = i(vpp_$i)
end
wrdata loop_held_curr.txt $cols
foreach i $insts
  alter iip_$i acmag = 0
  alter iin_$i acmag = 0
  alter cgc1_$i = 1e-18
  alter cgc2_$i = 1e-18
end

* vcn buffers of both BIAS copies, voltage then current injection
alter vbf_a acmag = 1
alter vbf_b acmag = 1
ac dec 20 1k 10g
foreach i $biases
  let loop_$i = v(vcnb_$i)
end
wrdata loop_vcn_volt.txt $bcols
alter vbf_a acmag = 0
alter vbf_b acmag = 0
alter ibf_a acmag = 1
alter ibf_b acmag = 1
ac dec 20 1k 10g
foreach i $biases
  let loop_$i = i(vbf_$i)
end
wrdata loop_vcn_curr.txt $bcols
alter ibf_a acmag = 0
alter ibf_b acmag = 0

* OTA-A pair a: gm per side, summing-node capacitance, gain without pair b
setplot $pvolt
let gmv = mag(i(vhp_gm) - i(vhn_gm))*1e3
let gmms = gmv[0]
echo "gm_a_ms = $&gmms"
let cinv = imag(-i(vpp_aa)/v(yp_aa))/(2*pi*frequency)*1e15
meas ac cinff find cinv at=10e6
echo "cin_a_ff = $&cinff"
let avni = v(op_ni) - v(on_ni)
let agni = v(yp_ni) - v(yn_ni)
let anidb = db(mag(avni[0]/agni[0]))
echo "gain_a_noidle_db = $&anidb"

* DC gain from one sweep of the common input offset vsw: each OTA's slope
* where its output crosses 0 and +-0.4 V differential, so an input offset
* under mismatch does not move the point
dc vsw -25m 25m 40u
let gsw = 1e9
let gain_a = 1e9
let gain_b = 1e9
foreach i $insts
  let vod = v(op_$i) - v(on_$i)
  let slope = deriv(vod)
  meas dc g0 find slope when vod=0
  let g0_$i = g0
  let gdb = db(g0)
  echo "gain_db_$i = $&gdb"
  meas dc ghi find slope when vod=0.4
  meas dc glo find slope when vod=-0.4
  meas dc vos find vsw when vod=0
  let vosmv = -vos*1e3
  echo "offset_mv_$i = $&vosmv"
  let gdb = db(ghi)
  echo "gain_swing_hi_db_$i = $&gdb"
  let gdb = db(glo)
  echo "gain_swing_lo_db_$i = $&gdb"
  if ghi lt gsw
    let gsw = ghi
  end
  if glo lt gsw
    let gsw = glo
  end
end
foreach i aa ba ca da
  if g0_$i lt gain_a
    let gain_a = g0_$i
  end
end
foreach i ab bb cb db
  if g0_$i lt gain_b
    let gain_b = g0_$i
  end
end
let gadb = db(gain_a)
let gbdb = db(gain_b)
echo "gain_a_db = $&gadb"
echo "gain_b_db = $&gbdb"
let gswdb = db(gsw)
echo "gain_swing_db = $&gswdb"
.endc
.end
