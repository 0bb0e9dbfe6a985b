* device_voltages: largest VGS, VGD and VDS of every sg13_lv device in the front end
.include stage12.inc

.param tper=50n vfs=0.2 tc={5n+tper*3/4}

vclk clks 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
rclk clks clk 50

* full-scale samples of alternating sign, each step in the middle of a low phase
vinp inps 0 pulse({0.6-vfs} {0.6+vfs} {tc} 0.2n 0.2n {tper-0.2n} {2*tper})
rinp inps vinp 50
vinn inns 0 pulse({0.6+vfs} {0.6-vfs} {tc} 0.2n 0.2n {tper-0.2n} {2*tper})
rinn inns vinn 50

.options method=gear reltol=1e-4 rshunt=1e11 gmin=1e-11

.control
set num_threads=1

* Data kept from the third cycle on, so that the start from .ic values is not
* counted. Every node is saved, because every device is measured. The pump
* starts from its preset near VDDA, as in a supply ramp. Started at VCMI +
* VDDA it lifted its follower's base, and at ff with wcs passives VPUMP then
* stood 0.2 V above VCMI + VDDA for some hundred ns, which no ramp does.
tran 0.1n 405n 105n

* ngspice's own expansion names each device and its nodes as the run has them
listing expand > device_voltages.lst
shell python3 $ROOT/scripts/device_voltages.py commands device_voltages.lst device_voltages.cir
source device_voltages.cir
.endc
.end
