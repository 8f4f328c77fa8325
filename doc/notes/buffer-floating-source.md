# gs_buf floating source V_PR

The NL-NCM now carries the floating source V_PR of "Power-Efficient Single-Stage Class-AB OTA Based on Non-Linear Nested Current Mirrors", Section II.D, in series with the gates of M11A and M11B, and likewise of M12A and M12B. With the source in the loop the paper's eq. (10) gives

    V_DS7 = V_PR + n Vt ln(x I_B2 K2 / (I_B1 - I_B2 K2))

so V_PR, not the ratio x alone, sets V_DS7. We use it to hold V_DS7 near 1.63 Vt at every corner with x = 2 (four M11A, four M11B, four M12A and four M12B units) in place of x = 4. Every current of the source derives from VBT, so the ports of gs_buf are unchanged.

Unless a row says otherwise, figures come from `signoff sim signoff/goldcrest.toml BENCH --corner C --samples 0 --schematic`. "Before" is the first release at commit 67a20ad, and "after" is commit e7fb1d8.

## Circuit

| Group | Devices | Function |
|---|---|---|
| R_PR | XRPR1 (G1 to D1), XRPR2 (G2 to D2), res_high_po 0.35/115 | V_PR = R_PR I_PR, about 115 kOhm |
| R_PR bypass | XCB1, XCB2, cap_mim_m3_1 16 by 9.4 um | G follows D at once ("gs_buf limit cycle after a wake into 5 pF") |
| PTAT cell | MPA, MPB (VBT copies, I_a = 45 nA at tt), MA (diode), MB (four units), MF, R_P (four 0.35/99 units) | PS = gate-voltage difference of a 1:4 density ratio; I_P = V(PS)/R_P |
| I_PR copies | MFC (0.8 of MF), MPC (VBT copy, 0.8 I_a plus I_C), ND and NP (nfet 0.42/15), PD and one push device a side (pfet 0.42/20), two pull units a side (nfet 0.42/15) | PN carries 0.8 I_P + I_C, and each half gets about 240 nA pushed into G and pulled out of D |
| Clamps | PA, PN to VSS on EN_N; PX, PP to VDD on EN_I (0.42/4 lvt) | every new node defined in power-down |

MB runs at the same current as MA with four times its width. Its source therefore settles at the gate-voltage difference of the two densities, which is proportional to Vt (49 mV at tt, about 1.9 Vt, because the body of MB is on VSS). MF closes a loop around MB and delivers I_P - I_a, so I_P = V(PS)/R_P. R_PR and R_P are the same res_high_po of the same width, so R_PR I_P follows Vt and the resistor corner cancels. The cell is fed from VBT. Whenever VBT conducts, MB could carry four times its feed I_a with PS at VSS, so PX falls and MF turns on. The cell therefore needs no start-up path of its own.

The push copy feeds G1 and the matched pull copy drains D1, so the M9B diode carries the pair current alone. At tt the push and pull currents are 239 nA and 238 nA a side (operating point of the buf_op deck).

## PTAT and constant weights

V_PR is 0.8 of the PTAT current plus a constant part I_C from VBT (about 20 % of I_PR at tt). The loop's own term, n Vt ln(x ...), rises slightly faster than Vt: a first cut with a purely PTAT V_PR at x = 2, which was not committed, read V_DS7/Vt of 1.54 at ss_cold and 1.72 at ff_hot (buf_op). A constant part falls in Vt units as the temperature rises, and 20 % of it cancels that rise. With the weights kept, V_DS7/Vt is 1.61 to 1.66 over the five corners, against 1.64 to 1.68 in the first release.

| buf_op | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| V_DS7 before | 42.5 mV | 33.5 mV | 51.4 mV | 52.0 mV | 33.8 mV |
| V_DS7/Vt before | 1.64 | 1.67 | 1.67 | 1.68 | 1.68 |
| V_DS7 after | 42.1 mV | 33.1 mV | 50.9 mV | 51.1 mV | 32.4 mV |
| V_DS7/Vt after | 1.63 | 1.65 | 1.65 | 1.66 | 1.61 |
| V_PR after | 27.6 mV | 22.4 mV | 32.3 mV | 32.1 mV | 21.1 mV |

## Temperature at tt

Runs with `--at temp=T` at tt. GBW is the loop-gain crossing of the pm testbench at 5 pF and 0.6 V, and the slews are those of the slew testbench (20 pF).

