* Constant-gm bias, cascode and common-mode references, reset-gate pump

.subckt bias vbn vcn vcnbuf vcp vbp vcmi vpump ck ckb vdda vssa lrcn=43.05 lrcp=48 wcnd=15 lcnd=0.5 wcpp=16 lcpp=0.35 wbpl=8 lbpl=0.35 wbpc=20 lbpc=0.35

* constant-gm core
xref vbn vbn vssa vssa sg13_lv_nmos w=6u l=1u  $ 1/20 of OTA-A's tail, same L
xdeg vpg vbn ndeg vssa sg13_lv_nmos w=96u l=4u ng=16  $ four times xref's W/L for the constant-gm ratio, L = 4 um for the slow ramp
xrdeg ndeg vssa vssa rppd w=1u l=35u b=0  $ 35 squares set the core current
xmirp vpg vpg vdda vdda sg13_lv_pmos w=20u l=2u ng=4  $ long L for supply rejection
xsrcp vbn vpg vdda vdda sg13_lv_pmos w=20u l=2u ng=4  $ matches xmirp
xcbn vbn vssa cap_cmim w=35u l=35u  $ about 1.8 pF on vbn

* start-up
xsup su vssa vdda vdda sg13_lv_pmos w=0.3u l=20u  $ weak, always-on pull-up
xsdn su vbn vssa vssa sg13_lv_nmos w=4u l=0.5u  $ overrides xsup once vbn is up
xskick vpg su vbn vssa sg13_lv_nmos w=1u l=0.5u  $ pulls vpg down until the core runs

* input common mode: pair Vgs over the tail and switch drop
xcmip vcmi vpg vdda vdda sg13_lv_pmos w=20u l=2u ng=4  $ one core current
xcmin vcmi vcmi ncmi vssa sg13_lv_nmos w=5u l=0.5u  $ input device density at the core current
xrcmi ncmi vssa vssa rppd w=0.5u l=25.7u b=0  $ tail Vds plus the source switch drop
xccmi vcmi vssa cap_cmim w=40u l=40u  $ about 2.4 pF on vcmi

* N cascode booster supply and its buffer
* vcn sits one booster Vsg above the wanted pair drain voltage, which the
* replica follower xcnd adds to the drop across xrcn. xcns feeds vcn about
* the boosters' static current and the average charge that the pair selects
* draw, so the buffer only corrects the rest and keeps its offset small.
* Near 1 V at ss_hot xcnp runs out of headroom under vcnr, so we feed xrcn
* from its own source xcnr. The starved xcnp then moves the follower's Vsg
* by a few mV, while the drop across xrcn holds.
xcnr ncn vpg vdda vdda sg13_lv_pmos w=20u l=2u ng=4  $ one core current, with headroom to spare on the slow ramp
xrcn ncn vssa vssa rppd w=0.5u l={lrcn*1u} b=0  $ sets the pair drain voltage, 43.05 squares allow for the follower's larger Vsd
xcnp vcnr vpg vdda vdda sg13_lv_pmos w=20u l=2u ng=4  $ one core current
xcnd vcnr ncn vssa vdda sg13_lv_pmos w={wcnd*1u} l={lcnd*1u} ng={floor(wcnd/1.5+0.5)}  $ booster replica as a follower, same L, finger width and density
xcns vcn vpg vdda vdda sg13_lv_pmos w=60u l=2u ng=15  $ three core currents

* vcn buffer
* The buffer's output vcnbuf and vcn, its load and feedback input, are
* separate ports that every parent joins, so that a testbench can break
* the loop there.
xbfi bd vcnr bt vssa sg13_lv_nmos w=80u l=0.5u ng=16  $ gm of 1.5 mS recovers the 10 pF from a select's droop with a 7 ns time constant
xbfo vcnbuf vcn bt vssa sg13_lv_nmos w=80u l=0.5u ng=16  $ matches xbfi
xbft bt vbn vssa vssa sg13_lv_nmos w=88u l=1u ng=16  $ 15 core currents
xbfd bd bd vdda vdda sg13_lv_pmos w=80u l=0.5u ng=16  $ mirror load
xbfm vcnbuf bd vdda vdda sg13_lv_pmos w=80u l=0.5u ng=16  $ matches xbfd
xccn1 vcn vssa cap_cmim w=57u l=57u  $ two halves of about 10 pF, each under the 5625 um2 MIM limit; hold vcn through each pair select
xccn2 vcn vssa cap_cmim w=57u l=57u  $ as xccn1

