* settle: stage-1 residue error at the end of a 22 ns amplification phase
.include stage12.inc

* pump started near VCMI + VDDA, where it runs
.ic v(vpump)={vdd+0.37}

* The clock period stays 50 ns, and its low time is set so that the
* amplification phase lasts exactly 22 ns at the corner. A reference run
* stretches only the measured phase, so it shares that phase's history: the
* clock stops after npulse cycles and resumes stretch later.
.param tlow=23.5n thigh={50n-tlow} tper=50n
.param npulse=9 stretch=0
.param vfs=0.198 tc={5n+thigh+tlow/2}
.param vdac=0.0505

vclk clka 0 pulse(0 {vdd} 5n 100p 100p {thigh-100p} {tper} {npulse})
vclkr clks clka pulse(0 {vdd} {5n+npulse*tper+stretch} 100p 100p {thigh-100p} {tper})
rclk clks clk 50

* Samples alternate between -0.99 and +0.99 of full scale, so samples 5, 6
* and 7 leave residues of +0.39, -0.39 and 0 V after the opposite residue.
* Sample 8 lies 1 mV above the +Vref/4 threshold, for the DAC delay.
vinp inpa 0 pulse({0.6-vfs} {0.6+vfs} {tc} 0.2n 0.2n {tper-0.2n} {2*tper})
vinpc inps inpa pwl(0 0 {tc+6*tper} 0 {tc+6*tper+0.2n} {-vfs} {tc+7*tper} {-vfs} {tc+7*tper+0.2n} {vfs+vdac})
rinp inps vinp 50
vinn inna 0 pulse({0.6+vfs} {0.6-vfs} {tc} 0.2n 0.2n {tper-0.2n} {2*tper})
vinnc inns inna pwl(0 0 {tc+6*tper} 0 {tc+6*tper+0.2n} {vfs} {tc+7*tper} {vfs} {tc+7*tper+0.2n} {-vfs-vdac})
rinn inns vinn 50

.csparam tperc = {tper}
.options method=gear reltol=1e-4 rshunt=1e11 gmin=1e-11
.save v(xfront.oap) v(xfront.oan) v(p2e) v(p2) v(sto) v(vdda) v(xfront.xcore.xmdac1.xref.nrb)
.tran 0.2n 110n

.control
set num_threads=1

* phase length: two cycles at the nominal duty, then the low time that gives 22 ns
run
let half = 0.5 * v(vdda)
meas tran vh find half at=1n
meas tran amp0 trig v(p2) val=vh rise=2 targ v(p2e) val=vh fall=3
let low = 23.5n + 22n - amp0
set low = "$&low"
alterparam tlow = $low
reset
tran 0.2n 457n
let res = v(xfront.oap) - v(xfront.oan)
let half = 0.5 * v(vdda)
meas tran vh find half at=1n
* p2e falls once as CLK first rises, so phase k ends at its fall k + 2
meas tran amp trig v(p2) val=vh rise=6 targ v(p2e) val=vh fall=7
meas tran fast5 find res when v(p2e)=vh fall=7
meas tran fast6 find res when v(p2e)=vh fall=8
meas tran fast7 find res when v(p2e)=vh fall=9
meas tran dacdelay trig v(p2) val=vh rise=9 targ v(xfront.xcore.xmdac1.xref.nrb) val=vh rise=1 td=405n
meas tran strobedelay trig v(sto) val=vh rise=9 targ v(xfront.xcore.xmdac1.xref.nrb) val=vh rise=1 td=405n
let ampns = 1e9 * amp
let dacns = 1e9 * dacdelay
let strobens = 1e9 * strobedelay
echo "amp_ns = $&ampns"
echo "dac_delay_ns = $&dacns"
echo "strobe_to_dac_ns = $&strobens"
set fast = ( $&fast5 $&fast6 $&fast7 )
set cycle = ( 5 6 7 )
set label = ( plus minus zero )

* one reference run for each measured phase
* The loop keeps its state in shell variables, because reset drops vectors.
set worst = 0
set k = 1
repeat 3
  set m = $cycle[$k]
  set f = $fast[$k]
  set name = $label[$k]
  let edge = $m + 1
  let fall = $m + 2
  let stop = 5n + edge * tperc + 150n + 3n
  set edge = "$&edge"
  set fall = "$&fall"
  set stop = "$&stop"
  alterparam npulse = $edge
  alterparam stretch = 150n
  reset
  tran 0.2n $stop
  let res = v(xfront.oap) - v(xfront.oan)
  let half = 0.5 * v(vdda)
  meas tran vh find half at=1n
  meas tran slow find res when v(p2e)=vh fall=$fall
  let err = 1e3 * ($f - slow)
  let resmv = 1e3 * $f
  echo "residue_mv_$name = $&resmv"
  echo "error_mv_$name = $&err"
  let size = abs(err)
  if size gt $worst
    set worst = "$&size"
  end
  let next = $k + 1
  set k = "$&next"
end
echo "error_mv = $worst"
.endc
.end
