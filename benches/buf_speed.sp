goldcrest-sense buffer loop speed during the wake with SENSE stepped
.csparam tstop = {32u + 20u*high_range}
.csparam vsupply = {vdd}

vdd VDD 0 {vdd}
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

ven ENSRC 0 pwl(0 0 2u 0 2.005u {vdd})
ren ENSRC EN 1k
vrange RANGESRC 0 {high_range*vdd}
rrange RANGESRC RANGE 1k

* SENSE STEPPED AROUND VIN
* 10 mV up and down every 0.5 us, from 0.5 us after EN to the end of the run. The loop runs
* several times faster while V_PR of gs_buf is away from its level, and each step reads it.
vsense SENSE 0 pwl(0 {vin}
+ 2.5u {vin} 2.5005u {vin+10m} 3u {vin+10m} 3.0005u {vin} 3.5u {vin} 3.5005u {vin+10m}
+ 4u {vin+10m} 4.0005u {vin} 4.5u {vin} 4.5005u {vin+10m} 5u {vin+10m} 5.0005u {vin}
+ 5.5u {vin} 5.5005u {vin+10m} 6u {vin+10m} 6.0005u {vin} 6.5u {vin} 6.5005u {vin+10m}
+ 7u {vin+10m} 7.0005u {vin} 7.5u {vin} 7.5005u {vin+10m} 8u {vin+10m} 8.0005u {vin}
+ 8.5u {vin} 8.5005u {vin+10m} 9u {vin+10m} 9.0005u {vin} 9.5u {vin} 9.5005u {vin+10m}
+ 10u {vin+10m} 10.0005u {vin} 10.5u {vin} 10.5005u {vin+10m} 11u {vin+10m} 11.0005u {vin}
+ 11.5u {vin} 11.5005u {vin+10m} 12u {vin+10m} 12.0005u {vin})
cload OUT 0 20p

xdut VDD 0 IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
.include spice/goldcrest_sense.spice

.control
option method=gear
save v(en) v(sense) v(out)
tran 2n 13u 0 10n
linearize v(en) v(sense) v(out)

let enhigh = v(en) gt (vsupply/2)
let t_en = vecmin(time*enhigh + 1*(1 - enhigh))
if t_en ge 1
  echo "error: EN never rose"
  quit 1
end
let t_en_us = t_en*1e6
echo "t_en_us = $&t_en_us"

set wr_singlescale
set wr_vecnames
wrdata buf_speed.dat v(sense) v(out)
.endc
.end