| tt | -40 C before | -40 C after | 27 C before | 27 C after | 85 C before | 85 C after |
|---|---|---|---|---|---|---|
| V_DS7 | 34.0 mV | 34.0 mV | 42.5 mV | 42.1 mV | 50.6 mV | 49.9 mV |
| V_DS7/Vt | 1.69 | 1.69 | 1.64 | 1.63 | 1.64 | 1.62 |
| GBW, 5 pF | 1.78 MHz | 1.78 MHz | 1.65 MHz | 1.67 MHz | 1.56 MHz | 1.58 MHz |
| phase margin, 5 pF, 0.6 V | 72.4 deg | 73.4 deg | 71.2 deg | 72.2 deg | 70.3 deg | 71.3 deg |
| rise slew | 3.02 V/us | 3.00 V/us | 3.26 V/us | 3.33 V/us | 3.38 V/us | 3.53 V/us |
| fall slew | 8.60 V/us | 9.00 V/us | 7.37 V/us | 7.79 V/us | 6.03 V/us | 6.39 V/us |

## The ratio x

x = 2 takes the drain junctions of eight M11 units off A1 (and of eight M12 units off A2). At about the same V_DS7/Vt the phase margin at 5 pF and 0.6 V gained 0.9 to 1.1 deg at four corners and 0.1 deg at sf_cold, where V_DS7/Vt fell the most. That is about what an ideal source at x = 2 returned before the source was built, so the R_PR pole (115 kOhm with the gates of four M11 units, half of the 90 fF at x = 4) costs little.

| pm_deg, 5 pF, 0.6 V | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| before | 71.2 | 73.4 | 69.3 | 71.6 | 71.9 |
| after | 72.2 | 74.2 | 70.4 | 72.5 | 72.0 |

The extracted first release lay 1.8 to 2.5 deg below its schematic ("gs_buf layout", Results), so the schematic margins after the change keep at least that room over the first release. The redrawn layout must confirm it.

Halving M12 weakened the edge damping through CD2, and the overshoot of a rising step into 5 pF reached 93 mV at fs_hot. CD2 was made 6.8 um square ("Overshoot at 5 pF after x was halved"), and 6.4 um once R_PR was bypassed.

## Budgets

| Item | Before | After | Run |
|---|---|---|---|
| power_enabled, tt | 28.74 uW | 30.57 uW | power |
| extra supply current | | 1.02 uA (budget 1.5 uA) | power, at 1.8 V |
| pd_current, fs_hot, 1.98 V | 57.2 nA | 60.6 nA | pd |
| noise, ff_hot, 60 kOhm, range 0 (stretch) | 121.5 uVrms | 121.9 uVrms | noise |

R_PR is kept near 115 kOhm and the push copy is a single 0.42/20 device in strong inversion, so the source adds about 0.5 uVrms at the noise testbench's point.

## Offset

The push-pull mismatch and R_PR enter the offset. At fs_hot and 0.6 V a 5 % wider push device on one side moved the error by 1.06 mV, a 5 % wider pull unit (2.5 % of the pull) by -0.34 mV and a 5 % longer R_PR by 0.35 mV (buferr, samples 0). The pull chain was lengthened from 0.42/10 to 0.42/15, which lowered the spread of the operating-point error over 30 of our own mismatch draws from 2.02 to 1.98 mV (1.90 mV in the first release with the same method).

| 30 samples, fs_hot | before mean | before sigma | after mean | after sigma | after, mean and 3 sigma (limit 12 mV) |
|---|---|---|---|---|---|
| buffer_error, 0.05 V | 1.20 mV | 1.95 mV | 1.43 mV | 2.63 mV | 9.30 mV |
| buffer_error, 0.3 V | -2.63 mV | 1.98 mV | -2.44 mV | 2.45 mV | -9.77 mV |
| buffer_error, 0.6 V | -3.29 mV | 1.98 mV | -3.08 mV | 2.45 mV | -10.42 mV |
| buffer_error_sweep_high | 1.20 mV | 1.95 mV | 1.43 mV | 2.63 mV | 9.30 mV |
| buffer_error_sweep_low | -3.41 mV | 2.09 mV | -3.25 mV | 2.59 mV | -11.00 mV |

At tt (30 samples, after) buffer_error reads means of 2.48, -1.01 and -1.90 mV with sigma of 2.14, 2.37 and 2.40 mV at 0.05, 0.3 and 0.6 V (worst -9.08 mV), and the sweep rows read 8.90 and -9.08 mV. Every buffer-error row is met at both corners.

Each sample of buferr keeps its transient from power-down. The added sigma is about 1.5 mV in quadrature, more than the 0.4 mV that the push-pull budget allowed, and in 30 mismatch draws of our own (operating points of the buferr deck at fs_hot and 0.6 V) the push and pull currents explained only part of it. Sigma from 30 samples is itself uncertain by about 13 %, and the new devices change the order of the mismatch draws, so part of the difference is sampling.

