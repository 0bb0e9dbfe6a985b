calibration_range measurements on a run that ends before the last sample
.param nwarm=2
.param s3=0.330 s4=0.331 s5=0.329 s7=-0.339 s8=-0.340 s9=-0.341
.include calibration_range_waves.inc
.tran 0.1n {tf10+10n}
.include ../../sweeps/calibration_range_measure.inc
.end
