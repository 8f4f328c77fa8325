goldcrest-sense wake-up from power-down
.csparam tstop = {32u + 20u*high_range}
.csparam vsupply = {vdd}

vdd VDD 0 {vdd}
iref 0 IBIAS 1u
rref IBIAS 0 1g

* EN with a 5 ns edge through 1 kOhm
ven ENSRC 0 pwl(0 0 2u 0 2.005u {vdd})
ren ENSRC EN 1k
vrange RANGESRC 0 {high_range*vdd}
rrange RANGESRC RANGE 1k

* SENSOR AND LOAD
rsensor SENSE 0 {rsensor}
csensor SENSE 0 5p
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
save v(en) v(sense) v(out)
tran 2n $&tstop 0 10n
linearize v(en) v(sense) v(out)

* EN crossing at the pin
let enhigh = v(en) gt (vsupply/2)
let t_en = vecmin(time*enhigh + 1*(1 - enhigh))

* final value over the last microsecond
let lastus = time ge (tstop - 1u)
let out_final = mean(v(out)*lastus)/mean(lastus)
let sense_final = mean(v(sense)*lastus)/mean(lastus)

* OUT must be flat over the last 5 us, or the run is too short to name a final value
let outerr = abs(v(out) - out_final)
let tail = time ge (tstop - 5u)
let drift = vecmax(outerr*tail)
if drift gt 0.2m
  echo "error: OUT drifts by $&drift V over the last 5 us"
  quit 1
end
if t_en ge 1
  echo "error: EN never rose"
  quit 1
end

let outside = outerr gt 0.6m
let t_last = vecmax(time*outside)
let t_wake_us = (t_last - t_en)*1e6
let overshoot_mv = (vecmax(v(sense)) - sense_final)*1e3
let out_final_mv = out_final*1e3
echo "t_wake_us = $&t_wake_us"
echo "sense_overshoot_mv = $&overshoot_mv"
echo "out_final_mv = $&out_final_mv"

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(sense) v(out)
.endc
.end
