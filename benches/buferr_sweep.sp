buferr_sweep: gs_buf output error over the whole 0.05 to 0.6 V input, one DC sweep

* SUPPLY, REFERENCE AND ENABLE
* EN is held high, because the sweep starts from the enabled operating point.
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias

* BUFFER
vin IN 0 0.05
rin IN INP 1k
csense INP 0 5p
xbuf VDD 0 VBT EN_I EN_N INP OUT OUT gs_buf
cload OUT 0 20p

.control
* A failed operating point must stop the run, not fall back to a transient from zero
* (optran). Plain Newton from the initial junction voltages fails in this testbench,
* so an operating point from scratch skips it (first argument 0) and starts with gmin
* stepping.
optran 0 1 1 0 1u 0

* DC SWEEP
* Under HSPICE compatibility (ngbehavior=hsa) ngspice starts every DC point from the
* initial junction voltages, so each point of the sweep needs gmin stepping. The flags are
* cleared for the sweep alone, so that each point starts from the one before. The netlist
* was read under the flags and is not read again.
* A warm-started point stops at the first iterate within reltol. At 1e-4 that left OUT up
* to 7 uV from the solution, which gmin stepping from a cold start reaches within a few
* nanovolts, so the sweep runs at 1e-6.
let points = 0
if $?ngbehavior
  set sweep_behavior = $ngbehavior
  unset ngbehavior
  source benches/compat.ngs
end
option reltol=1e-6
dc vin 0.05 0.6 5m
if $?sweep_behavior
  set ngbehavior = $sweep_behavior
  source benches/compat.ngs
end

* SWEEP CHECK
* A sweep that stops early leaves a short vector, so its length and end point are tested.
let points = length(v(out))
if points < 111
  echo "buferr_sweep: sweep stopped after $&points points"
  quit 1
end
let vlast = v(in)[110]
if abs(vlast - 0.6) > 1e-6
  echo "buferr_sweep: sweep ended at $&vlast V"
  quit 1
end

* WORST POINT
let err = (v(out) - v(in)) * 1000
let worst = 0
let vworst = -1
let highest = -1e30
let lowest = 1e30
let k = 0
while k < points
  if abs(err[k]) > abs(worst)
    let worst = err[k]
    let vworst = v(in)[k]
  end
  if err[k] > highest
    let highest = err[k]
  end
  if err[k] < lowest
    let lowest = err[k]
  end
  let k = k + 1
end
if vworst < 0
  echo "buferr_sweep: no error found"
  quit 1
end

echo "err_worst_mv = $&worst"
echo "vin_worst_v = $&vworst"
echo "err_high_mv = $&highest"
echo "err_low_mv = $&lowest"

set wr_singlescale
set wr_vecnames
wrdata buferr_sweep.dat v(in) err
.endc
.end
