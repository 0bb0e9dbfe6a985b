* MDAC capacitors of stages 3 to 8, Cs in two halves and Cf as two units, top plates on the summing nodes
.subckt mdac_caps xp xn bpa bpb bpf bna bnb bnf cs_side=7.07u cf_side=7.07u

xcap xp bpa cap_cmim w={cs_side} l={cs_side}  $ Cs half, cs_side squared at 1.5 fF/um2
xcbp xp bpb cap_cmim w={cs_side} l={cs_side}
xcf1p xp bpf cap_cmim w={cf_side} l={cf_side}  $ Cf unit
xcf2p xp bpf cap_cmim w={cf_side} l={cf_side}
xcan xn bna cap_cmim w={cs_side} l={cs_side}
xcbn xn bnb cap_cmim w={cs_side} l={cs_side}
xcf1n xn bnf cap_cmim w={cf_side} l={cf_side}
xcf2n xn bnf cap_cmim w={cf_side} l={cf_side}
.ends mdac_caps
