* MDAC summing-node reset, reset-gate level shifter, DAC decoding and reference switches
.subckt mdac_ref xp xn bpa bpb bpf bna bnb bnf pa pab pe hi lo vrefp vrefn vcmi vpump vdda vssa
+ wrn=4u wrp=8u wrs=2u

* summing-node reset to VCMI
xrsp xp gr vcmi vssa sg13_lv_nmos w={wrs} l=0.13u  $ wrs, gate lifted to VPUMP, so Vgs is VDDA at VCMI
xrsn xn gr vcmi vssa sg13_lv_nmos w={wrs} l=0.13u

* reset gate level shifter to VPUMP
* The cross pair switches its inner nodes ha and hb between about VCMI and
* VPUMP, behind PMOS cascodes with their gates on VCMI, and the NMOS cascodes
* keep VPUMP off the pull-downs. Between edges no device carries more than
* VDDA. While an output rises, its PMOS cascode briefly carries more from
* drain to source, until the output catches up with its inner node.
xmlsip peb pe vdda vdda sg13_lv_pmos w=2u l=0.13u  $ 2/1 um, also drives the hb kick
xmlsin peb pe vssa vssa sg13_lv_nmos w=1u l=0.13u
xmlskp pek peb vdda vdda sg13_lv_pmos w=1u l=0.13u  $ 1/0.5 um, ha kick driver, keeps that load off pe
xmlskn pek peb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmlspa ha hb vpump vpump sg13_lv_pmos w=1u l=0.13u  $ 1 um, pulls gr to VPUMP in about 1 ns
xmlspb hb ha vpump vpump sg13_lv_pmos w=1u l=0.13u
xmlcpa gr vcmi ha vpump sg13_lv_pmos w=4u l=0.13u  $ 4 um, gate on VCMI, so Vgs is at most VDDA; wide, so gr follows ha
xmlcpb grb vcmi hb vpump sg13_lv_pmos w=4u l=0.13u
* An inner node only falls to VCMI + |Vtp| through its cascode, which leaves
* the cross pair almost no gate drive at 1.08 V and ss. Each inner node is
* kicked down by about 0.7 VDDA as its output falls.
xmlka ha pek cap_cmim w=3.1u l=3.1u  $ about 15 fF, twice the inner node
xmlkb hb peb cap_cmim w=3.1u l=3.1u
xmlsca gr vdda gra vssa sg13_lv_nmos w=2u l=0.13u  $ 2 um, gate at VDDA, keeps VPUMP off the pull-down
xmlsna gra peb vssa vssa sg13_lv_nmos w=2u l=0.13u  $ 2 um, gr falls 0.14 ns after p1e at tt, 0.21 ns ahead of p1
xmlscb grb vdda grbb vssa sg13_lv_nmos w=2u l=0.13u
xmlsnb grbb pe vssa vssa sg13_lv_nmos w=2u l=0.13u

* DAC decoding: half a follows the low comparator, half b the high one
xmdap1 pra pa vdda vdda sg13_lv_pmos w=1u l=0.13u  $ 1 um NAND, drives a wrp reference PMOS and an inverter
xmdap2 pra lo vdda vdda sg13_lv_pmos w=1u l=0.13u
xmdan1 pra pa das vssa sg13_lv_nmos w=1u l=0.13u
xmdan2 das lo vssa vssa sg13_lv_nmos w=1u l=0.13u
xmdaip nra pra vdda vdda sg13_lv_pmos w=1u l=0.13u  $ 1/0.5 um, drives a wrn reference NMOS
xmdain nra pra vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmdbp1 dbs pab vdda vdda sg13_lv_pmos w=2u l=0.13u  $ 2 um series PMOS against 0.5 um NMOS, drives a wrn NMOS
xmdbp2 nna lo dbs vdda sg13_lv_pmos w=2u l=0.13u
xmdbn1 nna pab vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmdbn2 nna lo vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmdbip pna nna vdda vdda sg13_lv_pmos w=1u l=0.13u  $ 1/0.5 um, drives a wrp reference PMOS
xmdbin pna nna vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmdcp1 prb pa vdda vdda sg13_lv_pmos w=1u l=0.13u
xmdcp2 prb hi vdda vdda sg13_lv_pmos w=1u l=0.13u
xmdcn1 prb pa dcs vssa sg13_lv_nmos w=1u l=0.13u
xmdcn2 dcs hi vssa vssa sg13_lv_nmos w=1u l=0.13u
xmdcip nrb prb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmdcin nrb prb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmddp1 dds pab vdda vdda sg13_lv_pmos w=2u l=0.13u
xmddp2 nnb hi dds vdda sg13_lv_pmos w=2u l=0.13u
xmddn1 nnb pab vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmddn2 nnb hi vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmddip pnb nnb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmddin pnb nnb vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* reference switches, VREFP through PMOS and VREFN through NMOS
xrpap vrefp pra bpa vdda sg13_lv_pmos w={wrp} l=0.13u  $ wrp = 2 x wrn, PMOS with 0.8 V of Vsg
xrnap vrefn nna bpa vssa sg13_lv_nmos w={wrn} l=0.13u  $ wrn, NMOS with VDDA - 0.4 V of Vgs
xrpbp vrefp prb bpb vdda sg13_lv_pmos w={wrp} l=0.13u
xrnbp vrefn nnb bpb vssa sg13_lv_nmos w={wrn} l=0.13u
xrnan vrefn nra bna vssa sg13_lv_nmos w={wrn} l=0.13u
xrpan vrefp pna bna vdda sg13_lv_pmos w={wrp} l=0.13u
xrnbn vrefn nrb bnb vssa sg13_lv_nmos w={wrn} l=0.13u
xrpbn vrefp pnb bnb vdda sg13_lv_pmos w={wrp} l=0.13u
.ends mdac_ref
