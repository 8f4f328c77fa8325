goldcrest-sense wake-up from power-down
.csparam tstop = {32u + 20u*high_range}
.csparam vsupply = {vdd}

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* EN with a 5 ns edge through 1 kOhm
* The dc value is EN for the enabled operating point alone. The transient starts
* from the pwl value at 0, which is low.
ven ENSRC 0 dc {vdd} pwl(0 0 2u 0 2.005u {vdd})
ren ENSRC EN 1k
vrange RANGESRC 0 {high_range*vdd}
rrange RANGESRC RANGE 1k

* SENSOR AND LOAD
* vexc carries the excitation current out of the pin
vexc SENSE_PIN SENSE 0
rsensor SENSE 0 {rsensor}
csensor SENSE 0 5p
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE_PIN OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
* ENABLED OPERATING POINT
* The EN_D ramp capacitor is open at DC, so EN_D is up and the range switch closed.
* A failed operating point must stop the run, because ngspice would otherwise
* take the end of a transient from zero (optran) as the operating point.
* The channel model's wake-up timer integrates while EN is high, so it has no
* enabled operating point: the model testbench sets no_enabled_op in its init file.
let op_check = 1 - $?no_enabled_op
if op_check eq 0
  echo "note: no enabled operating point; the final values are not checked against one"
end
if op_check eq 1
  optran 1 1 1 0 1u 0
  let out_op = 1e30
  let sense_op = 1e30
  op
  let out_op = v(out)
  let sense_op = v(sense)
  if out_op gt 1e29 | sense_op gt 1e29
    echo "error: no enabled operating point"
    quit 1
  end
  set out_op_text = "$&out_op"
  set sense_op_text = "$&sense_op"
end

save v(en) v(sense) v(out) i(vexc)
tran 2n $&tstop 0 10n

* PEAKS, TAKEN BEFORE LINEARIZE
* A charge dump at the range switch lasts tens of ns, which the 10 ns grid would clip.
* Vectors stay behind in the raw plot, so the peaks cross over as variables.
let raw_sense_peak = vecmax(v(sense))
let raw_exc_peak = vecmax(i(vexc))
set sense_peak_text = "$&raw_sense_peak"
set exc_peak_text = "$&raw_exc_peak"
linearize v(en) v(sense) v(out) i(vexc)
let sense_peak = $sense_peak_text
let exc_peak = $exc_peak_text

* EN crossing at the pin
let enhigh = v(en) gt (vsupply/2)
let t_en = vecmin(time*enhigh + 1*(1 - enhigh))
if t_en ge 1
  echo "error: EN never rose"
  quit 1
end

* final value over the last microsecond
let lastus = time ge (tstop - 1u)
let out_final = mean(v(out)*lastus)/mean(lastus)
let sense_final = mean(v(sense)*lastus)/mean(lastus)
let exc_final = mean(i(vexc)*lastus)/mean(lastus)
if exc_final le 0
  echo "error: no excitation current at the end of the run"
  quit 1
end
if v(en)[0] gt (vsupply/2)
  echo "error: EN started high"
  quit 1
end

* OUT must be flat over the last 5 us, or the run is too short to name a final value
let outerr = abs(v(out) - out_final)
let tail = time ge (tstop - 5u)
let drift = vecmax(outerr*tail)
if drift gt 0.2m
  echo "error: OUT drifts by $&drift V over the last 5 us"
  quit 1
end

* OUT MUST FOLLOW SENSE
* A wake that fails here prints no t_wake_us, so its rows fail for want of a
* figure. Neither an exit code nor a line starting with "error:" is used, because
* signoff reads both as a broken bench rather than a failed row.
let out_sense_mv = (out_final - sense_final)*1e3
echo "out_sense_mv = $&out_sense_mv"

* FINAL VALUES AGAINST THE ENABLED OPERATING POINT
* An error that decays over 100 us or more hardly drifts in the last 5 us, but it
* still stands between the end of the run and the operating point.
let op_ok = 1
if op_check eq 1
  let out_op = $out_op_text
  let sense_op = $sense_op_text
  let out_op_mv = (out_final - out_op)*1e3
  let sense_op_mv = (sense_final - sense_op)*1e3
  echo "out_op_mv = $&out_op_mv"
  echo "sense_op_mv = $&sense_op_mv"
  if abs(out_op_mv) gt 0.1 | abs(sense_op_mv) gt 0.1
    echo "wake failed: the run ends $&out_op_mv mV (OUT) and $&sense_op_mv mV (SENSE) from the operating point"
    let op_ok = 0
  end
end

let before = (time lt t_en) and (time ge (t_en - 0.1u))
let out_start = mean(v(out)*before)/mean(before)
let outside = outerr gt 0.6m
let t_last = vecmax(time*outside)
let wake_ok = op_ok
if abs(out_sense_mv) gt 12
  echo "wake failed: OUT settles $&out_sense_mv mV away from SENSE"
  let wake_ok = 0
end
if abs(out_final - out_start) le 12m | t_last le t_en
  echo "wake failed: OUT never leaves its starting level"
  let wake_ok = 0
end
if wake_ok eq 1
  let t_wake_us = (t_last - t_en)*1e6
  echo "t_wake_us = $&t_wake_us"
end

* no overshoot reads 0, not the rounding left between the peak and the final mean
let overshoot_mv = (sense_peak - sense_final)*1e3*(sense_peak gt sense_final)
let out_final_mv = out_final*1e3
let exc_peak_ua = exc_peak*1e6
let exc_final_ua = exc_final*1e6
let exc_peak_ratio = exc_peak/exc_final
echo "sense_overshoot_mv = $&overshoot_mv"
echo "out_final_mv = $&out_final_mv"
echo "exc_peak_ua = $&exc_peak_ua"
echo "exc_final_ua = $&exc_final_ua"
echo "exc_peak_ratio = $&exc_peak_ratio"

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(sense) v(out)
.endc
.end
