* calibration_range measurements, shared with the tests under tests/cases
* The deck sets vref and nwarm and saves xfront.oap, xfront.oan, p1e and vdda.
* The kept conversions are samples nwarm + 1 to nwarm + 3 with stage 2 forced
* to -1 and nwarm + 5 to nwarm + 7 forced to +1, and stage 3 samples each one
* on p1e's fall two after its number.
.csparam vrefc = {vref}
.csparam nwarmc = {nwarm}

.control
set num_threads=1
run
rusage time
let res = v(xfront.oap) - v(xfront.oan)
let half = 0.5 * v(vdda)
meas tran vh find half at=1n

* A failed meas keeps the value it had, so each one starts from a marker and
* no figure is printed unless all of them ran.
let missing = 1e9
set ok = 1
set worst = 1e9
set offsets = ( 1 2 3 5 6 7 )
set k = 1
repeat 6
  let sample = nwarmc + $offsets[$k]
  let fall = sample + 2
  set fall = "$&fall"
  let vin3 = missing
  meas tran vin3 find res when v(p1e)=vh fall=$fall
  if vin3 ge missing
    echo "calibration_range: no stage-3 sample $&sample"
    set ok = 0
  else
    if $k le 3
      let inside = 1e3 * (vrefc - vin3)
    else
      let inside = 1e3 * (vin3 + vrefc)
    end
    let vin3mv = 1e3 * vin3
    echo "stage3_input_mv_$&sample = $&vin3mv"
    if inside lt $worst
      set worst = "$&inside"
    end
  end
  let next = $k + 1
  set k = "$&next"
end
if $ok eq 1
  echo "inside_mv = $worst"
end
.endc
