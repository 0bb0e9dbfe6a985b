power_up measurements with the summing nodes missing
.param nedge=4
.param outp=1m outn=-2m sum1p=5m sum1n=3m sum2p=2m sum2n=-9m
.include power_up_waves.inc
* no xcore, so the summing nodes are missing
.tran 0.1n {tedge+20n}
.include ../../benches/power_up_measure.inc
.end
