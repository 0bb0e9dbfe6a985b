* synthetic calibration_range waveforms: p1e falls at 30 ns + k x 50 ns, and
* the stage-3 input holds each sample's test value only within 2 ns of its fall
.param vdd=1.08 vref=0.4 tper=50n
.param tf5={30n+4*tper} tf6={30n+5*tper} tf7={30n+6*tper} tf9={30n+8*tper} tf10={30n+9*tper} tf11={30n+10*tper}

vvdda vdda 0 {vdd}
vp1e p1e 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})

.subckt fakefront gnd
* oan stays at 0.6 V, so oap carries the stage-3 input
voap oap gnd pwl(0 0.6 {tf5-2n} 0.6 {tf5-1.9n} {0.6+s3} {tf5+2n} {0.6+s3} {tf5+2.1n} 0.6
+ {tf6-2n} 0.6 {tf6-1.9n} {0.6+s4} {tf6+2n} {0.6+s4} {tf6+2.1n} 0.6
+ {tf7-2n} 0.6 {tf7-1.9n} {0.6+s5} {tf7+2n} {0.6+s5} {tf7+2.1n} 0.6
+ {tf9-2n} 0.6 {tf9-1.9n} {0.6+s7} {tf9+2n} {0.6+s7} {tf9+2.1n} 0.6
+ {tf10-2n} 0.6 {tf10-1.9n} {0.6+s8} {tf10+2n} {0.6+s8} {tf10+2.1n} 0.6
+ {tf11-2n} 0.6 {tf11-1.9n} {0.6+s9} {tf11+2n} {0.6+s9} {tf11+2.1n} 0.6)
voan oan gnd 0.6
.ends fakefront
xfront 0 fakefront
