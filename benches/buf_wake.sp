goldcrest-sense buffer offset during the wake with SENSE driven
.csparam tstop = {32u + 20u*high_range}
.csparam vsupply = {vdd}

vdd VDD 0 {vdd}
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

ven ENSRC 0 pwl(0 0 2u 0 2.005u {vdd})
ren ENSRC EN 1k
vrange RANGESRC 0 {high_range*vdd}
rrange RANGESRC RANGE 1k

* SENSE DRIVEN AT VIN FROM POWER-DOWN
* The floating source of gs_buf settles for microseconds after EN, and OUT minus SENSE
* follows it. A stiff SENSE keeps the sensor's own settling off that reading.
vsense SENSE 0 {vin}
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
option method=gear
save v(en) v(sense) v(out)
tran 2n $&tstop 0 10n
linearize v(en) v(sense) v(out)

let enhigh = v(en) gt (vsupply/2)
let t_en = vecmin(time*enhigh + 1*(1 - enhigh))
if t_en ge 1
  echo "error: EN never rose"
  quit 1
end

let lastus = time ge (tstop - 1u)
let offset = v(out) - v(sense)
let offset_final = mean(offset*lastus)/mean(lastus)
let drift = vecmax(abs(offset - offset_final)*lastus)
if drift gt 0.1m
  echo "error: OUT minus SENSE still moves by $&drift V in the last 1 us"
  quit 1
end

let t_en_us = t_en*1e6
let offset_mv = offset_final*1e3
echo "t_en_us = $&t_en_us"
echo "offset_mv = $&offset_mv"

set wr_singlescale
set wr_vecnames
wrdata buf_wake.dat v(sense) v(out)
.endc
.end
