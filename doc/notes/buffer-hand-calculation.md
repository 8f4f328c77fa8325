# gs_buf hand calculation

We size the NL-NCM from "Power-Efficient Single-Stage Class-AB OTA Based on Non-Linear Nested Current Mirrors" (Beloso-Legarra, de la Cruz-Blas and Lopez-Martin), Sections II.C, II.D and III.A, and compare each result with the schematic. The operating point is tt (1.8 V, 27 C) with INP at 0.3 V. Device currents and capacitances were read from the model in a scratch operating-point deck with a scratch bias. Bench figures come from `signoff sim` runs of the project's benches with the project's gs_bias, at samples 0.

## Sizes

These are the current sizes. The calculations below were made for the first cut, which had the NL-NCM devices at L = 0.5, 1.25/4 pair units, six 6/0.5 units in M5, four in M6, 8/2 units in M3 and M4, no MC6 and no node-A ceiling ("gs_buf buffer error, second attempt" and "gs_buf buffer error, third attempt").

| Device | Units | Unit W/L (um) | Reason |
|---|---|---|---|
| MT | 6 | 4/1 pfet_01v8_lvt | copy of the VBT diode unit, about 3.4 uA at tt |
| MTS | 1 | 2/1 pfet_01v8_lvt | tail switch ("gs_buf power-down leakage through the tail") |
| M1A, M2A | 6 each | 2.2/4.45 pfet_01v8_lvt | alpha = 2/3, 88 um2 a side, moderate inversion ("gs_buf input pair inversion level") |
| M1B, M2B | 3 each | 2.2/4.45 pfet_01v8_lvt | |
| M7, M8, M9A, M9B, M10A, M10B | 2 each | 6/1 nfet_01v8 | K2 = 1 by size |
| M11A, M11B, M12A, M12B | 4 each | 6/1 nfet_01v8 | x = 2, with V_PR setting V_DS7 ("gs_buf floating source V_PR") |
| M5 | 5 | 4.4/0.6 nfet_01v8 | K1 = 3.1 by W/L ("gs_buf buffer error, third attempt") |
| M6 | 4 | 4.83/0.6 nfet_01v8 | K1 = 2.7 by W/L, centres the error at fs_hot |
| MC6 | 2 | 4/0.5 nfet_01v8 | M6 cascode, gate on CS |
| M3, M4 | 3 each | 11.2/2.8 pfet_01v8_lvt | 1:1 |
| node-A ceiling | 1 | 0.84/4.5 nfet_01v8 on A2 | bounds the A2 swing ("gs_buf limit cycle after large steps") |
| edge damping | 1 each | cap_mim_m3_1, 6.4 by 6.4 um (OUT to D2) and 9 by 9 um (OUT to C1) | overshoot at 5 pF ("gs_buf overshoot on large steps at light load") |
| bleed | one 0.42/2 PMOS, three 0.42/4 NMOS | | about 36 nA from A1 and A2 at tt ("gs_buf supply current with an open sensor at wake-up") |
| V_PR | R_PR of 0.35/115 res_high_po a side, bypassed by a 16 by 9.4 um cap_mim_m3_1, a PTAT cell and push and pull copies | | holds V_DS7 near 1.63 Vt at x = 2 ("gs_buf floating source V_PR", "gs_buf limit cycle after a wake into 5 pF") |

## Inputs

- Vt = 25.85 mV and n = 1.54. The slope factor is taken from the subthreshold slope of a 2/0.5 nfet_01v8 sweep at tt.
- I_1A = 1.13 uA and I_2B = 0.58 uA. The pair is long, so it runs in moderate inversion, and gm_in = gm_1A + gm_1B = 19.5 uS.
- C_A1 is about 163 fF. It is made of the gates of M7 (25.7 fF) and M5 (69 fF, model cgg), the drain junctions of M11A and M11B (49.5 fF), the pair drains, switch and bleed (about 9 fF) and the 10 fF wire estimate. C_A2 is about 140 fF because M6 has four units.

## V_DS7 with the triode factor of M9A

M11A holds M9A at the same triode edge as M7, so we replace K2 with the triode factor f9 = 1 - exp(-V_DS9A/Vt). With M11A saturated, u = V_DS9A/Vt solves 1 - exp(-u) = x exp(-u/n). The paper's eq. (9) then reads

