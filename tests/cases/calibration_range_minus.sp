calibration_range measurements on synthetic waveforms, least margin at the -1 level
.param nwarm=2
.param s3=0.339 s4=0.352 s5=0.340 s7=-0.330 s8=-0.331 s9=-0.329
.include calibration_range_waves.inc
.tran 0.1n {tf11+5n}
.include ../../sweeps/calibration_range_measure.inc
.end