## Start-up and the hazard without V_PR

With no V_PR a loop term below zero drives M7 into deep triode. With V_PR at x = 2 the start comes from the clamped state: VBT feeds the tail and the PTAT cell together, and the wake and function testbenches met their rows at every corner (wake_10u 4.44 to 5.48 us, wake_100u 9.2 to 18.6 us). buferr starts every mismatch sample from power-down.

The planted fault tests/faults/vpr_ptat_missing.patch removes the PTAT part (MFC, and MPC cut to I_C alone). On a patched copy, V_PR fell to 5.3 to 8.7 mV and the new row vds7_vt missed at every corner (0.92 tt, 0.98 ss_cold, 0.91 ff_hot, 0.97 fs_hot, 0.93 sf_cold, buf_op). The buffer did not latch: wake and function still met their rows at tt and fs_hot, and the phase margin at 5 pF and 0.6 V fell to 48.5 deg at tt and 51.7 deg at fs_hot.

## A flat V_DS7

The specification aims at a V_DS7 flat over temperature. The project row vds7_flat holds V_DS7 at -40, 27 and 85 C, at every corner, within 10 % of V0 = 41 mV (36.9 to 45.1 mV). The design review found that the phase margin at ff_hot wants V_DS7 above about 42.6 mV at x = 4, while the rise slew at ss_cold wants it below about 39 mV, and that the resistor corners widen that gap. We made three attempts, each run over the 15 points of the row and checked for the phase margin (5 pF, 0.6 V) and the rise slew (20 pF) at the low-resistance corners (ff_hot, sf_cold) and the high-resistance ones (ss_cold, fs_hot). Each attempt changes only the weights of the I_PR copies on a scratch copy of commit e7fb1d8.

| Design | V_DS7 over the row | max/min | pm ff_hot | pm sf_cold | rise ss_cold | rise fs_hot |
|---|---|---|---|---|---|---|
| kept: 0.8 PTAT, 20 % constant | 32.4 to 51.1 mV | 1.58 | 70.4 deg | 72.0 deg | 2.45 V/us | 2.88 V/us |
| 1: constant only (MPC 5/5, no MFC) | 28.8 to 44.5 mV | 1.55 | 62.2 deg | 69.2 deg | 2.47 V/us | 2.99 V/us |
| 2: constant less 0.8 of the PTAT current | 23.1 to 39.3 mV | 1.70 | 45.7 deg | 65.0 deg | 2.51 V/us | 3.06 V/us |
| 3: constant less 1.6 of the PTAT current | 22.0 to 40.7 mV | 1.85 | 31.0 deg | 67.2 deg | 2.16 V/us | 3.04 V/us |

The row needs max/min of 1.22 at most. Attempt 3 is flat over temperature at tt (29.9, 30.5 and 32.1 mV at -40, 27 and 85 C), but no attempt comes close across the corners, for two reasons.

- The loop's own term at x = 2 is 0.58 Vt cold and 0.68 Vt hot, 11.6 to 21.1 mV, so it alone spans the whole band. The constant part of attempt 1 was not constant either. R_PR rises with temperature and so does the VBT copy, and V_PR went from 19.0 to 22.2 mV at tt.
- Any part of V_PR that is not a Vt times a resistor ratio follows the resistor corner. A constant I_C gives a V_PR that is about 15 % lower at ff_hot and sf_cold (low R) and 14 % higher at ss_cold and fs_hot (high R). Subtracting a PTAT current to cancel the temperature rise (attempts 2 and 3) turns V_PR into a small difference of two large currents, and the corner spread grows. At 27 C, V_PR ran from 8.3 mV at ff_hot to 20.2 mV at ss_cold in attempt 2, and from 4.3 to 24.5 mV in attempt 3.

The resistor corner also lands on the wrong side of the design review's window. ff_hot, where the phase margin needs the largest V_DS7, has low R, and ss_cold, where the rise slew needs the smallest, has high R. Attempt 2 lost 25 deg of margin at ff_hot and attempt 3 lost 39 deg, while attempt 3 also took the rise slew at ss_cold down to 2.16 V/us. A constant part that cancels the resistor corner would need a voltage of its own, such as a gate voltage over a resistor of the same kind, and every such voltage in this kit moves with the MOS process corner.

We therefore keep the design that meets every binding row, with the PTAT part holding V_DS7/Vt. The best figure of vds7_flat is that of the kept design, 32.4 to 51.1 mV against 36.9 to 45.1 mV.
