* power_up measurements, shared with the tests under tests/cases
* The deck sets trst, nedge and tper, and saves clk, vcm, vcmi, vpump, oap, oan
* and the four summing nodes of xcore.
.csparam trstc = {trst}
.csparam nedgec = {nedge}
.csparam vhalfc = {vdd/2}
.csparam tperc = {tper}

.control
set num_threads=1
run
rusage time

* A failed meas keeps the value it had, so every one starts from a marker and
* no figure is printed unless all of them ran.
let missing = 1e9
let tedge = missing
meas tran tedge when v(clk)=$&vhalfc rise=$&nedgec td=$&trstc
if tedge ge missing
  echo "power_up: no rising CLK edge $&nedgec after RST_N"
else
  let tfall = tedge - tperc/2
  let tback = tedge - 10*tperc
  echo "edge_us = $&tedge"

  * At the edge stage 1 ends its amplification and stage 2 its reset. Stage
  * 1's summing nodes are taken at the end of their own reset, on the fall of
  * CLK before the edge, because while amplifying they sit 35 to 48 mV above
  * VCMI in steady operation, most likely from the charge that the newly
  * selected pair's gates give up.
  let vcmat = missing
  let vcmiat = missing
  let vcmifall = missing
  meas tran vcmat find v(vcm) at=tedge
  meas tran vcmiat find v(vcmi) at=tedge
  meas tran vcmifall find v(vcmi) at=tfall
  set ok = 1
  if vcmat ge missing
    set ok = 0
  end
  if vcmiat ge missing
    set ok = 0
  end
  if vcmifall ge missing
    set ok = 0
  end

  set nodes = ( oap oan xcore.x1p xcore.x1n xcore.x2p xcore.x2n )
  set names = ( ota_a_outp_mv ota_a_outn_mv stage1_sump_mv stage1_sumn_mv stage2_sump_mv stage2_sumn_mv )
  set worst = 0
  set k = 1
  repeat 6
    set node = $nodes[$k]
    set name = $names[$k]
    let vat = missing
    if $k le 2
      meas tran vat find v($node) at=tedge
      let dist = 1e3 * (vat - vcmat)
    else
      if $k le 4
        meas tran vat find v($node) at=tfall
        let dist = 1e3 * (vat - vcmifall)
      else
        meas tran vat find v($node) at=tedge
        let dist = 1e3 * (vat - vcmiat)
      end
    end
    if vat ge missing
      echo "power_up: $node not measured"
      set ok = 0
    else
      echo "$name = $&dist"
      let size = abs(dist)
      if size gt $worst
        set worst = "$&size"
      end
    end
    let next = $k + 1
    set k = "$&next"
  end

  * not in the figure: stage 1's summing nodes while amplifying, and how far
  * VCMI, VPUMP and that level moved over the last 10 cycles
  let amp = 0.5 * (v(xcore.x1p) + v(xcore.x1n)) - v(vcmi)
  meas tran ampat find amp at=tedge
  meas tran ampback find amp at=tback
  meas tran vcmiback find v(vcmi) at=tback
  meas tran vpumpat find v(vpump) at=tedge
  meas tran vpumpback find v(vpump) at=tback
  let ampmv = 1e3 * ampat
  let ampdrift = 1e3 * (ampat - ampback)
  let vcmidrift = 1e3 * (vcmiat - vcmiback)
  let vpumpdrift = 1e3 * (vpumpat - vpumpback)
  echo "vcmi_v = $&vcmiat"
  echo "vpump_v = $&vpumpat"
  echo "stage1_amplifying_mv = $&ampmv"
  echo "stage1_amplifying_drift_mv = $&ampdrift"
  echo "vcmi_drift_mv = $&vcmidrift"
  echo "vpump_drift_mv = $&vpumpdrift"
  if $ok eq 1
    echo "distance_mv = $worst"
  end
end
.endc
