# gs_buf input pair inversion level

The specification asks for a split PMOS pair in weak inversion. Our pair runs in moderate inversion, and this note records how far towards weak inversion the binding rows let it go. The kept pair has 2.2/4.45 pfet_01v8_lvt units (6:3, 88 um2 a side) and reaches gm/ID of 13.4 at tt, against 11.8 for the 1.75/5.6 units it replaces.

## Why the pair cannot reach weak inversion

With INP at 0.05 V the pair's common source CS sits at 0.05 V plus V_SG, and the M1A drain sits at node A1, the gate voltage of M7 and M5. Node A is about 0.5 V at fs_hot (buf_op, va1_v). A weak-inversion pfet_01v8_lvt unit needs a V_SD of about four thermal voltages (0.12 V at 85 C), so V_SG must be at least 0.57 V at fs_hot. Fast PMOS at 85 C gives a weak-inversion pair a V_SG near 0.33 V there. The earlier trial with 24/1 units (gm/ID 20.8 at tt) left 5 mV across M1A at fs_hot and 0.05 V and read -35 mV of error.

The same V_SG also sets the fall slew. On the falling edge INP is held at 0.1 V, and A1 can rise only to CS, so the M5 drive at fs_hot falls with V_SG.

## Trade

We kept the gate area of a unit near 9.8 um2 and raised W/L. The runs below were made on a scratch copy of the project, on variant 15 of "gs_buf overshoot on large steps at light load" (75 fF into D2, 160 fF into C1, a 0.84/4.5 diode on A2 and a 0.84/8 diode on A1).

| Pair unit (W/L um) | gm/ID at tt, 0.3 V | gm/ID and V_SD of M1A at fs_hot, 0.05 V | buferr_sweep fs_hot: most positive, most negative (mV) | pm, 5 pF, 0.6 V, ff_hot (deg) | slew sr_fall_v_us at fs_hot |
|---|---|---|---|---|---|
| P0: 1.75/5.6 | 11.8 | 7.6, 139 mV | +3.9, -3.1 (worst at 0.05 V) | 70.6 | 2.72 |
| P1: 2.2/4.45 | 13.4 | 8.5, 108 mV | +1.7, -2.8 (worst at 0.6 V) | 68.7 | 2.25 |
| P2: 2.8/3.5 | 15.0 | 9.4, 81 mV | -2.1, -6.3 (worst at 0.075 V) | 66.8 | 1.70 |
| P3: 3.5/2.8 | 16.3 | 10.2, 62 mV | -2.1, -14.9 (worst at 0.07 V) | 65.2 | 1.26 |

gm/ID comes from the pair testbench and the error from the DC sweep, both at samples 0. The phase margin and slew come from the pm and slew testbenches.

- The fall slew at fs_hot binds first. P2 misses the 2 V/us row, and P3 misses it by 37 %.
- The error at fs_hot turns over near 0.07 V once M1A leaves saturation. P3 misses buffer_error at its nominal point, before any mismatch.
- The phase margin loses about 1.8 deg per step and is not the limit.
- The mismatch sigma falls as the pair moves towards weak inversion, because the NL-NCM devices are divided down by a larger gm of the pair. At fs_hot and 0.6 V it was 2.08 mV before the change and 1.90 to 1.98 mV for the kept pair (buferr, 30 samples, two mismatch draws).

With 30 samples at fs_hot the sweep gives the following (buferr_sweep, |mean| + 3 sigma against the 12 mV limit).

| Pair unit | err_high_mv (mV) | err_low_mv (mV) |
|---|---|---|
| P0: 1.75/5.6 | 9.70 | -9.21 |
| P2: 2.8/3.5 | 3.33 | -13.05 |
| 2.5/3.9, no A1 diode, 85 fF into D2 | 4.17 | -10.66 |
| kept: 2.2/4.45, no A1 diode, 88 fF into D2 | 7.05 | -9.69 |

P2 misses the error row as well as the fall slew. The kept design is the P1 pair on the final damping network, whose mismatch draw differs from the scratch runs, so its figures are those of "gs_buf results on the schematic".

We then won fall slew back on P1 so that the pair could stay at 2.2/4.45 with margin.

| Variant on P1 | sr_fall_v_us, fs_hot | Other changes |
|---|---|---|
| A1 diode 0.42/8 | 2.47 | none measurable |
| C1 cap 120 fF | 2.35 | 5 pF overshoot 93 mV at fs_hot |
| M5 and M6 20 % wider | 2.58 | pm 65.7 deg at ff_hot, 5 pF overshoot 102 mV at fs_hot |
| no A1 diode | 2.69 | none measurable |
| no A1 diode, D2 cap 85 fF (kept) | 2.69 | 5 pF overshoot 67 mV at fs_hot |
| kept, with 2.5/3.9 pair units | 2.29 | gm/ID 14.3 at tt, error -4.6 mV at fs_hot and 0.085 V |

The A1 ceiling diode was no longer needed once the C1 cap damped the falling edge. The 2.5/3.9 unit (gm/ID 14.3 at tt) meets every row nominally, but not with margin. With 30 samples at fs_hot its slowest fall was 2.01 V/us (slew), and its error reached -10.7 mV at |mean| + 3 sigma, with the worst point of every sample at 0.05 to 0.09 V (buferr_sweep). We therefore kept 2.2/4.45, whose slowest fall in 30 samples at fs_hot was 2.38 V/us.

## Inversion level as built

| pair, samples 0 | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| gm/ID of M1A, 0.05 V | 13.5 | 16.8 | 11.4 | 8.5 | 17.2 |
| gm/ID of M1A, 0.3 V | 13.4 | 16.6 | 11.7 | 11.0 | 17.0 |
| gm/ID of M1A, 0.6 V | 13.2 | 16.4 | 11.5 | 10.9 | 16.9 |
| V_SD of M1A at 0.05 V (mV) | 279 | 337 | 227 | 107 | 427 |

The pair is in moderate inversion at every corner (an inversion coefficient of roughly 1 to 3), closest to weak inversion cold. Weak inversion as the specification describes it stays open.

## Structural remedies

Neither remedy below was built. Both need a review before they are.

- An input level shift moves the pair gates up by V_LS. At fs_hot and 0.05 V the pair needs about 0.24 V more than a weak-inversion V_SG gives. At sf_cold and 0.6 V the present pair leaves only about 0.17 V for the tail and its switch (CS at 1.45 V), so the shift must track the pair's own V_SG over the corners. A PMOS follower does the opposite (it grows cold), and would put CS above VDD at sf_cold. A res_high_po shift of 0.24 V at 0.5 uA needs about 480 kOhm per input, adds about 31 uVrms from 10 Hz to 100 kHz per resistor at 85 C and turns a 0.5 % current mismatch into 1.2 mV of offset per side.
- A pair folded into node A takes its drains to low-impedance NMOS cascodes, so the pair's drain voltage no longer sits at the mirror's gate voltage. It needs a second current per side at least as large as the tail, which roughly doubles the buffer's 6 uA, and the folding devices add their own offset and noise.
