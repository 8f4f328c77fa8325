goldcrest-sense power-down supply current
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* wake, then power down at 31 us
ven ENSRC 0 pwl(0 0 1u 0 1.005u {vdd} 31u {vdd} 31.005u 0)
ren ENSRC EN 1k
vrange RANGESRC 0 {high_range*vdd}
rrange RANGESRC RANGE 1k

* 30 kOhm in the 10 uA range, 3 kOhm in the 100 uA range
rsensor SENSE 0 {30k - 27k*high_range}
csensor SENSE 0 5p
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
* gear, because trapezoidal ringing in the capacitor currents swamps a nA supply reading
option method=gear
save i(vdd) v(out) v(open)
tran 5n 80u 0 50n
linearize i(vdd) v(out) v(open)

let window = time ge 70u
let i_pd_na = -mean(i(vdd)*window)/mean(window)*1e9
let out_mv = vecmax(abs(v(out))*window)*1e3
let open_mv = vecmax(abs(v(open))*window)*1e3
echo "i_pd_na = $&i_pd_na"
echo "pd_out_mv = $&out_mv"
echo "pd_open_mv = $&open_mv"
.endc
.end
