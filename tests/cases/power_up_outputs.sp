power_up measurements on synthetic waveforms, largest distance on the first node
.param nedge=4
.param outp=7m outn=-3m sum1p=1m sum1n=-2m sum2p=0.5m sum2n=-4m
.include power_up_waves.inc
xcore 0 fakecore
.tran 0.1n {tedge+20n}
.include ../../benches/power_up_measure.inc
.end
