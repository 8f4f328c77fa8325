.subckt gs_buf VDD VSS VBT EN_I EN_N INP INN OUT

* TAIL
* six units of the 2-unit VBT diode in gs_bias, 2Ib of about 3.4 uA at tt
xmt_1 TS VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_2 TS VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_3 TS VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_4 TS VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_5 TS VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_6 TS VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Series switch in power-down. With VBT at VDD alone the six tail units still leak about
* 130 nA at fs_hot and 1.98 V into the clamped pair drains, and the stack cuts that.
xmts CS EN_N TS VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half a tail unit, so its own leakage stays small

* INPUT PAIR
* 2.2/4.45 units, 6:3 split (alpha 2/3), 88 um2 a side to lower the offset sigma
* Moderate inversion, not weak: gm/ID is 13.2 to 13.5 at tt, 8.5 to 11.0 at fs_hot and up to
* 17.2 cold (pair bench). A wider unit lowers V_SG, which takes the M1A drain headroom at a
* 0.05 V input and the M5 drive on the falling edge at fs_hot.
xm1a_1 A1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1a_2 A1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1a_3 A1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1a_4 A1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1a_5 A1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1a_6 A1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1b_1 D2 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1b_2 D2 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm1b_3 D2 INP CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2a_1 A2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2a_2 A2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2a_3 A2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2a_4 A2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2a_5 A2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2a_6 A2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2b_1 D1 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2b_2 D1 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm2b_3 D1 INN CS VDD sky130_fd_pr__pfet_01v8_lvt l=4.45 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* NL-NCM LEFT
* 6/1 units, weak inversion at 0.3 to 0.6 uA. L = 1 doubles the gate area at the same W/L,
* which halves their share of the offset variance. M7 and M9 must keep the M11 length.
xm9b_1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9b_2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9a_1 C1 D1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9a_2 C1 D1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7_1 B1 A1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7_2 B1 A1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* x = 2, with V_PR setting V_DS7 near 1.63 Vt. With no V_PR, x = 3 started a limit cycle and
* x = 2.5 latched, so V_PR must arrive with the tail current (both come from VBT).
xm11a_1 A1 G1 C1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11a_2 A1 G1 C1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11a_3 A1 G1 C1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11a_4 A1 G1 C1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11b_1 A1 G1 B1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11b_2 A1 G1 B1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11b_3 A1 G1 B1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11b_4 A1 G1 B1 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NL-NCM RIGHT
xm10b_1 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm10b_2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm10a_1 C2 D2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm10a_2 C2 D2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm8_1 B2 A2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm8_2 B2 A2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12a_1 A2 G2 C2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12a_2 A2 G2 C2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12a_3 A2 G2 C2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12a_4 A2 G2 C2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12b_1 A2 G2 B2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12b_2 A2 G2 B2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12b_3 A2 G2 B2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12b_4 A2 G2 B2 VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT BRANCHES
* K1 of 3.1 (M5) and 2.7 (M6) by W/L. L = 0.6 narrows the spread of the error over the input
* range and lowers the M5/M6 share of sigma. Longer units or a larger K1 cost phase margin
* at 0.6 V. The M6 unit is 10 % wider than the M5 unit to centre the error at fs_hot.
xm5_1 OUT A1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xm5_2 OUT A1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xm5_3 OUT A1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xm5_4 OUT A1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xm5_5 OUT A1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xm6_1 E6 A2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.83 nf=1 ad=1.4007 as=1.4007 pd=10.24 ps=10.24
xm6_2 E6 A2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.83 nf=1 ad=1.4007 as=1.4007 pd=10.24 ps=10.24
xm6_3 E6 A2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.83 nf=1 ad=1.4007 as=1.4007 pd=10.24 ps=10.24
xm6_4 E6 A2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.6 w=4.83 nf=1 ad=1.4007 as=1.4007 pd=10.24 ps=10.24
* M6 cascode with its gate on CS. E6 then sits near OUT + V_SG(pair) - V_GS(MC6), so M6 works at
* about the drain voltage of M5 and most of their DIBL and triode error cancels.
* Two units put E6 closer to OUT at 0.05 V than four did, which narrows the error spread.
xmc6_1 G34 CS E6 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc6_2 G34 CS E6 VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1, 94 um2 each for matching. L = 2.8 holds the M3/M4 drain-voltage error near 10 %.
xm3_1 G34 G34 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2.8 w=11.2 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
xm3_2 G34 G34 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2.8 w=11.2 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
xm3_3 G34 G34 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2.8 w=11.2 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
xm4_1 OUT G34 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2.8 w=11.2 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
xm4_2 OUT G34 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2.8 w=11.2 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98
xm4_3 OUT G34 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2.8 w=11.2 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98