* P cascode gate
* The sink runs at low density and L = 10 um, so vcp's current barely moves
* while VDDA is still ramping.
xrcp vdda ncp vssa rppd w=0.5u l={lrcp*1u} b=0  $ load Vds across the replica
xcpp vcp vcp ncp vdda sg13_lv_pmos w={wcpp*1u} l={lcpp*1u}  $ P cascode replica, same L
xcpd vcd vpg vdda vdda sg13_lv_pmos w=16u l=4u ng=2  $ long L for the slow ramp
xcpg vcd vcd vssa vssa sg13_lv_nmos w=20u l=10u ng=2  $ long mirror
xcpn vcp vcd vssa vssa sg13_lv_nmos w=20u l=10u ng=2  $ matches xcpg
xccp vcp vssa cap_cmim w=25u l=25u  $ about 0.9 pF on vcp

* load replica for the CMFB reference
xbpl nbp vbp vdda vdda sg13_lv_pmos w={wbpl*1u} l={lbpl*1u}  $ 1/20 of the OTA-A load
xbpc vbp vcp nbp vdda sg13_lv_pmos w={wbpc*1u} l={lbpc*1u}  $ 1/20 of the OTA-A P cascode
xbpn vbp vbn vssa vssa sg13_lv_nmos w=3u l=1u  $ 1/40 of the tail, one side's current over 20
xcbp vbp vssa cap_cmim w=25u l=25u  $ about 0.9 pF on vbp

* charge pump to about vcmi + vdda for the reset gates
* A follower on a second vcmi replica feeds the pump, which keeps its
* current off vcmi.
xfbp vfb vpg vdda vdda sg13_lv_pmos w=6u l=2u  $ 0.3 core current
xfbf vfb vfb nfb vssa sg13_lv_nmos w=12u l=0.5u ng=2  $ cancels xpbf's Vgs
xfbr nfb nfb nfc vssa sg13_lv_nmos w=1.3u l=0.5u  $ input device density at this current
xrfb nfc vssa vssa rppd w=0.5u l=98.6u b=0  $ tail Vds plus the switch drop at this current
xpbf vdda vfb vpb vssa sg13_lv_nmos w=20u l=0.5u ng=4  $ follower, carries the pump current
xpbk vpb vbn vssa vssa sg13_lv_nmos w=3u l=1u  $ keeps the follower on when the pump idles
xcpbd vpb vssa cap_cmim w=37u l=37u  $ about 2 pF on the pump base
xckp ckd ck vdda vdda sg13_lv_pmos w=8u l=0.13u  $ drives the pump capacitor
xckn ckd ck vssa vssa sg13_lv_nmos w=4u l=0.13u  $ half of xckp
xckbp ckbd ckb vdda vdda sg13_lv_pmos w=8u l=0.13u  $ as xckp
xckbn ckbd ckb vssa vssa sg13_lv_nmos w=4u l=0.13u  $ as xckn
xcpa pa ckd cap_cmim w=45u l=45u  $ about 3 pF, ten times the reset-gate load
xcpb pb ckbd cap_cmim w=45u l=45u  $ as xcpa
xpan pa pb vpb vssa sg13_lv_nmos w=2u l=0.13u  $ cross-coupled recharge
xpbn pb pa vpb vssa sg13_lv_nmos w=2u l=0.13u  $ as xpan
xpap pa pb vpump vpump sg13_lv_pmos w=4u l=0.13u  $ transfers to vpump
xpbp pb pa vpump vpump sg13_lv_pmos w=4u l=0.13u  $ as xpap
xpre vdda vdda vpump vssa sg13_lv_nmos w=1u l=0.13u  $ presets vpump near VDDA at power-up
xcpump vpump vssa cap_cmim w=52u l=52u  $ about 4 pF, limits the ripple
.ends bias
