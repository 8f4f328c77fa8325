goldcrest-sense whole-channel function sequence
.csparam vsupply = {vdd}

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* EN and RANGE sequence, 5 ns edges through 1 kOhm
ven ENSRC 0 pwl(0 0
+ 1u 0 1.005u {vdd} 41u {vdd} 41.005u 0
+ 77u 0 77.005u {vdd} 108u {vdd} 108.005u 0
+ 113u 0 113.005u {vdd} 143u {vdd} 143.005u 0
+ 149u 0 149.005u {vdd} 184u {vdd} 184.005u 0
+ 190u 0 190.005u {vdd} 215u {vdd} 215.005u 0
+ 225u 0 225.005u {vdd} 250u {vdd} 250.005u 0)
ren ENSRC EN 1k
vrange RANGESRC 0 pwl(0 0
+ 76u 0 76.005u {vdd} 110u {vdd} 110.005u 0
+ 146u 0 146.005u {vdd} 187u {vdd} 187.005u 0)
rrange RANGESRC RANGE 1k

* SENSORS
* each sensor is connected through a bench switch; none is connected after 186 us
.model sensor_switch sw vt=0.5 vh=0 ron=1 roff=1e13
v30k S30K 0 pwl(0 1 21u 1 21.005u 0 31u 0 31.005u 1 76u 1 76.005u 0)
v3k S3K 0 pwl(0 0 76u 0 76.005u 1 110u 1 110.005u 0)
v60k S60K 0 pwl(0 0 110u 0 110.005u 1 146u 1 146.005u 0)
v6k S6K 0 pwl(0 0 146u 0 146.005u 1 186u 1 186.005u 0)
r30k SENSE N30K 30k
s30k N30K 0 S30K 0 sensor_switch
r3k SENSE N3K 3k
s3k N3K 0 S3K 0 sensor_switch
r60k SENSE N60K 60k
s60k N60K 0 S60K 0 sensor_switch
r6k SENSE N6K 6k
s6k N6K 0 S6K 0 sensor_switch
csensor SENSE 0 5p
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
* gear, because trapezoidal ringing in the capacitor currents swamps a nA supply reading
option method=gear
save i(vdd) i(viref) v(en) v(sense) v(out) v(open)
tran 2n 280u 0 10n
linearize i(vdd) i(viref) v(en) v(sense) v(out) v(open)

define wmean(vec, ta, tb) mean(vec*((time ge ta) and (time le tb)))/mean((time ge ta) and (time le tb))
define wmax(vec, ta, tb) vecmax(vec*((time ge ta) and (time le tb)))
define larger(pa, pb) (pa gt pb)*pa + (pa le pb)*pb
define wmin(vec, ta, tb) vecmin(vec*((time ge ta) and (time le tb)) + 1e3*((time lt ta) or (time gt tb)))

let i_ref = wmean(i(viref), 15u, 20u)
let low = 0.3*vsupply
let high = 0.7*vsupply

* READINGS
* OUT is read in the last microsecond of each wake and held to I R within 3 % plus 12 mV
let out_30k = wmean(v(out), 19u, 20u)
let err_30k_mv = (out_30k - 10*i_ref*30k)*1e3
let ok_30k = abs(err_30k_mv) le (0.03*10*i_ref*30k*1e3 + 12)
let out_3k = wmean(v(out), 106u, 107u)
let err_3k_mv = (out_3k - 100*i_ref*3k)*1e3
let ok_3k = abs(err_3k_mv) le (0.03*100*i_ref*3k*1e3 + 12)
let out_60k = wmean(v(out), 141u, 142u)
let err_60k_mv = (out_60k - 10*i_ref*60k)*1e3
let ok_60k = abs(err_60k_mv) le (0.03*10*i_ref*60k*1e3 + 12)
let out_6k = wmean(v(out), 182u, 183u)
let err_6k_mv = (out_6k - 100*i_ref*6k)*1e3
let ok_6k = abs(err_6k_mv) le (0.03*100*i_ref*6k*1e3 + 12)

* OPEN LOW THROUGH EVERY WAKE WITH A SENSOR
let open_wake_max = wmax(v(open), 1u, 21u)
let open_wake_max = larger(open_wake_max, wmax(v(open), 77u, 108u))
let open_wake_max = larger(open_wake_max, wmax(v(open), 113u, 143u))
let open_wake_max = larger(open_wake_max, wmax(v(open), 149u, 184u))
let ok_open_low = open_wake_max lt low

* OPEN SENSOR FLAGGED AND CLEARED
let ok_open_flag = wmin(v(open), 29u, 31u) gt high
let ok_open_clear = wmax(v(open), 39u, 41u) lt low
let ok_open_wake = (wmin(v(open), 212u, 215u) gt high) and (wmin(v(open), 247u, 250u) gt high)

* SUPPLY WITH THE SENSOR OPEN, FIRST AND SECOND WAKE
let i_open1_ua = -wmean(i(vdd), 205u, 214u)*1e6
let i_open2_ua = -wmean(i(vdd), 240u, 249u)*1e6
let p_open_uw = vsupply*larger(i_open1_ua, i_open2_ua)
let ok_open_power = p_open_uw le 44

* POWER-DOWN
let i_pd1_na = -wmean(i(vdd), 65u, 75u)*1e9
let i_pd2_na = -wmean(i(vdd), 270u, 280u)*1e9
let ok_pd = (i_pd1_na lt 200) and (i_pd2_na lt 200)
let ok_pd = ok_pd and (wmax(abs(v(out)), 65u, 75u) lt 0.02) and (wmax(abs(v(out)), 270u, 280u) lt 0.02)
let ok_pd = ok_pd and (wmax(v(open), 65u, 75u) lt low) and (wmax(v(open), 270u, 280u) lt low)

let func_ok = ok_30k and ok_3k and ok_60k and ok_6k and ok_open_low and ok_open_flag
let func_ok = func_ok and ok_open_clear and ok_open_wake and ok_open_power and ok_pd

echo "err_30k_mv = $&err_30k_mv"
echo "err_3k_mv = $&err_3k_mv"
echo "err_60k_mv = $&err_60k_mv"
echo "err_6k_mv = $&err_6k_mv"
echo "open_wake_max_v = $&open_wake_max"
echo "ok_open_flag = $&ok_open_flag"
echo "ok_open_clear = $&ok_open_clear"
echo "ok_open_wake = $&ok_open_wake"
echo "p_open_uw = $&p_open_uw"
echo "i_pd1_na = $&i_pd1_na"
echo "i_pd2_na = $&i_pd2_na"
echo "ok_pd = $&ok_pd"
echo "func_ok = $&func_ok"
.endc
.end
