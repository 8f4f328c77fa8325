gs_exc excitation current against the current into IBIAS, enabled operating point
.csparam ratio = {10 + 90*high_range}

vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* EN held high
* The EN_D ramp capacitor is open at DC, so EN_D is up and the range cells are joined to SENSE.
ven en_src 0 {vdd}
ren en_src EN 1k
vrange range_src 0 {high_range*vdd}
rrange range_src RANGE 1k

xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
xexc VDD 0 VBP EN_I EN_N EN_D RANGE SENSE gs_exc

* SENSE HELD AT VSENSE
csense SENSE 0 5p
rsense SENSE sense_src 10
vsense sense_src 0 {vsense}

.control
* A failed operating point must stop the run. ngspice would otherwise fall back to a
* transient from zero (optran) and report its end as the operating point.
optran 1 1 1 0 1u 0
let i_exc = 0
let i_ref = 0
let v_en_d = -1
op
let i_exc = i(vsense)
let i_ref = i(viref)
let v_en_d = v(EN_D)
if v_en_d < 0
  echo "exc: no operating point"
  quit 1
end
if i_exc <= 0 | i_ref <= 0
  echo "exc: no current at the operating point"
  quit 1
end
if v_en_d < v(VDD) / 2
  echo "exc: EN_D low at the operating point"
  quit 1
end

let err_pct = (i_exc / (ratio * i_ref) - 1) * 100
let i_exc_ua = i_exc * 1e6
let i_ref_ua = i_ref * 1e6
echo "err_pct = $&err_pct"
echo "i_exc_ua = $&i_exc_ua"
echo "i_ref_ua = $&i_ref_ua"
.endc
.end
