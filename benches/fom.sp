fom: gs_buf figures of merit at 20 pF, from the open-loop gain, both slew edges and the quiescent supply
.csparam vsupply = {vdd}
.csparam cload_pf = 20

* SUPPLY, REFERENCE AND ENABLE
* EN is held high, because the gain is taken at the enabled operating point.
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
.include spice/gs_bias.spice

* BUFFER
* The buffer has its own supply branch so that its current can be read alone.
* The input rests at 0.3 V for the AC run and the supply reading, then steps 0.1 to 0.6 V and back.
vsupply VDD VDDBUF 0
vin IN 0 dc 0.3 ac 1 pwl(0 0.3 10u 0.3 10.005u 0.1 20u 0.1 20.005u 0.6 26u 0.6 26.005u 0.1)
rin IN INP 1k
csense INP 0 5p
xbuf VDDBUF 0 VBT EN_I EN_N INP OUT OUT gs_buf
cload OUT 0 20p

.control
save v(out) v(inp) vsupply#branch

* GAIN-BANDWIDTH
* INN is OUT, so the open-loop gain is OUT over the differential input.
ac dec 40 10 1g
let gain_db = db(v(out) / (v(inp) - v(out)))
let funity = 1e30
meas ac funity when gain_db=0
if funity > 1e29
  echo "fom: no unity-gain crossing"
  quit 1
end
* Vectors stay behind in the AC plot, so the crossing goes over to the transient as a variable.
set funity_text = "$&funity"

* SUPPLY
tran 2n 32u
let ibuf = 1e30
meas tran ibuf avg vsupply#branch from=6u to=10u
if ibuf > 1e29
  quit 1
end

* SLEW
* The output rings after each edge, so every crossing is searched from its own edge.
let rise20 = 1e30
let rise80 = 1e30
let fall80 = 1e30
let fall20 = 1e30
meas tran rise20 when v(out)=0.2 rise=1 td=20u
meas tran rise80 when v(out)=0.5 rise=1 td=20u
meas tran fall80 when v(out)=0.5 fall=1 td=26u
meas tran fall20 when v(out)=0.2 fall=1 td=26u
if rise20 > 1e29 | rise80 > 1e29 | fall80 > 1e29 | fall20 > 1e29
  quit 1
end

* SETTLING
let before_rise = 1e30
let before_fall = 1e30
let ripple_high = 1e30
let after_fall = 1e30
let ripple_low = 1e30
meas tran before_rise find v(out) at=19.9u
meas tran before_fall find v(out) at=25.9u
meas tran ripple_high pp v(out) from=25u to=25.9u
meas tran after_fall find v(out) at=31.9u
meas tran ripple_low pp v(out) from=31u to=31.9u
if abs(before_rise - 0.1) > 0.02 | abs(before_fall - 0.6) > 0.02 | abs(after_fall - 0.1) > 0.02
  echo "fom: OUT not settled at an edge"
  quit 1
end
if ripple_high > 0.002 | ripple_low > 0.002
  echo "fom: OUT still moving at an edge"
  quit 1
end

* FIGURES
* SR is the mean of both edges and P the static power of the buffer supply pin alone.
let gbw_mhz = $funity_text / 1e6
let sr_rise = 0.3 / (rise80 - rise20) / 1e6
let sr_fall = 0.3 / (fall20 - fall80) / 1e6
let sr_mean = (sr_rise + sr_fall) / 2
let p_buf_uw = vsupply * ibuf * 1e6
if p_buf_uw <= 0
  echo "fom: no buffer supply current"
  quit 1
end
let fom_s = gbw_mhz * cload_pf / p_buf_uw
let fom_l = sr_mean * cload_pf / p_buf_uw
echo "gbw_mhz = $&gbw_mhz"
echo "sr_rise_v_us = $&sr_rise"
echo "sr_fall_v_us = $&sr_fall"
echo "p_buf_uw = $&p_buf_uw"
echo "fom_s = $&fom_s"
echo "fom_l = $&fom_l"
.endc
.end
