* 1.5-bit MDAC switches with transmission gates, stages 5 to 8
.subckt mdac_tg inp inn xp xn outp outn ps psb pa pab pe hi lo
+ bpa bpb bpf bna bnb bnf vrefp vrefn vcmi vpump vdda vssa
+ wsa=1u wsf=2u wfb=2u wrn=1u wrp=2u wrs=0.5u

* input sampling, PMOS at twice the NMOS width
xsapn inp ps bpa vssa sg13_lv_nmos w={wsa} l=0.13u  $ wsa for one Cs half
xsapp inp psb bpa vdda sg13_lv_pmos w={2*wsa} l=0.13u
xsbpn inp ps bpb vssa sg13_lv_nmos w={wsa} l=0.13u
xsbpp inp psb bpb vdda sg13_lv_pmos w={2*wsa} l=0.13u
xsfpn inp ps bpf vssa sg13_lv_nmos w={wsf} l=0.13u  $ wsf = 2 x wsa, as Cf is about twice a Cs half
xsfpp inp psb bpf vdda sg13_lv_pmos w={2*wsf} l=0.13u
xsann inn ps bna vssa sg13_lv_nmos w={wsa} l=0.13u
xsanp inn psb bna vdda sg13_lv_pmos w={2*wsa} l=0.13u
xsbnn inn ps bnb vssa sg13_lv_nmos w={wsa} l=0.13u
xsbnp inn psb bnb vdda sg13_lv_pmos w={2*wsa} l=0.13u
xsfnn inn ps bnf vssa sg13_lv_nmos w={wsf} l=0.13u
xsfnp inn psb bnf vdda sg13_lv_pmos w={2*wsf} l=0.13u

* feedback onto Cf while amplifying
xfbpn outp pa bpf vssa sg13_lv_nmos w={wfb} l=0.13u
xfbpp outp pab bpf vdda sg13_lv_pmos w={2*wfb} l=0.13u
xfbnn outn pa bnf vssa sg13_lv_nmos w={wfb} l=0.13u
xfbnp outn pab bnf vdda sg13_lv_pmos w={2*wfb} l=0.13u

xref xp xn bpa bpb bpf bna bnb bnf pa pab pe hi lo vrefp vrefn vcmi vpump vdda vssa mdac_ref wrn={wrn} wrp={wrp} wrs={wrs}
.ends mdac_tg
