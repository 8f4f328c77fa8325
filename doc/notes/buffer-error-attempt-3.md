# gs_buf buffer error, third attempt

The third attempt adds a node-A ceiling to the second-attempt buffer and then spends the stability it buys on matching. The changes against the second attempt are:

- Two NMOS diodes, 0.84/8 on A1 and 0.84/3 on A2, bound the node-A swing after a large step ("gs_buf limit cycle after large steps").
- The input pair units are 1.75/5.6 instead of 1.25/4, twice the gate area at the same W/L.
- M3 and M4 are three 11.2/2.8 units each instead of 8/2.
- M5 is five 4.4/0.6 units and M6 four 4.83/0.6 units instead of 4/0.5. MC6 has two 4/0.5 units instead of four.

Figures come from `signoff sim` runs of the project's benches on a scratch copy of the project with the variant netlist in place of spice/gs_buf.spice, and from a scratch copy of the slew deck that saves the internal nodes (named "scratch slew" below). Rows without a sample count are nominal (samples 0).

## Limit cycle

The scratch slew run of the second attempt at tt showed a slowly decaying oscillation with a period of about 260 ns after the 0.1 to 0.6 V step. OUT peaked at 1.018, 0.978 and 0.955 V on the first three cycles. The mechanism and the fix are in "gs_buf limit cycle after large steps". The first ceiling we tried used equal diodes on A1 and A2, and the diode size sets the trade between overshoot and slew.

| Ceiling diodes | Pair units | Run | Rise, fall (V/us) | Overshoot (mV) |
|---|---|---|---|---|
| none (second attempt) | 1.25/4 | scratch slew, tt | 9.12, 8.93 | 418 |
| 0.5/0.5 both | 1.25/4 | scratch slew, fs_hot | 2.58, 1.84 | 42 |
| 0.42/2 both | 1.25/4 | scratch slew, fs_hot | 3.96, 2.44 | 112 |
| 0.42/4 both | 1.25/4 | scratch slew, tt | 6.13, 6.41 | 155 |
| 0.42/2 both | 1.5/4.8 | scratch slew, fs_hot | 4.08, 2.55 | 123 |
| 0.42/4 on A1, 0.42/2 on A2 | 1.5/4.8 | scratch slew, fs_hot | 4.08, 3.01 | 123 |

The fall slew at fs_hot is the tight edge, because A1 already stops near INP plus V_SG of the pair, so the A1 diode is made weaker than the A2 diode. With a ceiling in place, pairs of 1.5/4.8 and 1.75/5.6 units settled in every scratch slew run (tt, fs_hot and sf_cold), where both had oscillated in the second attempt.

## Where the sigma is

The share table of "gs_buf buffer error, second attempt" put most of the sigma in the input pair. Runs with the same seed do not bear that out. Each row below is a 30-sample buferr run at fs_hot and 0.6 V, with one change from the row above.

| Variant | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|
| 1. second attempt with 0.42/4 (A1) and 0.42/2 (A2) diodes | 3.01 | 15.20 |
| 2. pair units 1.5/4.8 | 2.88 | 14.75 |
| 3. pair units 1.75/5.6, diodes 0.84/8 and 0.84/4 | 2.80 | 14.48 |
| 4. M3/M4 units 11.2/2.8 | 2.67 | 14.87 |
| 5. M5, M6 and MC6 units 5.6/0.7 | 2.47 | 14.21 |

From variant 1 to variant 3 (pair area doubled, diodes of twice the area) the variance fell by about 1.2 mV2, where the share table predicted about 2.8 mV2 for the pair alone. A pair of 2.1/6.7 units (three times the area) gave a sigma of 2.46 mV against 2.54 mV for the same design with 1.75/5.6 units, so the pair was left at 1.75/5.6. The output devices carry the larger share. M5 and M6 at twice the area removed about 1 mV2, and M3/M4 at twice the area about 0.7 mV2.

## Phase margin and centring

Variant 5 failed the phase margin. The pm bench at tt, 5 pF and 0.6 V gave 59.0 deg, against 69.6 deg for variant 4 and 72.5 deg for variant 3. The longer M5 and M6 add gate capacitance on node A and also raise the crossing frequency (1.38 to 2.0 MHz at tt). The steps that followed are listed below. The buferr figures are err_mv at 0.05, 0.3 and 0.6 V.

| Variant | Change | Figures | Outcome |
|---|---|---|---|
| 6 | 5 with M6 units 6.0/0.7 | buferr fs_hot, 30 samples: 10.64, -10.99, -11.99; pm 5 pF, 0.6 V: 57.5 to 59.1 | phase margin failed |
| 7 | 4 with M5 4.8/0.6, M6 5.14/0.6 | pm 5 pF, 0.6 V: 62.5 to 65.4; buferr fs_hot, 30 samples: 10.95, -11.19, -12.18 | failed at 0.6 V |
| 8 | 7 with pair units 2.1/6.7 | pm tt and ff_hot, 5 pF, 0.6 V: 62.1, 60.8; buferr fs_hot 0.6 V, 30 samples: sigma 2.46 | no gain in sigma |
| 9 | 7 with 0.84/4 and 0.84/2 diodes and M3/M4 9.6/2.4 | pm tt, 5 pF, 0.6 V: 66.9; buferr fs_hot 0.6 V, 30 samples: 12.60; scratch slew sf_cold rise 2.51 | failed, slow rise |
| 10 | 7 with two MC6 units | buferr fs_hot: 2.34, -3.23, -4.09 (spread 6.4 mV against 7.5 mV) | kept as a step |
| 11 | 10 with M6 5.27/0.6 and the A2 diode at 0.84/3 | pm 5 pF, 0.6 V: 62.9 to 65.6; buferr fs_hot: 3.03, -2.79, -3.65 | kept as a step |
| 12 | 11 with M5 4.4/0.6, M6 4.83/0.6 | see below | kept |

