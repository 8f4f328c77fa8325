Open-sensor comparator wake-up, power-down current and trip on a slow SENSE ramp

* SUPPLIES AND REFERENCE
vdd VDD 0 {vdd}
vcomp VDD_COMP 0 {vdd} ; gs_comp alone, for its own current
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* ENABLE AT 10 US
ven en_source 0 pwl(0 0 10u 0 10.002u {vdd})
ren en_source EN 1k

* SENSE RAMP
* 1 mV/us from 0.75 V up to 1.05 V and back. The rising and falling trips then differ by under 1 mV, so the lag of the OTA moves each by less than 0.5 mV.
vsense sense_source 0 pwl(0 0.75 30u 0.75 330u 1.05 630u 0.75)
rsense sense_source SENSE 1k
csense SENSE 0 5p ; sensor pad

* CHANNEL BLOCKS
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
xcomp VDD_COMP 0 VBN VTH SENSE EN_I EN_N EN_D OPEN gs_comp
copen OPEN 0 50f ; digital input and wire

.control
save v(VDD) v(OPEN) v(SENSE) v(VTH) v(EN_D) i(vcomp)
tran 20n 630u

* POWER-DOWN, WAKE-UP AND ENABLED CURRENT
meas tran i_pd avg i(vcomp) from=5u to=9u
meas tran i_en avg i(vcomp) from=25u to=29u
meas tran en_d_level find v(EN_D) at=29u
meas tran open_wake max v(OPEN) from=0 to=29u
meas tran supply find v(VDD) at=1u

* TRIP POINTS
let t_rise = -1
let t_fall = -1
let half = supply / 2
meas tran t_rise when v(OPEN)=$&half rise=1 from=30u
meas tran t_fall when v(OPEN)=$&half fall=1 from=330u
if t_rise < 0
  echo "comp_wake: OPEN never rose"
  quit 1
end
if t_fall < 0
  echo "comp_wake: OPEN never fell"
  quit 1
end
if en_d_level < half
  echo "comp_wake: EN_D was not up before the ramp"
  quit 1
end
meas tran vth_rise find v(SENSE) at=$&t_rise
meas tran vref_rise find v(VTH) at=$&t_rise
meas tran vth_fall find v(SENSE) at=$&t_fall

* FIGURES
let vth_v = vth_rise
let offset_mv = 1000 * (vth_rise - vref_rise)
let hyst_mv = 1000 * (vth_rise - vth_fall)
let i_en_ua = -1e6 * i_en
let i_pd_na = -1e9 * i_pd
echo "vth_v = $&vth_v"
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "vref_v = $&vref_rise"
echo "i_en_ua = $&i_en_ua"
echo "i_pd_na = $&i_pd_na"
echo "open_wake_v = $&open_wake"
quit 0
.endc

.end
