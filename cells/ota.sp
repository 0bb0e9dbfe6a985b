* Shared telescopic OTA with two selectable input pairs and gain-boosted N cascodes

.subckt ota inpa inna inpb innb outp outn vcmfb sela selb vbn vcn vcp
+ boosta1 gca1 boosta2 gca2 boostb1 gcb1 boostb2 gcb2 vdda vssa k=1 wc=80 lc=0.5 wbt=12 lbt=0.5 wbk=4 lbk=1 wl=160 ll=0.35 wp=400 lp=0.35

* tail and source switches
xtail tail vbn vssa vssa sg13_lv_nmos w={120u*k} l=1u ng={max(1,floor(12*k+0.5))}  $ 20 times xref in BIAS, L = 1 um like the reference
xswa sa sela tail vssa sg13_lv_nmos w={20u*k} l=0.13u ng={max(1,floor(4*k+0.5))}  $ minimum L for a small drop at the full tail current
xswb sb selb tail vssa sg13_lv_nmos w={20u*k} l=0.13u ng={max(1,floor(4*k+0.5))}  $ as xswa

* input pair a with its own cascode
xina1 da1 inpa sa vssa sg13_lv_nmos w={50u*k} l=0.5u ng={max(1,floor(10*k+0.5))}  $ gm/Id near 20 for gm and headroom, L = 0.5 um for gm x ro
xina2 da2 inna sa vssa sg13_lv_nmos w={50u*k} l=0.5u ng={max(1,floor(10*k+0.5))}  $ as xina1
xcasa1 outn gca1 da1 vssa sg13_lv_nmos w={wc*1u*k} l={lc*1u} ng={max(1,floor(wc/10*k+0.5))}  $ wide for a low Vdsat, so the low output swing holds at ss
xcasa2 outp gca2 da2 vssa sg13_lv_nmos w={wc*1u*k} l={lc*1u} ng={max(1,floor(wc/10*k+0.5))}  $ as xcasa1

* input pair b with its own cascode
xinb1 db1 inpb sb vssa sg13_lv_nmos w={50u*k} l=0.5u ng={max(1,floor(10*k+0.5))}  $ as xina1
xinb2 db2 innb sb vssa sg13_lv_nmos w={50u*k} l=0.5u ng={max(1,floor(10*k+0.5))}  $ as xina1
xcasb1 outn gcb1 db1 vssa sg13_lv_nmos w={wc*1u*k} l={lc*1u} ng={max(1,floor(wc/10*k+0.5))}  $ as xcasa1
xcasb2 outp gcb2 db2 vssa sg13_lv_nmos w={wc*1u*k} l={lc*1u} ng={max(1,floor(wc/10*k+0.5))}  $ as xcasa1

* PMOS cascode load
* The boosted N side leaves the gain to the P side, so the load runs at
* L = 0.35 um and low density to keep its Vdsat small at the high swing.
xldp yp vcmfb vdda vdda sg13_lv_pmos w={wl*1u*k} l={ll*1u} ng={max(1,floor(wl/10*k+0.5))}  $ 20 times xbpl in BIAS
xldn yn vcmfb vdda vdda sg13_lv_pmos w={wl*1u*k} l={ll*1u} ng={max(1,floor(wl/10*k+0.5))}  $ as xldp
xpcp outp vcp yp vdda sg13_lv_pmos w={wp*1u*k} l={lp*1u} ng={max(1,floor(wp/10*k+0.5))}  $ 20 times xbpc in BIAS, wide for the swing
xpcn outn vcp yn vdda sg13_lv_pmos w={wp*1u*k} l={lp*1u} ng={max(1,floor(wp/10*k+0.5))}  $ as xpcp