Two MC6 units drop more V_GS than four, so E6 sits closer to OUT at 0.05 V and M6 sees the triode condition of M5 more closely. The lower K1 of variant 12 (3.1 and 2.7 by W/L, down by 8 %) brought the phase margin at ff_hot and 0.6 V from 62.9 to 65.0 deg and left the error centred at fs_hot.

## Result

These runs were made on spice/gs_buf.spice in the project.

| buferr, 30 samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) | Second attempt (mV) |
|---|---|---|---|---|
| tt, 0.05 V | 2.88 | 1.97 | 8.78 | 9.93 |
| tt, 0.3 V | -1.22 | 2.22 | 7.88 | 10.25 |
| tt, 0.6 V | -2.29 | 2.25 | 9.05 | 11.84 |
| ss_cold, 0.05 V | 2.12 | 2.03 | 8.22 | 9.16 |
| ss_cold, 0.3 V | -0.93 | 2.21 | 7.57 | 10.19 |
| ss_cold, 0.6 V | -2.03 | 2.24 | 8.74 | 11.79 |
| ff_hot, 0.05 V | 3.79 | 1.87 | 9.41 | 10.83 |
| ff_hot, 0.3 V | -1.58 | 2.17 | 8.10 | 10.22 |
| ff_hot, 0.6 V | -2.60 | 2.20 | 9.20 | 11.73 |
| fs_hot, 0.05 V | 3.37 | 2.32 | 10.33 | 12.15 |
| fs_hot, 0.3 V | -2.95 | 2.27 | 9.76 | 12.86 |
| fs_hot, 0.6 V | -3.85 | 2.28 | 10.69 | 14.12 |
| sf_cold, 0.05 V | 2.06 | 2.01 | 8.07 | 9.29 |
| sf_cold, 0.3 V | -1.02 | 2.18 | 7.54 | 9.79 |
| sf_cold, 0.6 V | -2.12 | 2.18 | 8.67 | 11.32 |

The buffer_error row passes at all fifteen points, with at least 1.3 mV to spare. The largest single sample was -8.5 mV (fs_hot, 0.6 V), so no sample was caught in a limit cycle. The slew bench with 30 samples settled in every sample at tt and fs_hot.

| slew, 30 samples | tt | fs_hot |
|---|---|---|
| sr_rise_v_us, range | 3.59 to 4.59 | 3.13 to 3.66 |
| sr_fall_v_us, range | 5.93 to 7.09 | 2.97 to 3.50 |
| overshoot_rise_mv, range | 77 to 105 | 113 to 143 |
| overshoot_fall_mv, range | 80 to 90 | 0 to 9 |

As a check of the bench, the second-attempt design with 1.75/5.6 pair units and no ceiling failed the slew bench at tt (OUT not settled before the falling edge) and at fs_hot (no falling crossing found after 16 us).

The limit cycle is gone at the five corners of the slew bench, which now fails a run that has not settled. The costs are a phase margin at 5 pF and 0.6 V of 65.0 to 67.7 deg against 72.1 to 75.2 deg, a slower rise (3.1 to 3.9 V/us) and fall (3.1 V/us at fs_hot), and about 0.35 uA more supply current at tt. The nominal figures are in "gs_buf results on the schematic".

| Channel run, samples 0 | Second attempt | Third attempt |
|---|---|---|
| wake t_wake_us, tt, 10 uA range, 60k | not run | 7.09 |
| wake t_wake_us, fs_hot, 10 uA range, 60k | 7.90 | 7.82 |
| wake t_wake_us, fs_hot, 100 uA range, 6k | 18.86 | 18.81 |
| function func_ok, tt and fs_hot | 1 and 1 | 1 and 1 |
| power p_en_uw, tt | 27.9 | 28.5 |
| pd i_pd_na, fs_hot, 1.98 V, 10 uA range | 54.1 | 53.7 |

The wake and function runs were not repeated at the other three corners, and noise was not run.

## Still open

- The phase margin is the limit on a longer M5 and M6, which would narrow the error spread further. A compensation of the node-A pole was not tried.
- The node that falls during a step still drops to about 0.05 V (A1 on the rising edge, scratch slew at tt), which cuts M5 and M7 off. Its recovery was not addressed and is a likely part of the remaining 59 to 127 mV overshoot.
- The layout has not been drawn, so the margins above are on the schematic with the wire estimates.
