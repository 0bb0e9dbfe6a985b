* 1.5-bit MDAC switches with bootstrapped sampling and feedback gates, stages 1 to 4
.subckt mdac_boot inp inn xp xn outp outn gsp gsn gfp gfn pa pab pe hi lo
+ bpa bpb bpf bna bnb bnf vrefp vrefn vcmi vpump vdda vssa
+ wsa=4u wsf=8u wfb=8u wrn=4u wrp=8u wrs=2u

* input sampling, gates boosted to in + VDDA
xsap inp gsp bpa vssa sg13_lv_nmos w={wsa} l=0.13u  $ wsa for one Cs half
xsbp inp gsp bpb vssa sg13_lv_nmos w={wsa} l=0.13u
xsfp inp gsp bpf vssa sg13_lv_nmos w={wsf} l=0.13u  $ wsf = 2 x wsa, as Cf is about twice a Cs half
xsan inn gsn bna vssa sg13_lv_nmos w={wsa} l=0.13u
xsbn inn gsn bnb vssa sg13_lv_nmos w={wsa} l=0.13u
xsfn inn gsn bnf vssa sg13_lv_nmos w={wsf} l=0.13u

* feedback onto Cf while amplifying
xfbp outp gfp bpf vssa sg13_lv_nmos w={wfb} l=0.13u
xfbn outn gfn bnf vssa sg13_lv_nmos w={wfb} l=0.13u

xref xp xn bpa bpb bpf bna bnb bnf pa pab pe hi lo vrefp vrefn vcmi vpump vdda vssa mdac_ref wrn={wrn} wrp={wrp} wrs={wrs}
.ends mdac_boot
