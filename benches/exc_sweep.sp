exc_sweep: gs_exc excitation current against the SENSE voltage, one DC sweep
.csparam vsupply = {vdd}

* SUPPLY, REFERENCE AND ENABLE
* EN is held high, because the sweep starts from the enabled operating point with EN_D released.
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven en_src 0 {vdd}
ren en_src EN 1k
vrange range_src 0 {high_range*vdd}
rrange range_src RANGE 1k

xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
xexc VDD 0 VBP EN_I EN_N EN_D RANGE SENSE gs_exc

* SENSE HELD AT VSENSE
csense SENSE 0 5p
rsense SENSE sense_src 10
vsense sense_src 0 0

.control
* A failed operating point must stop the run, not fall back to a transient from zero
* (optran). Plain Newton from the initial junction voltages fails in this testbench,
* so an operating point from scratch skips it (first argument 0) and starts with gmin
* stepping.
optran 0 1 1 0 1u 0
save v(sense) v(sense_src) i(vsense) v(en_d)

* DC SWEEP
* Under HSPICE compatibility (ngbehavior=hsa) ngspice starts every DC point from the
* initial junction voltages, so each point of the sweep needs gmin stepping. The flags are
* cleared for the sweep alone, so that each point starts from the one before. The netlist
* was read under the flags and is not read again.
* A warm-started point stops at the first iterate within reltol. At 1e-4 that left the
* current up to 2 nA from the solution that gmin stepping from a cold start reaches, and
* moved the compliance voltage by 0.18 mV, so the sweep runs at 1e-5. At 1e-6 the first
* point, still a cold start, failed at ss_cold and sf_cold in the 10 uA range.
let points = 0
if $?ngbehavior
  set sweep_behavior = $ngbehavior
  unset ngbehavior
  source benches/compat.ngs
end
option reltol=1e-5
dc vsense 0 1.6 5m
if $?sweep_behavior
  set ngbehavior = $sweep_behavior
  source benches/compat.ngs
end

* SWEEP CHECK
* A sweep that stops early leaves a short vector, so its length and end point are tested.
let points = length(v(sense))
if points < 321
  echo "exc_sweep: sweep stopped after $&points points"
  quit 1
end
let vlast = v(sense_src)[320]
if abs(vlast - 1.6) > 1e-6
  echo "exc_sweep: sweep ended at $&vlast V"
  quit 1
end
let en_d_low = vecmin(v(en_d))
if en_d_low < 0.9 * vsupply
  echo "exc_sweep: EN_D not released"
  quit 1
end

* COMPLIANCE
* The first fall below 99 % of the current at 0.3 V, searched upward from 0.3 V.
let i_ref_point = 1e30
meas dc i_ref_point find i(vsense) at=0.3
if i_ref_point > 1e29 | i_ref_point <= 0
  echo "exc_sweep: no current at 0.3 V"
  quit 1
end
let shortfall = i(vsense) - 0.99 * i_ref_point
let v_found = 1e30
meas dc v_found find v(sense) when shortfall=0 fall=1 from=0.3
let v_compliance_v = v_found
if v_compliance_v > 1e29
  echo "exc_sweep: current never falls 1 % below its value at 0.3 V"
  quit 1
end

let i_0v3_ua = i_ref_point * 1e6
echo "i_sense_0v3_ua = $&i_0v3_ua"
echo "v_compliance_v = $&v_compliance_v"

let exc_ua = i(vsense) * 1e6
set wr_singlescale
set wr_vecnames
wrdata exc_sweep.dat v(sense) exc_ua
.endc
.end
