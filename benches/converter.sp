* converter: start-up calibration, then a 64-sample sine at -1 dBFS, whole circuit
.include ../cells/pipeline.sp
.include ../cells/front.sp
.include ../cells/core12.sp
.include ../cells/flash.sp
.include ../cells/mdac_boot.sp
.include ../cells/mdac_tg.sp
.include ../cells/stages34.sp
.include ../cells/stages_tg.sp

* clock rises at 5 ns + N x 50 ns; calibration ends at edge 40, the record is samples 40 to 103
.param tper=50n tfirst=5n
.param tsine={tfirst+40*tper+1n}
.param tstop={tfirst+111*tper}
* -1 dBFS of 0.8 Vpp differential, bin 29 of 64
.param apeak=0.17825 fin={29/(64*tper)}

vdda vdda 0 {vdd}
vrefp vrefps 0 0.8
rrefp vrefps vrefp 50
vrefn vrefns 0 0.4
rrefn vrefns vrefn 50
vcm vcms 0 0.6
rcm vcms vcm 50

vclk clks 0 pulse(0 {vdd} {tfirst} 100p 100p {tper/2-100p} {tper})
rclk clks clk 50

* input held at VCM while CAL_BUSY is high
vinp inps 0 sin(0.6 {apeak} {fin} {tsine} 0 0)
rinp inps vinp 50
vinn inns 0 sin(0.6 {-apeak} {fin} {tsine} 0 0)
rinn inns vinn 50

xdut vinp vinn vrefp vrefn vcm clk
+ s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo s5hi s5lo s6hi s6lo s7hi s7lo s8hi s8lo f1 f2 f3
+ s1fen s1fup s1fdn s2fen s2fup s2fdn d0 d1 d2 d3 vdda 0 pipeline

* back end in Icarus: one input vector, one output vector
aread [clk vdda 0 0 vdda 0
+ s1hi s1lo s2hi s2lo s3hi s3lo s4hi s4lo s5hi s5lo s6hi s6lo s7hi s7lo s8hi s8lo f1 f2 f3]
+ [dclk drst dcal davg2 davg1 davg0
+ ds1hi ds1lo ds2hi ds2lo ds3hi ds3lo ds4hi ds4lo ds5hi ds5lo ds6hi ds6lo ds7hi ds7lo ds8hi ds8lo
+ df1 df2 df3] bridge_in
aback [dclk drst dcal davg2 davg1 davg0
+ ds1hi ds1lo ds2hi ds2lo ds3hi ds3lo ds4hi ds4lo ds5hi ds5lo ds6hi ds6lo ds7hi ds7lo ds8hi ds8lo
+ df1 df2 df3]
+ [do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 dvalid dbusy
+ ds1fen ds1fup ds1fdn ds2fen ds2fup ds2fdn dd0 dd1 dd2 dd3] backend
adrive [ds1fen ds1fup ds1fdn ds2fen ds2fup ds2fdn dd0 dd1 dd2 dd3]
+ [bs1fen bs1fup bs1fdn bs2fen bs2fup bs2fdn bd0 bd1 bd2 bd3] bridge_out

* the back end's output cells drive the IP's control pins through their own resistance
rs1fen bs1fen s1fen 1k
rs1fup bs1fup s1fup 1k
rs1fdn bs1fdn s1fdn 1k
rs2fen bs2fen s2fen 1k
rs2fup bs2fup s2fup 1k
rs2fdn bs2fdn s2fdn 1k
rd0 bd0 d0 1k
rd1 bd1 d1 1k
rd2 bd2 d2 1k
rd3 bd3 d3 1k

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
* d_cosim cannot abandon a time step, so an output that comes sooner than its
* delay after an input cuts the analog step short. A delay above the 1 ns step
* limit never cuts a step.
.model backend d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/backend_cosim.vvp"] delay=1.2n

* The SC CMFB and the pump set no DC level, so the operating point starts them
* where they run: every OTA output at VCM, its load gates at the level of vbp
* (VDDA - 0.42 to 0.49 V over the corners) and the pump near VCMI + VDDA.
.ic v(xdut.xfront.xcore.vcmfb)={vdd-0.45} v(xdut.xfront.xs34.vcmfb)={vdd-0.45} v(xdut.xs56.vcmfb)={vdd-0.45} v(xdut.xs78.vcmfb)={vdd-0.45}
.ic v(xdut.xfront.oap)=0.6 v(xdut.xfront.oan)=0.6 v(xdut.obp)=0.6 v(xdut.obn)=0.6
.ic v(xdut.ocp)=0.6 v(xdut.ocn)=0.6 v(xdut.odp)=0.6 v(xdut.odn)=0.6
.ic v(xdut.vpump)={vdd+0.37}

* Keep chgtol at 1e-14 or below. At 1e-13 the truncation-error test ignored
* every node under about 100 fF, so steps of 60 to 110 ps crossed the
* comparators' regeneration (30 ps at ss_hot), Newton diverged, and the
* retries, which start from the diverged iterate, failed down to the smallest
* step. The trapezoidal method rang on the latch outputs.
.options method=gear maxord=2 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-14 rshunt=1e11 cshunt=1e-17 klu
.save v(vinp) v(vinn) v(xdut.xfront.xcore.xmdac1.xref.gr) v(xdut.vcmi) v(vdda)
+ v(xdut.xfront.xcore.b1pf) v(xdut.xfront.xcore.b1nf) v(xdut.xfront.xcore.x1p) v(xdut.xfront.xcore.x1n)
+ i(vdda) i(vrefp) i(vrefn) i(vcm)
.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
let vind = v(vinp) - v(vinn)
let gate = v(xdut.xfront.xcore.xmdac1.xref.gr) - v(xdut.vcmi)
let vcap = v(xdut.xfront.xcore.b1pf) - v(xdut.xfront.xcore.x1p) - v(xdut.xfront.xcore.b1nf) + v(xdut.xfront.xcore.x1n)
wrdata converter_wave.txt vind gate vcap
let supply = -v(vdda) * i(vdda) - 0.8 * i(vrefp) - 0.4 * i(vrefn) - 0.6 * i(vcm)
meas tran pavg avg supply from=2.0u to=5.5u
let power = 1e3 * pavg
echo "power_mw = $&power"
.endc
.end
