slew_load: gs_buf rising and falling edges of a 0.1 to 0.6 V step into a light or heavy load

* SUPPLY, REFERENCE AND ENABLE
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENS 0 pwl(0 0 1u 0 1.005u {vdd})
ren ENS EN 1k
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias

* BUFFER
vin IN 0 pwl(0 0.1 10u 0.1 10.005u 0.6 16u 0.6 16.005u 0.1)
rin IN INP 1k
csense INP 0 5p
xbuf VDD 0 VBT EN_I EN_N INP OUT OUT gs_buf
cload OUT 0 {cload}

.control
save v(out)
tran 2n 22u

* The output rings after each edge, so every crossing is searched from its own edge.
let rise20 = 1e30
let rise80 = 1e30
let fall80 = 1e30
let fall20 = 1e30
meas tran rise20 when v(out)=0.2 rise=1 td=10u
meas tran rise80 when v(out)=0.5 rise=1 td=10u
meas tran fall80 when v(out)=0.5 fall=1 td=16u
meas tran fall20 when v(out)=0.2 fall=1 td=16u
if rise20 > 1e29
  quit 1
end
if rise80 > 1e29
  quit 1
end
if fall80 > 1e29
  quit 1
end
if fall20 > 1e29
  quit 1
end

* SETTLING
* OUT must be still and near its final value before each edge and at the end. A limit cycle
* fails the run here, so no slew or overshoot figure is printed for it.
let before_fall = 1e30
let ripple_high = 1e30
let after_fall = 1e30
let ripple_low = 1e30
meas tran before_fall find v(out) at=15.9u
meas tran ripple_high pp v(out) from=15u to=15.9u
meas tran after_fall find v(out) at=21.9u
meas tran ripple_low pp v(out) from=21u to=21.9u
if abs(before_fall - 0.6) > 0.02
  echo "slew_load: OUT not settled before the falling edge"
  quit 1
end
if ripple_high > 0.002
  echo "slew_load: OUT still moving before the falling edge"
  quit 1
end
if abs(after_fall - 0.1) > 0.02
  echo "slew_load: OUT not settled after the falling edge"
  quit 1
end
if ripple_low > 0.002
  echo "slew_load: OUT still moving after the falling edge"
  quit 1
end

* FIGURES
let srrise = 0.3 / (rise80 - rise20) / 1e6
let srfall = 0.3 / (fall20 - fall80) / 1e6
let peak = 1e30
let dip = 1e30
meas tran peak max v(out) from=10u to=16u
meas tran dip min v(out) from=16u to=22u
if peak > 1e29
  quit 1
end
if dip > 1e29
  quit 1
end
let overshoot_rise = (peak - before_fall) * 1000
let overshoot_fall = (after_fall - dip) * 1000
echo "sr_rise_v_us = $&srrise"
echo "sr_fall_v_us = $&srfall"
echo "overshoot_rise_mv = $&overshoot_rise"
echo "overshoot_fall_mv = $&overshoot_fall"
let settle_error = abs(before_fall - 0.6) * 1000
if abs(after_fall - 0.1) * 1000 > settle_error
  let settle_error = abs(after_fall - 0.1) * 1000
end
let ripple = ripple_high * 1000
if ripple_low * 1000 > ripple
  let ripple = ripple_low * 1000
end
echo "settle_error_mv = $&settle_error"
echo "ripple_mv = $&ripple"
.endc
.end
