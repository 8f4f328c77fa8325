goldcrest-sense excitation turn-on with SENSE held
.csparam tramp = {32u + 20u*high_range}
.csparam tstop = {40u + 20u*high_range}
.csparam vsupply = {vdd}
.csparam cells = {10 + 90*high_range}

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

* SENSE HELD AT VSENSE, THEN A RAMP TO VSENSE_TO
* The ramp, as fast as SENSE rises at 60 kOhm, shows how SENSE couples into the bias line.
* vexc carries the pin current, so the 5 pF stays off the reading
vexc SENSE_PIN SENSE 0
rsense SENSE sense_src 10
csensor SENSE 0 5p
vsense sense_src 0 pwl(0 {vsense} {32u + 20u*high_range} {vsense} {33.5u + 20u*high_range} {vsense_to})
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE_PIN OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
* gear, because trapezoidal ringing in the pin current swamps the 0.1 % tail
option method=gear
save v(en) v(sense) i(vexc) i(viref)
tran 2n $&tstop 0 10n
linearize v(en) v(sense) i(vexc) i(viref)

let enhigh = v(en) gt (vsupply/2)
let t_en = vecmin(time*enhigh + 1*(1 - enhigh))
if t_en ge 1
  echo "error: EN never rose"
  quit 1
end

* FINAL CURRENT, OVER 2 US BEFORE THE RAMP
let last = (time ge (tramp - 2u)) and (time lt tramp)
let i_exc = mean(i(vexc)*last)/mean(last)
let i_ref = mean(i(viref)*last)/mean(last)
if i_exc le 0 | i_ref le 0
  echo "error: no excitation or reference current at the end of the run"
  quit 1
end

* CURRENT AT THE END, AFTER THE RAMP
let end = time ge (tstop - 2u)
let i_end = mean(i(vexc)*end)/mean(end)

let t_en_us = t_en*1e6
let t_ramp_us = tramp*1e6
let i_exc_ua = i_exc*1e6
let err_pct = (i_exc/(cells*i_ref) - 1)*100
echo "t_en_us = $&t_en_us"
echo "t_ramp_us = $&t_ramp_us"
echo "i_exc_ua = $&i_exc_ua"
let err_to_pct = (i_end/(cells*i_ref) - 1)*100
echo "err_pct = $&err_pct"
echo "err_to_pct = $&err_to_pct"

set wr_singlescale
set wr_vecnames
wrdata turn_on.dat i(vexc) v(sense)
.endc
.end
