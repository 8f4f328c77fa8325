goldcrest-sense enabled supply power, 10 uA range, 30 kOhm
.csparam vsupply = {vdd}

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENSRC 0 pwl(0 0 1u 0 1.005u {vdd})
ren ENSRC EN 1k
vrange RANGESRC 0 0
rrange RANGESRC RANGE 1k

rsensor SENSE 0 30k
csensor SENSE 0 5p
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
* gear, because trapezoidal ringing in the capacitor currents swamps a nA supply reading
option method=gear
save i(vdd) v(sense)
tran 2n 40u 0 10n
linearize i(vdd) v(sense)

* average over 30 to 40 us, after the wake-up
let window = time ge 30u
let i_supply = -mean(i(vdd)*window)/mean(window)
let i_sensor = mean(v(sense)*window)/mean(window)/30k

* the reference comes from VDD, so the supply reading already holds it
let p_en_uw = vsupply*(i_supply - i_sensor)*1e6
let i_supply_ua = i_supply*1e6
echo "p_en_uw = $&p_en_uw"
echo "i_supply_ua = $&i_supply_ua"
.endc
.end
