buf_op: gs_buf operating point at the channel's input level, then power-down

* SUPPLY, REFERENCE AND ENABLE
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENS 0 pwl(0 0 1u 0 1.005u {vdd} 30u {vdd} 30.005u 0)
ren ENS EN 1k
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias

* BUFFER
* The buffer has its own supply branch so that its current can be read alone.
vsupply VDD VDDBUF 0
vin IN 0 0.3
rin IN INP 1k
csense INP 0 5p
xbuf VDDBUF 0 VBT EN_I EN_N INP OUT OUT gs_buf
cload OUT 0 20p

* THERMAL VOLTAGE
* kT/q at the run's temperature, read back for V_DS7 / Vt
bvt VTHERMAL 0 v = 8.617333e-5 * (temper + 273.15)

.control
save v(xbuf.B1) v(xbuf.B2) v(xbuf.A1) v(xbuf.G1) v(xbuf.D1) v(VTHERMAL) vsupply#branch
tran 20n 60u

let vb1 = 1e30
let vb2 = 1e30
let va1 = 1e30
let ion = 1e30
let vpr = 1e30
let vtherm = 1e30
let ioff = 1e30
meas tran vb1 avg v(xbuf.B1) from=26u to=30u
meas tran vb2 avg v(xbuf.B2) from=26u to=30u
meas tran va1 avg v(xbuf.A1) from=26u to=30u
let vgd = v(xbuf.G1) - v(xbuf.D1)
meas tran vpr avg vgd from=26u to=30u
meas tran vtherm avg v(VTHERMAL) from=26u to=30u
meas tran ion avg vsupply#branch from=26u to=30u
meas tran ioff avg vsupply#branch from=55u to=60u
if vb1 > 1e29
  quit 1
end
if vb2 > 1e29
  quit 1
end
if va1 > 1e29
  quit 1
end
if vpr > 1e29
  quit 1
end
if vtherm > 1e29
  quit 1
end
if ion > 1e29
  quit 1
end
if ioff > 1e29
  quit 1
end

let vds7mv = vb1 * 1000
let vds8mv = vb2 * 1000
let ionua = ion * 1e6
let vds7vt = vb1 / vtherm
let vprmv = vpr * 1000
let ioffna = ioff * 1e9
echo "vds7_mv = $&vds7mv"
echo "vds8_mv = $&vds8mv"
echo "vds7_vt = $&vds7vt"
echo "vpr_mv = $&vprmv"
echo "va1_v = $&va1"
echo "i_buf_ua = $&ionua"
echo "i_buf_pd_na = $&ioffna"
.endc
.end
