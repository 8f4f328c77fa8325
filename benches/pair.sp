pair: gm/ID of the gs_buf input pair units at the channel's operating point

* SUPPLY, REFERENCE AND ENABLE
* EN is held high, because the pair is read at the enabled operating point.
vdd VDD 0 {vdd}
* reference from VDD, measured at the pin
xref VDD IBIAS_SRC gs_reference
viref IBIAS_SRC IBIAS 0
.include benches/reference.sp
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias

* BUFFER
vin IN 0 {vin}
rin IN INP 1k
csense INP 0 5p
xbuf VDD 0 VBT EN_I EN_N INP OUT OUT gs_buf
cload OUT 0 20p

* PAIR REPLICAS
* Devices inside gs_buf lose their names once the layout is extracted, so each unit is read
* through a replica of its own size placed here. The replica sees the terminal voltages of the
* unit (source CS, drain A1 or D1, n-well at VDD), and two more replicas at V_SG +/- 0.5 mV give gm.
* The replica size must follow the pair unit in spice/gs_buf.spice.
.param wpair = 2.2 lpair = 4.45
.param apair = {wpair * 0.29} ppair = {2 * wpair + 0.58}
esrc RS 0 xbuf.CS 0 1
egate1a RG1A 0 INP 0 1
egate2b RG2B 0 OUT 0 1
edrain1a RD1A 0 xbuf.A1 0 1
edrain2b RD2B 0 xbuf.D1 0 1
vlow1a RG1A_LOW RG1A -0.5m
vhigh1a RG1A_HIGH RG1A 0.5m
vlow2b RG2B_LOW RG2B -0.5m
vhigh2b RG2B_HIGH RG2B 0.5m

vid1a ND1A RD1A 0
vid1a_low ND1A_LOW RD1A 0
vid1a_high ND1A_HIGH RD1A 0
xrep1a ND1A RG1A RS VDD sky130_fd_pr__pfet_01v8_lvt l={lpair} w={wpair} nf=1 ad={apair} as={apair} pd={ppair} ps={ppair}
xrep1a_low ND1A_LOW RG1A_LOW RS VDD sky130_fd_pr__pfet_01v8_lvt l={lpair} w={wpair} nf=1 ad={apair} as={apair} pd={ppair} ps={ppair}
xrep1a_high ND1A_HIGH RG1A_HIGH RS VDD sky130_fd_pr__pfet_01v8_lvt l={lpair} w={wpair} nf=1 ad={apair} as={apair} pd={ppair} ps={ppair}

vid2b ND2B RD2B 0
vid2b_low ND2B_LOW RD2B 0
vid2b_high ND2B_HIGH RD2B 0
xrep2b ND2B RG2B RS VDD sky130_fd_pr__pfet_01v8_lvt l={lpair} w={wpair} nf=1 ad={apair} as={apair} pd={ppair} ps={ppair}
xrep2b_low ND2B_LOW RG2B_LOW RS VDD sky130_fd_pr__pfet_01v8_lvt l={lpair} w={wpair} nf=1 ad={apair} as={apair} pd={ppair} ps={ppair}
xrep2b_high ND2B_HIGH RG2B_HIGH RS VDD sky130_fd_pr__pfet_01v8_lvt l={lpair} w={wpair} nf=1 ad={apair} as={apair} pd={ppair} ps={ppair}

.control
op

* OPERATING POINT
let vcs = v(xbuf.CS)
let vsg1a = vcs - v(inp)
let vsd1a = vcs - v(xbuf.A1)
let vsg2b = vcs - v(out)
let vsd2b = vcs - v(xbuf.D1)
let id1a = i(vid1a)
let id2b = i(vid2b)
if id1a < 1e-12
  echo "pair: M1A replica carries no current"
  quit 1
end
if id2b < 1e-12
  echo "pair: M2B replica carries no current"
  quit 1
end

* GM/ID
* The lower gate of each replica has the larger V_SG.
let gm1a = (i(vid1a_low) - i(vid1a_high)) / 1e-3
let gm2b = (i(vid2b_low) - i(vid2b_high)) / 1e-3
let gmid1a = gm1a / id1a
let gmid2b = gm2b / id2b
let id1a_na = id1a * 1e9
let id2b_na = id2b * 1e9
let vsd1a_mv = vsd1a * 1000
let vsd2b_mv = vsd2b * 1000
let vsg1a_mv = vsg1a * 1000
echo "gmid_m1a = $&gmid1a"
echo "gmid_m2b = $&gmid2b"
echo "id_unit_m1a_na = $&id1a_na"
echo "id_unit_m2b_na = $&id2b_na"
echo "vsg_m1a_mv = $&vsg1a_mv"
echo "vsd_m1a_mv = $&vsd1a_mv"
echo "vsd_m2b_mv = $&vsd2b_mv"
.endc
.end
