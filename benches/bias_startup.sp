BIAS start-up from a VDDA ramp, with the four OTAs' bias loads and the reset-gate pump load

.options method=gear reltol=1e-4
.csparam rampc = {ramp_us}
.csparam vddc = {vdd}

* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdda 1

* 20 MHz pump clocks, 0 to VDDA, 0.2 ns edges, 200 ohm source
vclk clkn 0 pulse(0 1 20n 0.2n 0.2n 24.8n 50n)
bck ckr 0 v = v(vdda)*v(clkn)
rck ckr ck 200
bckb ckbr 0 v = v(vdda)*(1-v(clkn))
rckb ckbr ckb 200

xb vbn vcn vcn vcp vbp vcmi vpump ck ckb vdda 0 bias

* gate loads of OTA-A to -D (1 + 1/2 + 1/4 + 1/8 of OTA-A's)
xlbn vbn 0 cap_cmim w=30u l=30u
xlcn vcn 0 cap_cmim w=17u l=17u
xlcp vcp 0 cap_cmim w=28u l=28u
xlbp vbp 0 cap_cmim w=12u l=12u
xlcmi vcmi 0 cap_cmim w=18u l=18u

* booster sinks of the selected pairs, which vcn feeds
xlbst vcn vbn 0 0 sg13_lv_nmos w=15u l=1u ng=30

* reset-gate drivers, 300 fF charged from vpump in each half cycle
bga gar 0 v = v(vpump)*(1-v(clkn))
rga gar ga 1k
bgb gbr 0 v = v(vpump)*v(clkn)
rgb gbr gb 1k
bgna gnar 0 v = v(vdda)*(1-v(clkn))
rgna gnar gna 1k
bgnb gnbr 0 v = v(vdda)*v(clkn)
rgnb gnbr gnb 1k
xsa la ga vpump vpump sg13_lv_pmos w=4u l=0.13u
xra la gna 0 0 sg13_lv_nmos w=2u l=0.13u
xca la 0 cap_cmim w=14u l=14u
xsb lb gb vpump vpump sg13_lv_pmos w=4u l=0.13u
xrb lb gnb 0 0 sg13_lv_nmos w=2u l=0.13u
xcb lb 0 cap_cmim w=14u l=14u

.control
set num_threads=1
save v(xb.vpb) v(vdda) v(xb.ndeg) v(xb.ncmi) v(xb.ncn) v(xb.ncp) v(vpump) v(vcn) v(vcmi)
let tstop = (rampc + 10)*1u
let tfin = tstop - 1u
tran 1n $&tstop

* A branch has settled once its current stays within 5 % of its final value.
* The currents are read as the drops across their rppd resistors.
meas tran t90 when v(vdda)=$&vddc*0.9 rise=1
let icore = v(xb.ndeg)
let icmi = v(xb.ncmi)
let icn = v(xb.ncn)
let icp = v(vdda) - v(xb.ncp)
let worst = 0
foreach branch icore icmi icn icp
  meas tran fin avg $branch from=$&tfin to=$&tstop
  let outside = abs($branch/fin - 1) gt 0.05
  let tlast = vecmax(outside*time)
  let late = (tlast - t90)*1e6
  echo "settle_us_$branch = $&late"
  if late gt worst
    let worst = late
  end
end
meas tran vpfin avg v(vpump) from=$&tfin to=$&tstop
meas tran vpmin min v(vpump) from=$&tfin to=$&tstop
meas tran vcmifin avg v(vcmi) from=$&tfin to=$&tstop
meas tran vpbfin avg v(xb.vpb) from=$&tfin to=$&tstop
echo "vpump_v = $&vpfin"
echo "vpump_min_v = $&vpmin"
echo "vcmi_v = $&vcmifin"
meas tran vcnfin avg v(vcn) from=$&tfin to=$&tstop
let tlate = t90 + 2e-6
meas tran vcnlate find v(vcn) at=$&tlate
let vcndev = (vcnlate - vcnfin)*1e3
echo "vcn_v = $&vcnfin"
echo "vcn_late_mv = $&vcndev"
echo "settle_us = $&worst"
.endc
.end
