* extracted-style netlist for the coupling test
.subckt other x1p oap
Cw0 x1p oap 5f
.ends
.subckt core12 x1p x1n oap oan ga1p ga1n b2pf b2nf vssa
Cw0 oap x1p 1.000e-16
Cw1 x1p oan 4.0e-17
Cw2 x1n oan 0.1f
Cw3 x1n oap 0.1f
Cw4 x1n ga1n 2e-16
Cw5 b2pf x1p 3e-18
Cw6 x1p vssa 30f
C7 x1p oan 2e-17
.ends
