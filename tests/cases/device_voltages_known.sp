device_voltages on three kit devices with known largest voltages
.lib cornerMOSlv.lib mos_tt

* In x1.xm2 each of the three pairs peaks at its own instant and value, and
* the gate-source peak is reached below ground
.subckt pair d g s
xm2 d g s s sg13_lv_pmos w=1u l=0.13u
.ends

vd nd 0 pwl(0 0 1n 1.1 2n 0.2 6n 0.2)
vg ng 0 pwl(0 0.3 2n 0.3 3n -0.7 4n 0 6n 0)
vs ns 0 pwl(0 0 4n 0 5n 1.4 6n 1.4)
xm1 nd ng 0 0 sg13_lv_nmos w=1u l=0.13u
x1 nd ng ns pair
xm3 ns ns ns 0 sg13_lv_nmos w=1u l=0.13u

.control
tran 5p 6n
listing expand > device_voltages.lst
shell python3 $ROOT/scripts/device_voltages.py commands device_voltages.lst device_voltages.cir
source device_voltages.cir
.endc
.end
