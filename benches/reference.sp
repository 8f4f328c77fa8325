* CHIP REFERENCE
* The chip's 1 uA leaves a PMOS mirror on VDD, so it stops at its compliance
* when the channel opens its input, and the supply current counts what still flows.
* The mirror diode has a supply of its own, which stays out of the VDD reading.
.subckt gs_reference VDD IBIAS
vdiode_supply ref_supply 0 {vdd}
iref ref_diode 0 1u
xdiode ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8_lvt l=20 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout IBIAS ref_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gs_reference
