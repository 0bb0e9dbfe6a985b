* MDAC capacitors of stages 1 and 2: 52 units of 25 fF, top plates on the summing nodes
* Each unit is its own instance, so LVS matches unit for unit and each takes its own mismatch draw.
.subckt mdac_units xp xn bpa bpb bpf bna bnb bnf

* positive side
xupa1 xp bpa cap_cmim w=4.03u l=4.03u  $ 4.03 um square, 25.0 fF with its edge
xupa2 xp bpa cap_cmim w=4.03u l=4.03u
xupa3 xp bpa cap_cmim w=4.03u l=4.03u
xupa4 xp bpa cap_cmim w=4.03u l=4.03u
xupa5 xp bpa cap_cmim w=4.03u l=4.03u
xupa6 xp bpa cap_cmim w=4.03u l=4.03u
xupb1 xp bpb cap_cmim w=4.03u l=4.03u
xupb2 xp bpb cap_cmim w=4.03u l=4.03u
xupb3 xp bpb cap_cmim w=4.03u l=4.03u
xupb4 xp bpb cap_cmim w=4.03u l=4.03u
xupb5 xp bpb cap_cmim w=4.03u l=4.03u
xupb6 xp bpb cap_cmim w=4.03u l=4.03u
xupf1 xp bpf cap_cmim w=4.03u l=4.03u
xupf2 xp bpf cap_cmim w=4.03u l=4.03u
xupf3 xp bpf cap_cmim w=4.03u l=4.03u
xupf4 xp bpf cap_cmim w=4.03u l=4.03u
xupf5 xp bpf cap_cmim w=4.03u l=4.03u
xupf6 xp bpf cap_cmim w=4.03u l=4.03u
xupf7 xp bpf cap_cmim w=4.03u l=4.03u
xupf8 xp bpf cap_cmim w=4.03u l=4.03u
xupf9 xp bpf cap_cmim w=4.03u l=4.03u
xupf10 xp bpf cap_cmim w=4.03u l=4.03u
xupf11 xp bpf cap_cmim w=4.03u l=4.03u
xupf12 xp bpf cap_cmim w=4.03u l=4.03u
xupf13 xp bpf cap_cmim w=4.03u l=4.03u
xupf14 xp bpf cap_cmim w=4.03u l=4.03u

* negative side
xuna1 xn bna cap_cmim w=4.03u l=4.03u
xuna2 xn bna cap_cmim w=4.03u l=4.03u
xuna3 xn bna cap_cmim w=4.03u l=4.03u
xuna4 xn bna cap_cmim w=4.03u l=4.03u
xuna5 xn bna cap_cmim w=4.03u l=4.03u
xuna6 xn bna cap_cmim w=4.03u l=4.03u
xunb1 xn bnb cap_cmim w=4.03u l=4.03u
xunb2 xn bnb cap_cmim w=4.03u l=4.03u
xunb3 xn bnb cap_cmim w=4.03u l=4.03u
xunb4 xn bnb cap_cmim w=4.03u l=4.03u
xunb5 xn bnb cap_cmim w=4.03u l=4.03u
xunb6 xn bnb cap_cmim w=4.03u l=4.03u
xunf1 xn bnf cap_cmim w=4.03u l=4.03u
xunf2 xn bnf cap_cmim w=4.03u l=4.03u
xunf3 xn bnf cap_cmim w=4.03u l=4.03u
xunf4 xn bnf cap_cmim w=4.03u l=4.03u
xunf5 xn bnf cap_cmim w=4.03u l=4.03u
xunf6 xn bnf cap_cmim w=4.03u l=4.03u
xunf7 xn bnf cap_cmim w=4.03u l=4.03u
xunf8 xn bnf cap_cmim w=4.03u l=4.03u
xunf9 xn bnf cap_cmim w=4.03u l=4.03u
xunf10 xn bnf cap_cmim w=4.03u l=4.03u
xunf11 xn bnf cap_cmim w=4.03u l=4.03u
xunf12 xn bnf cap_cmim w=4.03u l=4.03u
xunf13 xn bnf cap_cmim w=4.03u l=4.03u
xunf14 xn bnf cap_cmim w=4.03u l=4.03u
.ends mdac_units
