* MDAC summing-node reset, reset-gate level shifter, DAC decoding and reference switches
.subckt mdac_ref xp xn bpa bpb bpf bna bnb bnf pa pab pe hi lo vrefp vrefn vcmi vpump vdda vssa
+ wrn=4u wrp=8u wrs=2u

* summing-node reset to VCMI
xrsp xp gr vcmi vssa sg13_lv_nmos w={wrs} l=0.13u  $ wrs, gate lifted to VPUMP, so Vgs is VDDA at VCMI
xrsn xn gr vcmi vssa sg13_lv_nmos w={wrs} l=0.13u

* reset gate level shifter to VPUMP
* The latch u, ub is driven by its two capacitors and switches between about
* VPUMP - 0.8 VDDA and VPUMP. Its PMOS restore the high side. The
* pull-up drives gr through a PMOS cascode with its gate on VCMI, and the NMOS
* cascode keeps VPUMP off the pull-down. Between edges no device carries more
* than VDDA. While gr rises, the cascode briefly carries more from drain to
* source, until gr catches up with ha.
xmlsip peb pe vdda vdda sg13_lv_pmos w=2u l=0.13u  $ 2/1 um, drives the pull-down and the ub capacitor
xmlsin peb pe vssa vssa sg13_lv_nmos w=1u l=0.13u
xmlskp pek peb vdda vdda sg13_lv_pmos w=1u l=0.13u  $ 1/0.5 um, drives the u capacitor only
xmlskn pek peb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmlku u pek cap_cmim w=4u l=4u  $ about 25 fF, three times the latch node with its wiring
xmlkub ub peb cap_cmim w=4u l=4u
xmlspa u ub vpump vpump sg13_lv_pmos w=0.5u l=0.3u  $ long and narrow, so the low side leaks little in a half period
xmlspb ub u vpump vpump sg13_lv_pmos w=0.5u l=0.3u
* A latch node pushed far below its low level would stay there, because its
* partner then holds its restoring PMOS off, and the pull-up would fight the
* pull-down. These clamps hold each node above VDDA - Vtn, so any state
* recovers within one cycle and the latch PMOS see at most VCMI + Vtn. They
* draw from VPUMP, because the next rising kick returns what they gave to
* VPUMP, and clamps on VDDA pumped VPUMP 0.1 V high at ff_cold.
xmlsdu vpump vdda u vssa sg13_lv_nmos w=0.5u l=0.13u
xmlsdub vpump vdda ub vssa sg13_lv_nmos w=0.5u l=0.13u
xmlsup ha ub vpump vpump sg13_lv_pmos w=0.7u l=0.13u  $ 0.7 um; a stronger pull-up lifts gr before the summing nodes settle and takes the reset switches past 1.6 V gate to drain at ff_cold
xmlscp gr vcmi ha vpump sg13_lv_pmos w=4u l=0.13u  $ 4 um, gate on VCMI, so Vgs is at most VDDA; wide, so gr follows ha
xmlsca gr vdda gra vssa sg13_lv_nmos w=2u l=0.13u  $ 2 um, gate at VDDA, keeps VPUMP off the pull-down
xmlsna gra peb vssa vssa sg13_lv_nmos w=2u l=0.13u  $ 2 um, gr crosses VCMI 0.15 ns after p1e at tt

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
