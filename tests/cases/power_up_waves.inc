* synthetic power_up waveforms: each node holds its test value only within
* 5 ns of the instant where it is read, and a far value elsewhere
.param vdd=1.2 trst=1u tper=50n tfirst=25n
.param tedge={tfirst+(floor((trst-tfirst)/tper)+nedge)*tper+50p}
.param tfall={tedge-tper/2}

vclk clk 0 pulse(0 {vdd} {tfirst} 100p 100p {tper/2-100p} {tper})
vvcm vcm 0 pwl(0 0.55 {tedge-5n} 0.55 {tedge-4.9n} 0.6 {tedge+5n} 0.6 {tedge+5.1n} 0.55)
vvcmi vcmi 0 pwl(0 0.45 {tfall-5n} 0.45 {tfall-4.9n} 0.5 {tfall+5n} 0.5 {tfall+5.1n} 0.45
+ {tedge-5n} 0.45 {tedge-4.9n} 0.52 {tedge+5n} 0.52 {tedge+5.1n} 0.45)
vvpump vpump 0 1.6
voap oap 0 pwl(0 0.7 {tedge-5n} 0.7 {tedge-4.9n} {0.6+outp} {tedge+5n} {0.6+outp} {tedge+5.1n} 0.7)
voan oan 0 pwl(0 0.7 {tedge-5n} 0.7 {tedge-4.9n} {0.6+outn} {tedge+5n} {0.6+outn} {tedge+5.1n} 0.7)

.subckt fakecore gnd
vx1p x1p gnd pwl(0 0.4 {tfall-5n} 0.4 {tfall-4.9n} {0.5+sum1p} {tfall+5n} {0.5+sum1p} {tfall+5.1n} 0.4)
vx1n x1n gnd pwl(0 0.4 {tfall-5n} 0.4 {tfall-4.9n} {0.5+sum1n} {tfall+5n} {0.5+sum1n} {tfall+5.1n} 0.4)
vx2p x2p gnd pwl(0 0.4 {tedge-5n} 0.4 {tedge-4.9n} {0.52+sum2p} {tedge+5n} {0.52+sum2p} {tedge+5.1n} 0.4)
vx2n x2n gnd pwl(0 0.4 {tedge-5n} 0.4 {tedge-4.9n} {0.52+sum2n} {tedge+5n} {0.52+sum2n} {tedge+5.1n} 0.4)
.ends fakecore
