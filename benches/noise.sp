goldcrest-sense output noise, estimated from .noise
vdd VDD 0 {vdd}
iref 0 IBIAS dc 1u ac 1
rref IBIAS 0 1g
ven EN 0 {vdd}
vrange RANGESRC 0 {high_range*vdd}
rrange RANGESRC RANGE 1k

rsensor SENSE 0 {rsensor}
csensor SENSE 0 5p
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
op
let out_op_mv = v(out)*1e3
echo "noise_out_op_mv = $&out_op_mv"
noise v(out) iref dec 20 10 100k
let vn_out_uv = onoise_total*1e6
echo "vn_out_uv = $&vn_out_uv"

* the spectrum stays in the first noise plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
