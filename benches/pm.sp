pm: gs_buf loop gain and phase margin, loop opened at INN

* SUPPLY, REFERENCE AND ENABLE
* EN is held high, because the loop gain is taken at the enabled operating point.
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
.include spice/gs_bias.spice

* BUFFER
vin IN 0 {vin}
rin IN INP 1k
csense INP 0 5p
xbuf VDD 0 VBT EN_I EN_N INP INN OUT gs_buf
cload OUT 0 {cload}

* LOOP BREAK
* The inductor closes the loop at DC and the capacitor injects the test signal above about 1 Hz.
lbreak OUT INN 1t
cbreak INN TEST 1t
vtest TEST 0 dc 0 ac 1

.control
save v(out) v(inn)
ac dec 40 10 1g

let loopgain = -v(out) / v(inn)
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)

let dcgain = 1e30
let funity = 1e30
let phase_unity = 1e30
meas ac dcgain find gain_db at=10
meas ac funity when gain_db=0
meas ac phase_unity find phase_deg when gain_db=0
if funity > 1e29
  echo "pm: no unity-gain crossing"
  quit 1
end
if phase_unity > 1e29
  echo "pm: phase not measured"
  quit 1
end

let pmdeg = 180 + phase_unity
let ugfmhz = funity / 1e6
echo "pm_deg = $&pmdeg"
echo "loop_gain_db = $&dcgain"
echo "ugf_mhz = $&ugfmhz"

set wr_singlescale
set wr_vecnames
wrdata pm.dat gain_db phase_deg
.endc
.end
