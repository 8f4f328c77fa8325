goldcrest-sense wake-up from power-down into a light or heavy load
.csparam tstop = {16u + 15u*high_range}
.csparam vsupply = {vdd}

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* EN with a 5 ns edge through 1 kOhm
ven ENSRC 0 pwl(0 0 2u 0 2.005u {vdd})
ren ENSRC EN 1k
vrange RANGESRC 0 {high_range*vdd}
rrange RANGESRC RANGE 1k

* SENSOR AND LOAD
rsensor SENSE 0 {rsensor}
csensor SENSE 0 5p
cload OUT 0 {cload}

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
save v(en) v(sense) v(out)
tran 2n $&tstop 0 50n
linearize v(en) v(sense) v(out)

let enhigh = v(en) gt (vsupply/2)
let t_en = vecmin(time*enhigh + 1*(1 - enhigh))
if t_en ge 1
  echo "error: EN never rose"
  quit 1
end

* FINAL VALUES
let lastus = time ge (tstop - 1u)
let out_final = mean(v(out)*lastus)/mean(lastus)
let sense_final = mean(v(sense)*lastus)/mean(lastus)

* SWING OVER THE LAST 2 US
* The window starts 12 us (10 uA) or 27 us (100 uA) after EN, past the wake-up limit.
* A buffer that never followed SENSE prints no out_pp_mv, so its rows fail for want
* of a figure rather than pass on a flat OUT.
let tail = time ge (tstop - 2u)
let out_high = vecmax(v(out)*tail - 10*(1 - tail))
let out_low = vecmin(v(out)*tail + 10*(1 - tail))
let out_pp_mv = (out_high - out_low)*1e3
let out_sense_mv = (out_final - sense_final)*1e3
echo "out_sense_mv = $&out_sense_mv"
if abs(out_sense_mv) gt 12
  echo "wake failed: OUT ends $&out_sense_mv mV away from SENSE"
else
  echo "out_pp_mv = $&out_pp_mv"
end

* last time outside 0.6 mV of the final value, meaningful only when OUT settled
let outside = abs(v(out) - out_final) gt 0.6m
let t_wake_us = (vecmax(time*outside) - t_en)*1e6
echo "t_wake_us = $&t_wake_us"
.endc
.end