V_DS7 = n Vt ln(x I_2B / I_7), with I_7 = I_1A - f9 I_2B - I_bleed.

For x = 4 and I_bleed = 36 nA this gives u = 2.30, f9 = 0.90, I_7 = 0.57 uA and V_DS7 = 56 mV (2.2 Vt). The schematic gives V_DS7 = 42.7 mV (buf_op, tt) with f9 = 0.78 and I_7 = 0.64 uA. The hand value is high because it leaves out DIBL in the 0.5 um devices and the body effect of M11A and M11B. An earlier version with x = 3 gave about 23 mV in simulation, under one thermal voltage, which is why we use x = 4.

## Current gain and node-A pole

In weak inversion, eq. (4) without DIBL gives g11B ro7 = (exp(V_DS7/Vt) - 1) / n. We take gm proportional to current, so gm11B/gm9B = I_7/I_2B and gm9A ro7 = (f9 I_2B / I_7) g11B ro7, and we use f9 in place of K2. Eq. (6) and eq. (12) then give, with K1 = 2.5 (the mean of the two halves):

| Quantity | With the eq. (9) V_DS7 (56 mV) | With the simulated V_DS7 (42.7 mV) |
|---|---|---|
| K1eff | 2.82 | 3.09 |
| g11B ro7 | 5.02 | 2.74 |
| gm9A ro7 | 4.60 | 1.94 |
| A_I, eq. (6) | 3.5 | 4.3 |
| f_pA = omega_pA / 2 pi, eq. (12) | 11.7 MHz | 11.5 MHz |

The loop-gain crossing of the pm bench at tt, 0.6 V and 5 pF is 2.68 MHz, so Gm is 84 uS and A_I = Gm / gm_in = 4.3, as eq. (6) gives at the simulated V_DS7. M7 sits close to the saturation edge at this V_DS7, so the boost over K1 (alpha + (1 - alpha) K2) is small, and A_I rises quickly as V_DS7 falls towards Vt.

An earlier version of this note used n / (exp(V_DS7/Vt) - 1), the reciprocal of eq. (4). That gave g11B ro7 = 0.37, A_I = 21.2 and a node-A pole near 4 MHz, and it led us to read the pm bench as a factor of five below eq. (6). The bench and eq. (6) agree once eq. (4) is used as written.

## Phase margin

Eq. (13) is PM = 90 deg - atan(omega_GBW / omega_pA) with omega_GBW = A_I gm_in / C_L.

| C_L | Eq. (13), A_I = 3.5, f_pA = 11.7 MHz | Eq. (13), A_I = 4.3, f_pA = 11.5 MHz | pm bench, tt, 0.6 V |
|---|---|---|---|
| 5 pF | 80 deg | 77 deg | 63.9 deg |
| 20 pF | 87 deg | 87 deg | 83.4 deg |
| 50 pF | 89 deg | 89 deg | 87.6 deg |

Eq. (13) keeps only the node-A pole, and it is 13 deg optimistic at 5 pF. The poles at nodes B, C and D of eq. (12), which the hand calculation leaves out, take the rest, so eq. (13) is an upper bound here and the pm bench judges the margin. C_A is more than twice its 70 fF budget, mostly from the M11 drain junctions and the wide M5. A V_DS7 closer to Vt raises A_I and the crossing frequency, and the version with x = 3 had under 60 degrees at 5 pF in some corners.

## Fall-slew ceiling

On the falling edge INP stays at 0.1 V, so node A1 cannot rise above INP + V_SG of the pair. At fs_hot V_SG is 0.58 V at the quiescent current and about 0.61 V with the whole tail, so A1 stops near 0.71 V. M5 has V_TH = 0.60 V there, leaving an overdrive of about 0.105 V. With the square law, an assumed mu_n Cox of 200 uA/V2 at 85 C and W/L = 72 for the six M5 units, M5 sinks about 80 uA, which is 4.0 V/us into 20 pF. The slew bench at fs_hot gives 6.1 V/us. The square law underestimates the current at this small overdrive, where M5 is in moderate inversion.
