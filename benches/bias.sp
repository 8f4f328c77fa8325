gs_bias wake-up: VTH settling against the EN_D delay

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven en_src 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_src EN 1k

xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias

.tran 5n 30u
.save v(VDD) v(EN_D) v(VTH) v(VBN) v(VBP) v(VBT) i(vdd) v(IBIAS) v(xbias.ref_in) i(viref)

.control
run

* FINAL LEVELS AND CURRENTS
let vsupply = -1
let vth_fin = -1
let vbn_fin = -1
let vbp_fin = -1
let vbt_fin = -1
let i_pd = 1
let i_en = 1
let v_ibias = -1
let v_ref_in = -1
let i_ref = -1
meas tran vsupply avg v(VDD) from=27u to=30u
meas tran vth_fin avg v(VTH) from=27u to=30u
meas tran vbn_fin avg v(VBN) from=27u to=30u
meas tran vbp_fin avg v(VBP) from=27u to=30u
meas tran vbt_fin avg v(VBT) from=27u to=30u
meas tran i_pd avg i(vdd) from=1u to=2u
meas tran i_en avg i(vdd) from=27u to=30u
meas tran v_ibias avg v(IBIAS) from=27u to=30u
meas tran v_ref_in avg v(xbias.ref_in) from=27u to=30u
meas tran i_ref avg i(viref) from=27u to=30u
if vsupply < 0 | vth_fin < 0 | vbn_fin < 0 | vbp_fin < 0 | vbt_fin < 0 | i_pd > 0 | i_en > 0 | v_ibias < 0 | v_ref_in < 0 | i_ref <= 0
  echo "bias: a level measurement failed"
  quit 1
end

* WAKE-UP TIMES FROM EN
let t_vth = -1
let t_en_d = -1
let half = vsupply / 2
let vth_band = abs(v(VTH) - vth_fin) - 0.005
meas tran t_vth when vth_band=0 cross=last
meas tran t_en_d when v(EN_D)=$&half rise=1
if t_vth < 2u | t_en_d < 2u
  echo "bias: a timing measurement failed"
  quit 1
end

let t_vth_us = (t_vth - 2u) * 1e6
let t_en_d_us = (t_en_d - 2u) * 1e6
let en_d_margin_us = t_en_d_us - t_vth_us
let vth_v = vth_fin
let vbn_v = vbn_fin
let vbp_v = vbp_fin
let vbt_v = vbt_fin
let i_pd_na = -i_pd * 1e9
let i_en_ua = -i_en * 1e6
let ibias_pin_v = v_ibias
let switch_drop_mv = (v_ibias - v_ref_in) * 1e3
let i_ref_ua = i_ref * 1e6
echo "t_vth_us = $&t_vth_us"
echo "t_en_d_us = $&t_en_d_us"
echo "en_d_margin_us = $&en_d_margin_us"
echo "vth_v = $&vth_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbt_v = $&vbt_v"
echo "i_pd_na = $&i_pd_na"
echo "i_en_ua = $&i_en_ua"
echo "ibias_pin_v = $&ibias_pin_v"
echo "switch_drop_mv = $&switch_drop_mv"
echo "i_ref_ua = $&i_ref_ua"
.endc
.end
