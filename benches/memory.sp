* memory: stage-2 residue shift after an opposite full-scale previous sample
.include stage12.inc

* pump started near VCMI + VDDA, where it runs
.ic v(vpump)={vdd+0.37}

* The clock period stays 50 ns, and its high time is set after the second
* cycle so that the amplification phase lasts exactly 22 ns at the corner.
.param tlow=23.5n thigh={50n-tlow} tper=50n
.param vfs=0.198 prev=1 xin=0
.param tc={5n+thigh+tlow/2}

vclk clks 0 pulse(0 {vdd} 5n 100p 100p {thigh-100p} {tper})
rclk clks clk 50

* Samples 0 to 5 at zero, sample 6 at prev times full scale, sample 7 at xin,
* then zero. Sample 7 is late enough that the CMFB, the pump and vcn have left
* their start values behind. The input keeps the nominal timing, so its steps
* lie up to 1 ns off the middle of the low phase once the duty is set.
vinp inps 0 pwl(0 0.6 {tc+5*tper} 0.6 {tc+5*tper+0.2n} {0.6+prev*vfs} {tc+6*tper} {0.6+prev*vfs}
+ {tc+6*tper+0.2n} {0.6+xin*vfs} {tc+7*tper} {0.6+xin*vfs} {tc+7*tper+0.2n} 0.6)
rinp inps vinp 50
vinn inns 0 pwl(0 0.6 {tc+5*tper} 0.6 {tc+5*tper+0.2n} {0.6-prev*vfs} {tc+6*tper} {0.6-prev*vfs}
+ {tc+6*tper+0.2n} {0.6-xin*vfs} {tc+7*tper} {0.6-xin*vfs} {tc+7*tper+0.2n} 0.6)
rinn inns vinn 50

.csparam tperc = {tper}
.csparam vddc = {vdd}
.options method=gear reltol=1e-4 rshunt=1e11 gmin=1e-11
.save v(xfront.oap) v(xfront.oan) v(p1e) v(p2e) v(p2) v(sela) v(vdda) v(xfront.xcore.gca1)

.control
set num_threads=1

* Each run stops after the second amplification phase, which ran at the
* nominal duty, and takes the clock's high time that gives 22 ns from there
* on. The stop lies before the next falling CLK edge, which already takes the
* new high time. Both runs do the same, so they share every step up to sample 6.
* CLK stays high for at most 27 ns at every corner, so the last measure, on
* the ninth falling edge of p1e, lies before the stop time.
let tstop = 5n + 8 * tperc + 30n
set tstop = "$&tstop"

* p2e falls once as CLK first rises, so phase k of either kind ends at fall k + 2
* of p2e and k + 1 of p1e; sample 7's residues are taken there
set k = 1
foreach level 1 -1
  alterparam prev = $level
  reset
  stop when time > 108n
  tran 0.2n $tstop
  delete all
  let half = 0.5 * v(vdda)
  meas tran vh find half at=1n
  meas tran amp0 trig v(p2) val=vh rise=2 targ v(p2e) val=vh fall=3
  let width = tperc - (23.5n + 22n - amp0) - 100p
  alter @vclk[pulse] = [ 0 $&vddc 5n 100p 100p $&width $&tperc ]
  resume
  let res = v(xfront.oap) - v(xfront.oan)
  let half = 0.5 * v(vdda)
  meas tran vh find half at=1n
  meas tran amp trig v(p2) val=vh rise=8 targ v(p2e) val=vh fall=9
  meas tran r1 find res when v(p2e)=vh fall=9
  meas tran r2 find res when v(p1e)=vh fall=9
  set r1_$k = "$&r1"
  set r2_$k = "$&r2"
  set amp_ns = "$&amp"
  set k = 2
end
let ampns = 1e9 * $amp_ns
echo "amp_ns = $&ampns"

* pair a's cascode gates after the select of sample 7's amplification phase
meas tran tsel when v(sela)=vh rise=8
meas tran tend when v(p2e)=vh fall=9
meas tran gfinal find v(xfront.xcore.gca1) at=tend
let away = abs(v(xfront.xcore.gca1) - gfinal) gt 1m
let inside = (time gt tsel) * (time lt tend)
let tlast = vecmax(away * inside * time)
let gate_ns = 1e9 * (tlast - tsel)
echo "cascode_gate_ns = $&gate_ns"

let shift = 1e3 * abs($r2_1 - $r2_2)
let shift1 = 1e3 * abs($r1_1 - $r1_2)
echo "stage1_shift_mv = $&shift1"
echo "shift_mv = $&shift"
.endc
.end