* cascode boosters of pair a
* Each booster is a PMOS common-source stage from the switched supply ba.
* vcn is one booster Vsg above the wanted pair drain voltage, so the
* booster holds da1 and da2 there. Each booster output and the cascode gate
* it drives are separate ports, joined in every parent, so that a testbench
* can break the booster loop between them.
xbsa ba selan vcn vdda sg13_lv_pmos w={max(1u,24u*k)} l=0.13u  $ minimum L, small drop while the boosters charge the cascode gates
xbta1 boosta1 da1 ba vdda sg13_lv_pmos w={wbt*1u*k} l={lbt*1u} ng={max(1,floor(8*k+0.5))}  $ wide, so it charges the cascode gate within 2 ns of a select; density of xcnd in BIAS, L = 0.5 um for the gain at swing
xbta2 boosta2 da2 ba vdda sg13_lv_pmos w={wbt*1u*k} l={lbt*1u} ng={max(1,floor(8*k+0.5))}  $ as xbta1
xbka1 boosta1 vbn vssa vssa sg13_lv_nmos w={wbk*1u*k} l={lbk*1u}  $ 1/30 of the tail current; one wide finger, because 0.5 um fingers sat 17 to 30 mV off xref in threshold
xbka2 boosta2 vbn vssa vssa sg13_lv_nmos w={wbk*1u*k} l={lbk*1u}  $ as xbka1

* cascode boosters of pair b
xbsb bb selbn vcn vdda sg13_lv_pmos w={max(1u,24u*k)} l=0.13u  $ as xbsa
xbtb1 boostb1 db1 bb vdda sg13_lv_pmos w={wbt*1u*k} l={lbt*1u} ng={max(1,floor(8*k+0.5))}  $ as xbta1
xbtb2 boostb2 db2 bb vdda sg13_lv_pmos w={wbt*1u*k} l={lbt*1u} ng={max(1,floor(8*k+0.5))}  $ as xbta1
xbkb1 boostb1 vbn vssa vssa sg13_lv_nmos w={wbk*1u*k} l={lbk*1u}  $ as xbka1
xbkb2 boostb2 vbn vssa vssa sg13_lv_nmos w={wbk*1u*k} l={lbk*1u}  $ as xbka1

* pair a select
* The clamps and the booster supply switch share selan, so on its falling
* edge the clamps let go near Vtn, before the switch conducts near
* vcn - |Vtp|.
xinvap selan sela vdda vdda sg13_lv_pmos w=4u l=0.13u  $ drives the clamps and xbsa in about 0.1 ns
xinvan selan sela vssa vssa sg13_lv_nmos w=2u l=0.13u  $ half of xinvap
xgan1 gca1 selan vssa vssa sg13_lv_nmos w={max(0.5u,4u*k)} l=0.13u  $ holds the idle cascode gate at ground
xgan2 gca2 selan vssa vssa sg13_lv_nmos w={max(0.5u,4u*k)} l=0.13u  $ as xgan1
xcla1 da1 selan vssa vssa sg13_lv_nmos w={max(0.5u,2u*k)} l=0.13u  $ holds the idle drain, carries no current
xcla2 da2 selan vssa vssa sg13_lv_nmos w={max(0.5u,2u*k)} l=0.13u  $ as xcla1

* pair b select
xinvbp selbn selb vdda vdda sg13_lv_pmos w=4u l=0.13u  $ as xinvap
xinvbn selbn selb vssa vssa sg13_lv_nmos w=2u l=0.13u  $ as xinvan
xgbn1 gcb1 selbn vssa vssa sg13_lv_nmos w={max(0.5u,4u*k)} l=0.13u  $ as xgan1
xgbn2 gcb2 selbn vssa vssa sg13_lv_nmos w={max(0.5u,4u*k)} l=0.13u  $ as xgan1
xclb1 db1 selbn vssa vssa sg13_lv_nmos w={max(0.5u,2u*k)} l=0.13u  $ as xcla1
xclb2 db2 selbn vssa vssa sg13_lv_nmos w={max(0.5u,2u*k)} l=0.13u  $ as xcla1

.ends ota
