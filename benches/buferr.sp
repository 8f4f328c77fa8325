buferr: gs_buf output error against its input in the channel's unity-gain loop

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
vin IN 0 {vin}
rin IN INP 1k
csense INP 0 5p
xbuf VDD 0 VBT EN_I EN_N INP OUT OUT gs_buf
cload OUT 0 20p

.control
save v(out) v(in)
tran 10n 30u

* Preset each result, because a failed meas keeps an older value.
let vout = 1e30
let vsrc = 1e30
meas tran vout avg v(out) from=26u to=30u
meas tran vsrc avg v(in) from=26u to=30u
if vout > 1e29
  echo "buferr: output not measured"
  quit 1
end
if vsrc > 1e29
  echo "buferr: input not measured"
  quit 1
end

let errmv = (vout - vsrc) * 1000
echo "err_mv = $&errmv"
.endc
.end
