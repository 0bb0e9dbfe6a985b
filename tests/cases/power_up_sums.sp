power_up measurements on synthetic waveforms, largest distance on the last node
.param nedge=4
.param outp=1m outn=-2m sum1p=5m sum1n=3m sum2p=2m sum2n=-9m
.include power_up_waves.inc
xcore 0 fakecore
.tran 0.1n {tedge+20n}
.include ../../benches/power_up_measure.inc
.end
