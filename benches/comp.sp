Open-sensor comparator trip point on gs_bias, DC sweep of SENSE
.csparam vsupply = {vdd}

* SUPPLIES AND REFERENCE
vdd VDD 0 {vdd}
vcomp VDD_COMP 0 {vdd} ; gs_comp alone, for its own current
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp

* EN held high
* The EN_D ramp capacitor is open at DC, so EN_D is up and the output gate is released.
ven en_source 0 {vdd}
ren en_source EN 1k

* SENSE SWEPT
vsense sense_source 0 0.75
rsense sense_source SENSE 1k
csense SENSE 0 5p ; sensor pad

* CHANNEL BLOCKS
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
xcomp VDD_COMP 0 VBN VTH SENSE EN_I EN_N EN_D OPEN gs_comp
copen OPEN 0 50f ; digital input and wire

.control
* A failed operating point must stop the run. ngspice would otherwise fall back to a
* transient from zero (optran) and report its end as the first point of the sweep.
* Plain Newton from the initial junction voltages fails in this testbench, so an
* operating point from scratch skips it (first argument 0) and starts with gmin stepping.
optran 0 1 1 0 1u 0
let half = vsupply / 2

* SWEEPS
* The trip is found in three sweeps of 20 mV, 1 mV and 50 uV steps rather than one fine one.
* A sweep that stops early leaves a short vector, so its length and end point are tested.
* Under HSPICE compatibility (ngbehavior=hsa) ngspice starts every DC point from the
* initial junction voltages, so each point needs gmin stepping. The flags are cleared for
* the three sweeps, so that each point starts from the one before. The netlist was read
* under the flags and is not read again.
* A warm-started point stops at the first iterate within reltol, so the sweeps run at 1e-6
* and read as gmin stepping from a cold start did.
if $?ngbehavior
  set sweep_behavior = $ngbehavior
  unset ngbehavior
  source benches/compat.ngs
end
option reltol=1e-6
let points = 0
dc vsense 0.55 1.25 20m
let points = length(v(open))
if points < 36
  echo "comp: sweep stopped after $&points points"
  quit 1
end
let vlast = v(sense)[points - 1]
if abs(vlast - 1.25) > 1e-6
  echo "comp: sweep ended at $&vlast V"
  quit 1
end
if vecmin(v(en_d)) < half
  echo "comp: EN_D low during the sweep"
  quit 1
end
let i_en = 1
let coarse = -1
meas dc i_en find i(vcomp) at=0.75
meas dc coarse when v(open)=$&half rise=1
if coarse < 0 | i_en > 0
  echo "comp: OPEN never rose"
  quit 1
end
let i_en_ua = -1e6 * i_en
echo "i_en_ua = $&i_en_ua"

let from = coarse - 20m
let to = coarse + 20m
dc vsense $&from $&to 1m
let points = length(v(open))
let medium = -1
meas dc medium when v(open)=$&half rise=1
if points < 41 | medium < 0
  echo "comp: OPEN never rose in the 1 mV sweep"
  quit 1
end

let from = medium - 1m
let to = medium + 1m
dc vsense $&from $&to 50u
if $?sweep_behavior
  set ngbehavior = $sweep_behavior
  source benches/compat.ngs
end
let points = length(v(open))
let trip = -1
let vref = -1
meas dc trip when v(open)=$&half rise=1
if points < 41 | trip < 0
  echo "comp: OPEN never rose in the 50 uV sweep"
  quit 1
end
meas dc vref find v(vth) at=$&trip

* FIGURES
* SENSE carries no DC current, so the swept source equals SENSE.
let vth_v = trip
let offset_mv = 1000 * (trip - vref)
echo "vth_v = $&vth_v"
echo "offset_mv = $&offset_mv"
echo "vref_v = $&vref"
quit 0
.endc

.end