* NODE-A BLEED
* About 36 nA out of A1 and A2 at tt, so that node A cannot float high when INP wakes near VDD.
* Both sinks share one diode and stay equal to avoid adding offset.
xmbp BL VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; W/L about 1/19 of a VBT unit
xmbn BL BL VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmba A1 BL VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbb A2 BL VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NODE-A CEILING
* The diode takes most of the M2A current after a rising step, which bounds the M6 drive and the
* distance A2 must travel back. Its length trades the rise slew at 20 pF against the overshoot at 5 pF.
* A1 has no diode, because the fall slew at fs_hot needs the whole A1 swing up to the pair's
* common source.
xda2 A2 A2 VSS VSS sky130_fd_pr__nfet_01v8 l=4.5 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* EDGE DAMPING
* OUT drives a current proportional to its own slew into D2 (rising edge, turns A2 back through M12)
* and into C1 (falling edge, pulls A1 down through M11A). Node A then turns before OUT reaches its
* target, so the overshoot at 5 pF stays small while a 20 pF load, which slews four times slower,
* keeps most of its drive. Bottom plates on OUT.
xcd2 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 ; about 82 fF, with the R_PR bypass it acts on the M12 gates at once
xcc1 C1 OUT sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; about 167 fF

* FLOATING SOURCE V_PR
* V_PR = R_PR I_PR lies between each diode (D1, D2) and its M11 or M12 gates (G1, G2), 1.04 to
* 1.11 Vt over the corners. The push copy feeds the gate end and the pull copy drains the diode
* end, so M9B and M10B carry the pair current alone.
xrpr1 G1 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=115 ; about 115 kOhm, kept low for noise
xrpr2 G2 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=115
* R_PR bypass. Through R_PR alone the M11 and M12 gates lag D1 and D2, so V_PR swings with a
* large-signal cycle, and after a wake into 5 pF the cycle never died out.
xcb1 G1 D1 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.4 ; about 0.3 pF, twice what G1 carries
xcb2 G2 D2 sky130_fd_pr__cap_mim_m3_1 w=16 l=9.4

* PTAT CELL
* MA and the four MB units carry the same I_a, so PS sits at the gate-voltage difference of a
* 1:4 density ratio (about 1.9 Vt with MB's body on VSS), and R_P turns it into I_P.
* MF closes the loop around MB and supplies I_P - I_a. Fed from VBT, the cell needs no start-up.
xmpa PA VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_a, 45 nA at tt; long, since a 5 % error moves V_PR by 2 %
xmpb PX VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma PA PA VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_1 PX PA PS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_2 PX PA PS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_3 PX PA PS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_4 PX PA PS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf PS PX VDD VDD sky130_fd_pr__pfet_01v8_lvt l=12 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, keeps PX clear of the MPB drain at fs_hot
xrp_1 PS PR1 VSS sky130_fd_pr__res_high_po w=0.35 l=99 ; R_P, same kind and width as R_PR
xrp_2 PR1 PR2 VSS sky130_fd_pr__res_high_po w=0.35 l=99
xrp_3 PR2 PR3 VSS sky130_fd_pr__res_high_po w=0.35 l=99
xrp_4 PR3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=99

* I_PR COPIES
* PN carries 0.8 of the PTAT current and a constant part from VBT. The constant part offsets the
* rise of the loop's own term with temperature, so V_DS7/Vt stays within 1.5 % of 1.63.
xmfc PN PX VDD VDD sky130_fd_pr__pfet_01v8_lvt l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.8 of MF by W/L
xmpc PN VBT VDD VDD sky130_fd_pr__pfet_01v8_lvt l=5 w=2.72 nf=1 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 ; 0.8 I_a plus I_C, 60 nA at tt
xnd PN PN VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, the pull mismatch shows as offset
xnp_1 PP PN VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp_2 PP PN VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd PP PP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; strong inversion, for noise and matching
xpush1 G1 PP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpush2 G2 PP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1_1 D1 PN VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull1_2 D1 PN VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_1 D2 PN VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2_2 D2 PN VSS VSS sky130_fd_pr__nfet_01v8 l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
* minimum-area switches, L = 0.5 to keep their off leakage out of node A
xsa1 A1 EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa2 A2 EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1 D1 EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2 D2 EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsout OUT EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsbl BL EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xscs CS EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; CS is the MC6 gate
xsg G34 EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspa PA EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspn PN EN_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* START KICK
* Gate capacitors from EN_I into PA and PN. Fed by tens of nA, the PTAT loop and the copy lines
* took 4 to 5 us to charge their long gates at the cold corners, after EN_D, and OUT followed
* V_PR. The edge of EN_I lifts both lines most of the way, and each diode takes off any excess.
xkpn PN EN_I PN VSS sky130_fd_pr__nfet_01v8 l=5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 340 fF in inversion
xkpa PA EN_I PA VSS sky130_fd_pr__nfet_01v8 l=3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 100 fF
* The PX and PP clamps are long lvt devices. At 0.5 um their leakage at fs_hot fed PX and PP and
* took V_PR down to 7 mV.
xspx PX EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspp PP EN_I VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gs_buf

