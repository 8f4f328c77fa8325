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
* OUT settles within 0.1 uV of its 30 us value by 12 us at every corner and input,
* fs_hot at 0.05 V being the slowest. The run still starts from power-down, so a
* limit cycle set off by the wake-up shows as ripple in the window. Steps are capped
* at 50 ns, about 40 a period at the loop's 0.5 MHz crossing.
tran 10n 16u 0 50n

* Preset each result, because a failed meas keeps an older value.
let vout = 1e30
let vsrc = 1e30
let vmax = 1e30
let vmin = -1e30
meas tran vout avg v(out) from=12u to=16u
meas tran vsrc avg v(in) from=12u to=16u
meas tran vmax max v(out) from=12u to=16u
meas tran vmin min v(out) from=12u to=16u
if vout > 1e29 | vmax > 1e29 | vmin < -1e29
  echo "buferr: output not measured"
  quit 1
end
if vsrc > 1e29
  echo "buferr: input not measured"
  quit 1
end

* A ripple over 1 mV leaves err_mv unprinted, so the row fails for want of a figure.
let ripple_mv = (vmax - vmin) * 1000
echo "ripple_mv = $&ripple_mv"
if ripple_mv > 1
  echo "buferr failed: OUT ripples by $&ripple_mv mV"
  quit 0
end

let errmv = (vout - vsrc) * 1000
echo "err_mv = $&errmv"
.endc
.end
