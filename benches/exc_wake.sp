gs_exc excitation settling and power-down current from a wake-up

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src EN 1k
vrange range_src 0 {high_range*vdd}
rrange range_src RANGE 1k

xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
xexc VDD 0 VBP EN_I EN_N EN_D RANGE SENSE gs_exc

* SENSE HELD AT VSENSE
csense SENSE 0 5p
rsense SENSE sense_src 10
vsense sense_src 0 {vsense}

* RANGE RATIO FOR .CONTROL
vratio ratio 0 {10 + 90*high_range}
rratio ratio 0 1meg

.tran 10n 40u
.save i(vdd) i(viref) v(VBP) v(xbias.copy_mid) v(ratio) i(vsense) @m.xbias.xcopy1_c.msky130_fd_pr__nfet_01v8[vdsat]

.control
run
let vbp_fin = -1
let i_exc = -1
let i_ref = -1
let n_ratio = -1
let v_mid = -1
let vdsat = -1
let t_vbp = -1
let t_exc = -1
let i_pd = 1
meas tran i_pd avg i(vdd) from=0.5u to=1u
meas tran i_exc avg i(vsense) from=36u to=40u
meas tran i_ref avg i(viref) from=36u to=40u
meas tran vbp_fin avg v(VBP) from=36u to=40u
meas tran n_ratio avg v(ratio) from=36u to=40u
meas tran v_mid avg v(xbias.copy_mid) from=36u to=40u
meas tran vdsat avg @m.xbias.xcopy1_c.msky130_fd_pr__nfet_01v8[vdsat] from=36u to=40u
if i_exc <= 0 | i_ref <= 0 | vbp_fin < 0 | n_ratio < 5 | v_mid < 0 | vdsat <= 0 | i_pd > 0
  echo "exc_wake: a measurement failed"
  quit 1
end
let err_pct = (i_exc / (n_ratio * i_ref) - 1) * 100
let vbp_band = abs(v(VBP) - vbp_fin) - 0.001 * vbp_fin
let exc_band = abs(i(vsense) - i_exc) - 0.001 * i_exc
meas tran t_vbp when vbp_band=0 cross=last
meas tran t_exc when exc_band=0 cross=last
if t_vbp < 1u | t_exc < 1u
  echo "exc_wake: settling not found"
  quit 1
end
let t_vbp_us = (t_vbp - 1u) * 1e6
let t_exc_us = (t_exc - 1u) * 1e6
* margin of the copy taken on its cascode, whose drain is VBP
let copy_margin_mv = (vbp_fin - v_mid - vdsat) * 1000
let i_pd_na = -i_pd * 1e9
echo "err_pct = $&err_pct"
echo "copy_margin_mv = $&copy_margin_mv"
echo "t_vbp_us = $&t_vbp_us"
echo "t_exc_us = $&t_exc_us"
echo "i_pd_na = $&i_pd_na"
.endc
.end
