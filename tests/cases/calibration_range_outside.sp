calibration_range measurements on synthetic waveforms, one sample beyond -Vref
.param nwarm=2
.param s3=0.330 s4=0.331 s5=0.329 s7=-0.339 s8=-0.405 s9=-0.340
.include calibration_range_waves.inc
.tran 0.1n {tf11+5n}
.include ../../sweeps/calibration_range_measure.inc
.end
