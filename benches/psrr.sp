psrr: gs_buf supply rejection, VDD to OUT, unity gain at a 0.3 V input

* SUPPLY, REFERENCE AND ENABLE
vdd VDD 0 dc {vdd} ac 1
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
.include spice/gs_bias.spice

* BUFFER
vin IN 0 0.3
rin IN INP 1k
csense INP 0 5p
xbuf VDD 0 VBT EN_I EN_N INP OUT OUT gs_buf
cload OUT 0 20p

.control
save v(out)
ac dec 20 1 10meg

let psrr_db = -db(v(out))
let psrr_10hz_db = 1e30
let psrr_1khz_db = 1e30
let psrr_100khz_db = 1e30
let psrr_1mhz_db = 1e30
meas ac psrr_10hz_db find psrr_db at=10
meas ac psrr_1khz_db find psrr_db at=1k
meas ac psrr_100khz_db find psrr_db at=100k
meas ac psrr_1mhz_db find psrr_db at=1meg
if psrr_10hz_db > 1e29 | psrr_1khz_db > 1e29 | psrr_100khz_db > 1e29 | psrr_1mhz_db > 1e29
  echo "psrr: a measurement failed"
  quit 1
end

echo "psrr_10hz_db = $&psrr_10hz_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_100khz_db = $&psrr_100khz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
.endc
.end
