* strobe_sweep: stage-3 sample error against the comparator strobe delay
.include ../cells/mdac_boot.sp
.include ../cells/mdac_ref.sp
.include ../cells/mdac_caps.sp
.include ../cells/comparator.sp
.include ../cells/boot.sp
.include ../cells/ladder.sp
.include ../cells/clkgen.sp

* tfall is where p1e starts to fall, tdel is the strobe delay in ps, vdif the stage input
.param tfall=11n tdel=5000 vdif=0.105 vcmival=0.5

vdda vdda 0 {vdd}
vrefp vrefps 0 0.8
rrefp vrefps vrefp 50
vrefn vrefns 0 0.4
rrefn vrefns vrefn 50
vcmis vcmis 0 {vcmival}
rcmi vcmis vcmi 50
vpump vpumps 0 {vdd+vcmival}
rpump vpumps vpump 50
vcm vcms 0 0.6
rcm vcms vcm 50

* OTA-A in its stage-2 feedback, as a Thevenin source
* R is 1/(beta gm) with beta = 0.40 and the 1.45 mS per side that OTA-A must
* have at ss_hot, and the 0.65 pF stands for the rest of its 1.15 pF load, so
* the kick-back recovers with the 2 ns time constant that settling was budgeted on.
vinp inps 0 {0.6+vdif/2}
rinp inps oap 1.72k
xclp oap 0 cap_cmim w=20.8u l=20.8u
vinn inns 0 {0.6-vdif/2}
rinn inns oan 1.72k
xcln oan 0 cap_cmim w=20.8u l=20.8u

* phase 1 from 1 ns to tfall, p1 falling 0.3 ns after p1e
vp1 p1s 0 pulse(0 {vdd} 1n 100p 100p {tfall-1n+200p} 100n)
rp1 p1s p1 50
vp1b p1bs 0 pulse({vdd} 0 1n 100p 100p {tfall-1n+200p} 100n)
rp1b p1bs p1b 50
vp1e p1es 0 pulse(0 {vdd} 1n 100p 100p {tfall-1n-100p} 100n)
rp1e p1es p1e 50

* strobe, its 50 % point tdel after that of p1e
vstr strs 0 pulse(0 {vdd} {tfall+tdel*1p} 100p 100p 20n 100n)
rstr strs str 50

* stage 3 with its input boosters and comparators; phase 2 never comes, so the DAC stays off
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xba1p oap ga1p p1 p1b vdda 0 boot
xba1n oan ga1n p1 p1b vdda 0 boot
xmdac3 oap oan x3p x3n vcm vcm ga1p ga1n 0 0 0 vdda p1e s3hi s3lo
+ bpa bpb bpf bna bnb bnf vrefp vrefn vcmi vpump vdda 0 mdac_boot wsa=2u wsf=4u wfb=4u wrn=2u wrp=4u wrs=1u
xcap3 x3p x3n bpa bpb bpf bna bnb bnf mdac_caps cs_side=7.07u cf_side=7.07u
xc3h oap oan t10 t6 str s3hi s3hib vdda 0 comparator
xc3l oap oan t6 t10 str s3lo s3lob vdda 0 comparator

* CLKGEN on its own clock, for the p1e-to-sto and p2e-to-ste delays
* The caps stand for the strobe loads, eleven comparator tails on sto and eight on ste.
vclk clks 0 pulse(0 {vdd} 2n 100p 100p 7n 100n)
rclk clks clk 50
xclk clk p1g p1bg p2g p2bg p1eg p2eg stog steg selag selbg vdda 0 clkgen
xcsto stog 0 cap_cmim w=8.5u l=8.5u
xcste steg 0 cap_cmim w=7.2u l=7.2u

.options method=gear reltol=1e-4 rshunt=1e11
.save v(oap) v(oan) v(vcmi) v(p1e) v(str) v(s3hi) v(s3lo) v(vdda)
.save v(x3p) v(x3n) v(xmdac3.xref.gr)
.save v(bpa) v(bpb) v(bpf) v(bna) v(bnb) v(bnf)
.save v(p1eg) v(p2eg) v(stog) v(steg)
.tran 10p 18.5n

.control
set num_threads=1

set sample = sample_mv
set hi = hi
set lo = lo
set err = err_mv_
set first = 1
foreach dif 0.105 0.35
  alterparam vdif=$dif
  if $dif < 0.2
    set input = near_
  else
    set input = far_
  end

  * reference run, strobed 5 ns after the sample
  alterparam tdel=5000
  reset
  run
  * held sample referred to the input, with Cs halves and Cf weighed 1, 1 and 2
  let sp = v(x3p) - (v(bpa) + v(bpb) + 2*v(bpf))/4
  let sn = v(x3n) - (v(bna) + v(bnb) + 2*v(bnf))/4
  let vs = sn - sp
  let vh = 0.5 * v(vdda)
  meas tran vhalf find vh at=1n
  meas tran vref find vs at=18n
  meas tran hiref find v(s3hi) at=18n
  meas tran loref find v(s3lo) at=18n
  let refmv = 1000 * vref
  let hibit = hiref gt vhalf
  let lobit = loref gt vhalf
  set vref = "$&vref"
  echo $input$sample = $&refmv
  echo $input$hi = $&hibit
  echo $input$lo = $&lobit

  * CLKGEN and reset-gate delays, once
  if $first = 1
    meas tran sto_delay trig v(p1eg) val=vhalf fall=1 targ v(stog) val=vhalf rise=1
    meas tran ste_delay trig v(p2eg) val=vhalf fall=1 targ v(steg) val=vhalf rise=1
    meas tran vcmiat find v(vcmi) at=1n
    meas tran reset_off trig v(p1e) val=vhalf fall=1 targ v(xmdac3.xref.gr) val=vcmiat fall=1
    let sto_ps = 1e12 * sto_delay
    let ste_ps = 1e12 * ste_delay
    let reset_ps = 1e12 * reset_off
    echo clkgen_sto_delay_ps = $&sto_ps
    echo clkgen_ste_delay_ps = $&ste_ps
    echo reset_off_delay_ps = $&reset_ps
    set first = 0
  end

  foreach d -1000 -600 -300 -150 0 50 100 150 300 500
    alterparam tdel=$d
    reset
    run
    let sp = v(x3p) - (v(bpa) + v(bpb) + 2*v(bpf))/4
    let sn = v(x3n) - (v(bna) + v(bnb) + 2*v(bnf))/4
    let vs = sn - sp
    meas tran vrun find vs at=18n
    let errmv = 1000 * (vrun - $vref)
    let mag = abs($d)
    if $d < 0
      set tag = m$&mag
    else
      set tag = p$&mag
    end
    echo $input$err$tag = $&errmv
  end
end
.endc
.end
