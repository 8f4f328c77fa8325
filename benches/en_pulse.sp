goldcrest-sense EN-low pulse on a settled channel
.csparam vsupply = {vdd}
.csparam tpulse = 14u ; tp below
.csparam tstop = 30u

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* EN PULSE
* EN rises at 2 us. The low pulse starts with its fall through VDD/2 at tp and is
* {pulse} wide at VDD/2, with 5 ns edges over the full swing. Below 5 ns it becomes
* a V that no longer reaches VSS, which the width sweep for the datasheet uses.
.param tp = 14u
.param width = {pulse}
.param tfall = {tp - 2.5n}
.param tlow = {tfall + min(5n, 2.5n + width/2)}
.param vlow = {vdd*max(0, 0.5 - width/10n)}
.param trise = {tfall + max(width, 2.5n + width/2) + 1p}
.param thigh = {trise + tlow - tfall}
ven ENSRC 0 pwl(0 0 2u 0 2.005u {vdd} {tfall} {vdd} {tlow} {vlow} {trise} {vlow} {thigh} {vdd})
ren ENSRC EN 1k
vrange RANGESRC 0 0
rrange RANGESRC RANGE 1k

* SENSOR AND LOAD
rsensor SENSE 0 60k
csensor SENSE 0 5p
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
save v(en) v(out) v(xdut.en_d)
tran 2n $&tstop 0 5n
linearize v(en) v(out) v(xdut.en_d)

* SETTLED BEFORE THE PULSE
* OUT must be flat over the 2 us before the pulse, and EN_D high, or the run
* cannot say what the pulse did.
let half = vsupply/2
let before = (time ge (tpulse - 2u)) and (time lt (tpulse - 10n))
let out_before = mean(v(out)*before)/mean(before)
let drift_before = vecmax(abs(v(out) - out_before)*before)
let en_d_before = vecmin(v(xdut.en_d)*before + vsupply*(1 - before))
let decided = 1
if drift_before gt 0.2m
  echo "en_pulse undecided: OUT moves by $&drift_before V before the pulse"
  let decided = 0
end
if en_d_before lt half
  echo "en_pulse undecided: EN_D is not high before the pulse"
  let decided = 0
end

* SETTLED AGAIN AT THE END
let lastus = time ge (tstop - 1u)
let out_end = mean(v(out)*lastus)/mean(lastus)
let tail = time ge (tstop - 5u)
let drift_end = vecmax(abs(v(out) - out_end)*tail)
let en_d_end = vecmin(v(xdut.en_d)*tail + vsupply*(1 - tail))
let end_error_mv = (out_end - out_before)*1e3
if drift_end gt 0.2m
  echo "en_pulse undecided: OUT moves by $&drift_end V at the end of the run"
  let decided = 0
end
if abs(end_error_mv) gt 0.2
  echo "en_pulse undecided: OUT ends $&end_error_mv mV away from its level before the pulse"
  let decided = 0
end
if en_d_end lt half
  echo "en_pulse undecided: EN_D is not high at the end of the run"
  let decided = 0
end

* OPEN VALID ON AN UNSETTLED OUT
* Time after the pulse with EN_D high while OUT is outside 0.6 mV of its level
* before the pulse; the comparator passes OPEN only while EN_D is high.
let after = time ge (tpulse - 2.5n)
let outside = (abs(v(out) - out_before) gt 0.6m) and after
let en_d_high = v(xdut.en_d) gt half
let both = outside and en_d_high
let step = time[1] - time[0]
let open_valid_unsettled_us = mean(both)*length(both)*step*1e6
let en_d_low = (v(xdut.en_d) lt half) and after
let en_d_dropped = vecmax(en_d_low)
let t_out_last = vecmax(time*outside)
let out_settle_us = (t_out_last - tpulse)*1e6*(t_out_last gt 0)
let t_en_d_last = vecmax(time*en_d_low)
let en_d_back_us = (t_en_d_last - tpulse)*1e6*en_d_dropped
echo "en_d_dropped = $&en_d_dropped"
echo "out_settle_us = $&out_settle_us"
echo "en_d_back_us = $&en_d_back_us"
echo "end_error_mv = $&end_error_mv"
if decided eq 1
  echo "open_valid_unsettled_us = $&open_valid_unsettled_us"
end
.endc
.end
