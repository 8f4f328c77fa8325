.subckt gs_comp VDD VSS VBN VTH SENSE EN_I EN_N EN_D OPEN

* TAIL
* One VBN unit of gs_bias, cascode included, so the tail carries the diode's 1 uA.
xtail_main tail_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_casc tail VBN tail_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INPUT PAIR
* Wide pair in weak inversion (gm/ID near 24) keeps V_GS low for tail headroom at ss_cold, and 8 um2 a side gives about 1.7 mV sigma.
xin_ref out VTH tail VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_sense sense_drain SENSE tail VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR
* Long lvt devices at low gm/ID, so their offset is divided by gm_p/gm_n and their leakage at fs_hot stays near 1 nA.
xmirror_diode sense_drain mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out out mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DIODE SWITCH
* The diode connection opens in power-down. Otherwise the pair conducts from the mirror clamp through the SENSE side
* and backwards through the VTH side into the output clamp, and OPEN glitches at the release.
xdiode_n sense_drain EN_I mirror VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; carries no DC current
xdiode_p sense_drain EN_N mirror VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
* The clamps act on the OTA, not on OPEN, because a tail-less OTA output drifts to VDD on lvt leakage.
* They release with EN_I, so the tail starts with VBN. Released later, the tail node rose from VSS under a
* settled VBN and its gate coupling lifted VBN by 5 mV, which moved the excitation by 1.5 %.
xclamp_out out EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only holds a leaking node
xclamp_mirror mirror EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, its leakage adds to the diode current

* EN_D INVERTER
xen_n en_d_n EN_D VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives two gates
xen_p en_d_n EN_D VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long against lvt leakage

* SQUARING INVERTER AND OUTPUT GATE
* Below the trip the OTA output falls to the tail node (0.13 to 0.25 V), not to VTH - V_GS, because the mirror copies the starved SENSE side.
* The first NMOS is long and narrow anyway, so that it stays under 1 nA at that level at ff_hot.
xinv1_n out_n out VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p out_n out VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small gate load on the OTA output

* OPEN is held low until EN_D, because VTH is still rising from its clamp until then.
xopen_n1 OPEN out_n VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 50 fF of digital input and wire in tens of ns
xopen_n2 OPEN en_d_n VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopen_p1 open_mid en_d_n VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked and off with OPEN low, against lvt leakage
xopen_p2 OPEN out_n open_mid VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cw_vbn VBN VSS 20f ; wire estimate
cw_vth VTH VSS 20f ; wire estimate
cw_sense SENSE VSS 20f ; wire estimate

.ends gs_comp
