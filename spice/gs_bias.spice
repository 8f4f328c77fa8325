.subckt gs_bias VDD VSS IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH

* ENABLE INPUT AND RESTART STRETCH
* A fast pull-up and a slow pull-down on en_s, so any EN-low pulse that sets the
* Schmitt trigger holds EN_N high for at least the fall from its upper to its lower
* threshold, long enough for the ramp and timer clamps to empty their capacitors.
xen_p1 en_s EN VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on in power-down
xen_n1 en_s EN VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow release
xcen en_s VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* SCHMITT TRIGGER
xst_p1 st_p en_s VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off in power-down
xst_p2 en_y en_s st_p VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst_n2 en_y en_s st_n VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_n1 st_n en_s VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_pf st_p en_y VSS VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; hysteresis
xst_nf st_n en_y VDD VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; hysteresis

* ENABLE BUFFER
xen_n3 EN_N en_y VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_p3 EN_N en_y VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives every clamp gate
xen_n2 EN_I EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds EN_I low in power-down
xen_p2 EN_I EN_N VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off in power-down, narrow and long for lvt leakage

* REFERENCE DIODE
* VBN unit: nfet_01v8 W=2 L=20 at 1 uA
* Each VBN unit carries a cascode (nfet_01v8 W=20 L=0.5, gate on VBN), so the
* main device sees the same drain voltage in the diode and in every copy.
xref_m ref_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long and narrow, 0.5 % sigma on the 1:5 copy
xref_c ref_in VBN ref_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, sets the main drain near 0.2 V
xrvbn ref_in VBN VSS sky130_fd_pr__res_high_po w=0.35 l=1 ; diode tie

* REFERENCE SWITCH
* Opens the pin in power-down, so the chip's reference stops at its compliance instead of
* flowing to VSS. At ss_cold its source sits near 0.86 V with the gate at 1.62 V, so it
* passes 1 uA in weak inversion. W=10 dropped 0.5 V there, W=100 drops 5 mV.
xref_sw IBIAS EN_I ref_in VSS sky130_fd_pr__nfet_01v8 l=0.5 w=100 ad=29 as=29 pd=200.58 ps=200.58
cw_vbn VBN VSS 50f ; wire estimate

* FAST START
* Until the start timer runs out, a resistor from VDD adds its current to the
* reference diode and carries VBN through most of its swing. The kick fades as VBN
* nears VDD less an NMOS threshold. The last switch is an NMOS whose gate falls to
* VSS below a source on VBN, so the open path leaks nothing into the line.
xkick_r VDD kick_a VSS sky130_fd_pr__res_high_po w=0.35 l=320 ; about 300 kOhm
xkick_en kick_a EN_I kick_b VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_t kick_b start VBN VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START TIMER
xtim_p timer EN_N VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off in power-down
xctim timer VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xtim_n start timer VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtim_pi start timer VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 1:5 COPY INTO VBP
xcopy1_m copy_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy1_c VBP VBN copy_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy2_m copy_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy2_c VBP VBN copy_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy3_m copy_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy3_c VBP VBN copy_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy4_m copy_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy4_c VBP VBN copy_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy5_m copy_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy5_c VBP VBN copy_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 5U DIODE
* U cell: long main for 0.75 % matching at gm/ID 5, cascode ten times wider and short
xu1m u1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1c VBP VBP u1 VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xu2m u2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2c VBP VBP u2 VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xu3m u3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu3c VBP VBP u3 VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xu4m u4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu4c VBP VBP u4 VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xu5m u5 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu5c VBP VBP u5 VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
cw_vbp VBP VSS 100f ; wire estimate

* VBT DIODE
xvbt_m vbt_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VBN unit, 1 uA
xvbt_c VBT VBN vbt_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvbt1 VBT VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; buffer tail unit
xvbt2 VBT VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units set the tail at 3 uA from six

* LOCAL U LINES
* VTH and the EN_D ramp each take their current from a U line of their own,
* built like VBP so that both start together. The ramp cell drops into triode
* at the top of its swing, and its gate charge would move a shared line by a
* few mV after VBP or VTH has settled.
xvtl_m vtl_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VBN unit, 1 uA
xvtl_c vtl VBN vtl_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvtl_dm vtl_u vtl VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; U cell diode
xvtl_dc vtl vtl vtl_u VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpl_m rpl_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VBN unit, 1 uA
xrpl_c rpl VBN rpl_mid VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpl_dm rpl_u rpl VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; U cell diode
xrpl_dc rpl rpl rpl_u VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* THRESHOLD
xvth_m uth vtl VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; U cell, 1 uA
xvth_c VTH vtl uth VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrth VTH vgs VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; about 50 mV step at 1 uA
xvth_d vgs vgs VSS VSS sky130_fd_pr__nfet_01v8 l=10 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; near zero TC at 1 uA
xcth VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF filter

* EN_D DELAY
* The ramp is charged by the same U current as the VTH filter into five times
* its capacitance, so EN_D trips after VTH has settled whatever the current.
xdel_m udl rpl VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdel_c ramp rpl udl VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcdel ramp VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; five times the VTH filter
xdel_n1 rampb ramp VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, to hold the trip point up at sf_cold
xdel_p1 rampb ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on in power-down
xdel_n2 EN_D rampb VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds EN_D low in power-down
xdel_p2 EN_D rampb VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off in power-down
* en_s pulls EN_D low ahead of the Schmitt trigger, so OPEN is invalid before EN_N
* reaches the buffer's clamps and OUT starts to move.
xdel_rst EN_D en_s VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CLAMPS
* Long channels keep the off clamps from leaking into the bias lines.
xcl_ref ref_in EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl_vbn VBN EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl_vbp VBP EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; its off leakage subtracts from the diode
xcl_vbt VBT EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_vtl vtl EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_rpl rpl EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl_vth VTH EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl_timer timer EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl_ramp ramp EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; empties the ramp well inside the shortest EN_N pulse

.ends gs_bias
