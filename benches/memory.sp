* memory: stage-2 residue shift after an opposite full-scale previous sample
.include stage12.inc

.param thigh=26.5n tlow=23.5n tper={thigh+tlow}
.param vfs=0.198 prev=1 xin=0
.param tc={5n+thigh+tlow/2}

vclk clks 0 pulse(0 {vdd} 5n 100p 100p {thigh-100p} {tper})
rclk clks clk 50

* samples 0 and 1 at zero, sample 2 at prev times full scale, sample 3 at xin, then zero
vinp inps 0 pwl(0 0.6 {tc+tper} 0.6 {tc+tper+0.2n} {0.6+prev*vfs} {tc+2*tper} {0.6+prev*vfs}
+ {tc+2*tper+0.2n} {0.6+xin*vfs} {tc+3*tper} {0.6+xin*vfs} {tc+3*tper+0.2n} 0.6)
rinp inps vinp 50
vinn inns 0 pwl(0 0.6 {tc+tper} 0.6 {tc+tper+0.2n} {0.6-prev*vfs} {tc+2*tper} {0.6-prev*vfs}
+ {tc+2*tper+0.2n} {0.6-xin*vfs} {tc+3*tper} {0.6-xin*vfs} {tc+3*tper+0.2n} 0.6)
rinn inns vinn 50

.options method=gear reltol=1e-4 rshunt=1e11 klu
.save v(xfront.oap) v(xfront.oan) v(p1e) v(p2e) v(sela) v(vdda) v(xfront.xcore.gca1) v(xfront.xcore.gca2)
.tran 0.2n {5n+5*tper}

.control
set num_threads=1
run
let res = v(xfront.oap) - v(xfront.oan)
let half = 0.5 * v(vdda)
meas tran vh find half at=1n

* p2e falls once as CLK first rises, so phase k of either kind ends at fall k + 2 of p2e
* and k + 1 of p1e; sample 3's residues are taken there
meas tran r1plus find res when v(p2e)=vh fall=5
meas tran r2plus find res when v(p1e)=vh fall=5
set r1p = "$&r1plus"
set r2p = "$&r2plus"

* pair a's cascode gates after the select of sample 3's amplification phase
meas tran tsel when v(sela)=vh rise=4
meas tran tend when v(p2e)=vh fall=5
meas tran gfinal find v(xfront.xcore.gca1) at=tend
let away = abs(v(xfront.xcore.gca1) - gfinal) gt 1m
let inside = (time gt tsel) * (time lt tend)
let tlast = vecmax(away * inside * time)
let gate_ns = 1e9 * (tlast - tsel)
echo "cascode_gate_ns = $&gate_ns"

alterparam prev=-1
reset
run
let res = v(xfront.oap) - v(xfront.oan)
let half = 0.5 * v(vdda)
meas tran vh find half at=1n
meas tran r1minus find res when v(p2e)=vh fall=5
meas tran r2minus find res when v(p1e)=vh fall=5
let shift = 1e3 * abs($r2p - r2minus)
let shift1 = 1e3 * abs($r1p - r1minus)
echo "stage1_shift_mv = $&shift1"
echo "shift_mv = $&shift"
.endc
.end
