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

* Step guards on every regenerative pair: the nineteen comparator latches,
* enabled by their strobes, and the eight reset-gate level shifters. While one
* of them is deciding, no step exceeds 10 ps, below the regeneration time
* constant (17 ps at tt, 27 ps at ss_hot). A step across the regeneration made
* Newton diverge, and the retries, which start from the diverged iterate,
* failed down to the smallest step. The node names are the flattened ones of
* the cells, so each must be an inner node of its cell, never a port.
.param tguard=10p
.model guard_latch stepguard tbound={tguard} reset_level={vdd-0.1} enable_level={vdd/2}
.model guard_shift stepguard tbound={tguard} reset_level={vdd+1} enable_level={vdd/2}
nguard1h xdut.xfront.xc1h.outp xdut.xfront.xc1h.outn xdut.sto guard_latch
nguard1l xdut.xfront.xc1l.outp xdut.xfront.xc1l.outn xdut.sto guard_latch
nguard2h xdut.xfront.xc2h.outp xdut.xfront.xc2h.outn xdut.ste guard_latch
nguard2l xdut.xfront.xc2l.outp xdut.xfront.xc2l.outn xdut.ste guard_latch
nguard3h xdut.xfront.xs34.xc3h.outp xdut.xfront.xs34.xc3h.outn xdut.sto guard_latch
nguard3l xdut.xfront.xs34.xc3l.outp xdut.xfront.xs34.xc3l.outn xdut.sto guard_latch
nguard4h xdut.xfront.xs34.xc4h.outp xdut.xfront.xs34.xc4h.outn xdut.ste guard_latch
nguard4l xdut.xfront.xs34.xc4l.outp xdut.xfront.xs34.xc4l.outn xdut.ste guard_latch
nguard5h xdut.xs56.xcoh.outp xdut.xs56.xcoh.outn xdut.sto guard_latch
nguard5l xdut.xs56.xcol.outp xdut.xs56.xcol.outn xdut.sto guard_latch
nguard6h xdut.xs56.xceh.outp xdut.xs56.xceh.outn xdut.ste guard_latch
nguard6l xdut.xs56.xcel.outp xdut.xs56.xcel.outn xdut.ste guard_latch
nguard7h xdut.xs78.xcoh.outp xdut.xs78.xcoh.outn xdut.sto guard_latch
nguard7l xdut.xs78.xcol.outp xdut.xs78.xcol.outn xdut.sto guard_latch
nguard8h xdut.xs78.xceh.outp xdut.xs78.xceh.outn xdut.ste guard_latch
nguard8l xdut.xs78.xcel.outp xdut.xs78.xcel.outn xdut.ste guard_latch
nguardf1 xdut.xflash.xcmp1.outp xdut.xflash.xcmp1.outn xdut.sto guard_latch
nguardf2 xdut.xflash.xcmp2.outp xdut.xflash.xcmp2.outn xdut.sto guard_latch
nguardf3 xdut.xflash.xcmp3.outp xdut.xflash.xcmp3.outn xdut.sto guard_latch
nguardr1 xdut.xfront.xcore.xmdac1.xref.u xdut.xfront.xcore.xmdac1.xref.ub vdda guard_shift
nguardr2 xdut.xfront.xcore.xmdac2.xref.u xdut.xfront.xcore.xmdac2.xref.ub vdda guard_shift
nguardr3 xdut.xfront.xs34.xmdac3.xref.u xdut.xfront.xs34.xmdac3.xref.ub vdda guard_shift
nguardr4 xdut.xfront.xs34.xmdac4.xref.u xdut.xfront.xs34.xmdac4.xref.ub vdda guard_shift
nguardr5 xdut.xs56.xmdaco.xref.u xdut.xs56.xmdaco.xref.ub vdda guard_shift
nguardr6 xdut.xs56.xmdace.xref.u xdut.xs56.xmdace.xref.ub vdda guard_shift
nguardr7 xdut.xs78.xmdaco.xref.u xdut.xs78.xmdaco.xref.ub vdda guard_shift
nguardr8 xdut.xs78.xmdace.xref.u xdut.xs78.xmdace.xref.ub vdda guard_shift

* Charge tolerance at 1e-14, as at 1e-13 the truncation-error test let steps of
* 60 to 110 ps cross the regeneration even at trtol 1. The trapezoidal method
* rang on the latch outputs.
.options method=gear maxord=2 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-14 rshunt=1e11 cshunt=1e-17 klu
.save v(vinp) v(vinn) v(xdut.xfront.xcore.xmdac1.xref.gr) v(xdut.vcmi) v(vdda)
+ v(xdut.xfront.xcore.b1pf) v(xdut.xfront.xcore.b1nf) v(xdut.xfront.xcore.x1p) v(xdut.xfront.xcore.x1n)
+ i(vdda) i(vrefp) i(vrefn) i(vcm)
.tran 1n {tstop}

.control
pre_osdi $ROOT/build/cosim/stepguard.osdi
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an A
* device. The bridges and d_cosim only read thresholds and drive ramps, and the
* guards bound the decisions, so the analog part keeps ngspice's usual trtol.
set xtrtol=7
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
