# gs_buf results on the schematic

Every figure below comes from `signoff sim` runs of the buffer testbenches on spice/gs_buf.spice as it stands (2.2/4.45 pair units, edge-damping caps into D2 and C1, a ceiling diode on A2 only), with the project's gs_bias supplying VBT, EN_I and EN_N. The schematic carries no wire estimates. Rows without a sample count are nominal (samples 0). The earlier designs are in "gs_buf buffer error, second attempt", "gs_buf buffer error, third attempt" and "gs_buf overshoot on large steps at light load".

## Per corner

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| pm pm_deg, 5 pF, 0.05 V | 78.6 | 77.1 | 81.6 | 109.8 | 75.7 |
| pm pm_deg, 5 pF, 0.6 V | 71.3 | 73.4 | 69.3 | 71.6 | 71.9 |
| pm pm_deg, 20 pF, 0.05 V | 90.7 | 88.4 | 93.9 | 114.3 | 88.1 |
| pm pm_deg, 20 pF, 0.6 V | 83.8 | 84.4 | 83.4 | 83.8 | 84.2 |
| pm pm_deg, 50 pF, 0.05 V | 94.2 | 91.7 | 97.4 | 115.5 | 91.6 |
| pm pm_deg, 50 pF, 0.6 V | 87.5 | 87.7 | 87.4 | 87.5 | 87.7 |
| pm loop_gain_db, 0.05 V | 18.6 | 22.6 | 15.3 | 7.1 | 22.7 |
| pm loop_gain_db, 0.6 V | 45.6 | 45.4 | 45.7 | 45.2 | 45.5 |
| slew sr_rise_v_us | 3.26 | 2.50 | 3.77 | 2.79 | 2.61 |
| slew sr_fall_v_us | 7.37 | 7.78 | 5.93 | 2.68 | 8.43 |
| slew overshoot_rise_mv | 8 | 0 | 29 | 40 | 6 |
| slew overshoot_fall_mv | 71 | 73 | 49 | 0 | 82 |
| slew_load overshoot_rise_mv, 5 pF | 22 | 8 | 61 | 68 | 17 |
| slew_load overshoot_fall_mv, 5 pF | 68 | 56 | 69 | 18 | 70 |
| slew_load overshoot_rise_mv, 50 pF | 0 | 0 | 8 | 10 | 0 |
| slew_load overshoot_fall_mv, 50 pF | 50 | 73 | 13 | 0 | 84 |
| slew_load sr_rise_v_us, sr_fall_v_us, 5 pF | 5.50, 10.0 | 3.70, 9.16 | 6.80, 9.41 | 5.99, 4.90 | 4.28, 10.4 |
| slew_load sr_rise_v_us, sr_fall_v_us, 50 pF | 2.06, 5.07 | 1.69, 6.28 | 2.12, 3.72 | 1.37, 1.19 | 1.66, 6.93 |
| slew_load settle_error_mv, 5 and 50 pF | 2.2 | 2.0 | 2.4 | 3.4 | 2.2 |
| pair gmid_m1a, 0.05, 0.3, 0.6 V | 13.5, 13.4, 13.2 | 16.8, 16.6, 16.4 | 11.4, 11.7, 11.5 | 8.5, 11.0, 10.9 | 17.2, 17.0, 16.9 |
| buf_op vds7_mv | 42.5 | 33.5 | 51.4 | 52.0 | 33.8 |
| buf_op i_buf_ua (enabled) | 5.95 | 4.97 | 6.74 | 6.37 | 4.92 |
| buf_op i_buf_pd_na (EN low) | 0.13 | 0.07 | 13.3 | 41.1 | 0.07 |

V_DS7 is 1.5 to 1.7 thermal voltages at every corner. The overshoot is taken from the level OUT settles to before the next edge, and a fall figure near 100 mV would mean that OUT touched VSS.

## Mismatch

| buferr, 30 samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|
| tt, 0.05 V | 2.39 | 1.66 | 7.36 |
| tt, 0.3 V | -1.16 | 1.86 | 6.75 |
| tt, 0.6 V | -2.06 | 1.88 | 7.71 |
| ss_cold, 0.05 V | 1.70 | 1.73 | 6.89 |
| ss_cold, 0.3 V | -0.93 | 1.87 | 6.55 |
| ss_cold, 0.6 V | -1.89 | 1.89 | 7.56 |
| ff_hot, 0.05 V | 3.24 | 1.60 | 8.03 |
| ff_hot, 0.3 V | -1.42 | 1.86 | 7.00 |
| ff_hot, 0.6 V | -2.26 | 1.88 | 7.89 |
| fs_hot, 0.05 V | 1.20 | 1.95 | 7.05 |
| fs_hot, 0.3 V | -2.63 | 1.98 | 8.56 |
| fs_hot, 0.6 V | -3.29 | 1.98 | 9.23 |
| sf_cold, 0.05 V | 1.60 | 1.73 | 6.78 |
| sf_cold, 0.3 V | -1.08 | 1.87 | 6.68 |
| sf_cold, 0.6 V | -2.06 | 1.87 | 7.68 |

The buffer_error row passes at every corner and input. The smallest margin is 2.8 mV, at fs_hot and 0.6 V, against 1.3 mV before the pair change.

| buferr_sweep, 30 samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|
| tt, err_high_mv | 2.39 | 1.66 | 7.36 |
| tt, err_low_mv | -2.06 | 1.88 | 7.71 |
| fs_hot, err_high_mv | 1.20 | 1.95 | 7.05 |
| fs_hot, err_low_mv | -3.41 | 2.09 | 9.69 |

The sweep finds the fs_hot minimum of some samples between 0.085 and 0.1 V ("gs_buf error and loop gain at low inputs").

| slew, 30 samples | tt | fs_hot |
|---|---|---|
| sr_rise_v_us, range | 2.79 to 4.04 | 2.49 to 3.19 |
| sr_fall_v_us, range | 6.67 to 8.63 | 2.38 to 3.19 |
| overshoot_rise_mv, range | 5 to 12 | 33 to 47 |

| slew_load, 5 pF, 30 samples | ff_hot | fs_hot |
|---|---|---|
| overshoot_rise_mv, range | 54 to 71 | 59 to 79 |
| overshoot_fall_mv, range | 67 to 72 | 16 to 21 |

Every sample of both slew testbenches settled. The 30-sample slew runs were made on the design before the edge-damping caps were rounded to 6.5 and 9 um (88 and 167 fF against 89 and 165 fF), which moved no nominal figure by more than 2 %.

## Against the budgets

- Enabled current is 5.95 uA at tt, within the 6.2 uA budget.
- Sigma is 1.6 to 2.0 mV against the 2.5 mV budget.
- The phase margin at 5 pF and 0.6 V is 69.3 deg at ff_hot, which leaves 9.3 deg for the layout.

## Node-A capacitance of the layout

The layout adds wiring capacitance to A1 and A2. We placed plain capacitors from A1 and A2 to VSS in a scratch copy of the netlist to see what the budget leaves.

| Added on each node A | pm, 5 pF, 0.6 V, worst (deg) | slew_load overshoot at 5 pF, worst rise and fall (mV) | slew sr_rise_v_us and sr_fall_v_us, worst |
|---|---|---|---|
| none | 69.3 (ff_hot) | 68 (fs_hot), 70 (sf_cold) | 2.50 (ss_cold), 2.68 (fs_hot) |
| 35 fF (70 fF in total) | 67.3 (ff_hot) | 80 (fs_hot), 79 (sf_cold) | not run |
| 70 fF (140 fF in total) | 65.2 (ff_hot) | 92 (fs_hot), 86 (sf_cold) | 2.61 (ss_cold), 2.73 (fs_hot) |

The 35 fF case ran pm at tt, ff_hot and fs_hot and slew_load at all five corners. The 70 fF case ran pm at all five corners, slew_load at all but ss_cold, and slew at ss_cold, fs_hot and sf_cold. Within the 70 fF budget the margin at 5 pF keeps more than 5 deg, and the overshoot at 5 pF stays under 100 mV with 20 mV to spare.

## Channel

| Run, samples 0 | tt | fs_hot |
|---|---|---|
| wake t_wake_us, 10 uA range, 60k | 4.85 | 5.37 |
| wake t_wake_us, 100 uA range, 6k | 11.9 | 18.6 |
| function func_ok | 1 | 1 |
| power p_en_uw | 28.7 | |
| pd i_pd_na, 1.98 V, 10 uA range | | 57.2 |

The function testbench also gives func_ok = 1 at ss_cold, ff_hot and sf_cold, with power_open_sensor at most 22.2 uW (ff_hot).

## On the extracted buffer

The whole sign-off run of commit 6335ee0 (README, Results) simulated the extracted layout of this design. Its phase margins at 5 pF and 0.6 V came out 1.9 to 2.6 deg below the schematic figures above, and its mismatch rows about 2 mV wider:

| 30 samples, fs_hot, 0.6 V | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|
| buferr, schematic (`signoff sim --schematic`) | -3.29 | 1.98 | 9.23 |
| buferr, extracted layout (`signoff sim`) | -3.79 | 2.44 | 11.11 |

Capacitance-only extraction adds no DC path, and signoff renumbers the extracted devices, so the two runs draw their mismatch in a different order. We take the difference as the spread of a 30-sample estimate (about 13 % in sigma), but note that buffer_error keeps only 0.9 mV of margin at fs_hot on the extracted buffer, and buffer_error_sweep_low 0.4 mV.

## Not run on the schematic

The wake, power and pd testbenches at ss_cold, ff_hot and sf_cold, the wake at 5k and 500, noise and mismatch runs of the channel testbenches were not run on the schematic of this design. They ran on the extracted buffer in the sign-off run.
