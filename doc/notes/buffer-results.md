# gs_buf results on the schematic

Every figure below comes from `signoff sim` runs of the buffer benches on the schematic with estimated wire loads, with the project's gs_bias supplying VBT, EN_I and EN_N. Rows without a sample count are nominal (samples 0). The design is the one of buffer-error-attempt-3.md, and the second-attempt figures are kept in buffer-error-attempt-2.md.

## Per corner

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| buferr err_mv, 0.05 V | 3.1 | 2.3 | 4.0 | 3.5 | 2.3 |
| buferr err_mv, 0.3 V | -0.9 | -0.6 | -1.3 | -2.6 | -0.7 |
| buferr err_mv, 0.6 V | -2.0 | -1.7 | -2.3 | -3.5 | -1.8 |
| pm pm_deg, 5 pF, 0.05 V | 75.1 | 73.0 | 79.0 | 100.0 | 72.7 |
| pm pm_deg, 5 pF, 0.6 V | 66.1 | 67.7 | 65.0 | 66.1 | 67.6 |
| pm pm_deg, 20 pF, 0.05 V | 91.5 | 89.0 | 94.9 | 107.7 | 88.8 |
| pm pm_deg, 20 pF, 0.6 V | 84.0 | 84.5 | 83.7 | 84.0 | 84.4 |
| pm pm_deg, 50 pF, 0.05 V | 95.1 | 92.4 | 98.4 | 109.4 | 92.3 |
| pm pm_deg, 50 pF, 0.6 V | 87.8 | 88.0 | 87.7 | 87.8 | 88.0 |
| slew sr_rise_v_us | 3.91 | 3.65 | 3.92 | 3.30 | 3.13 |
| slew sr_fall_v_us | 6.31 | 6.61 | 5.38 | 3.15 | 6.29 |
| slew overshoot_rise_mv | 90 | 78 | 94 | 127 | 59 |
| slew overshoot_fall_mv | 85 | 91 | 68 | 4 | 88 |
| buf_op vds7_mv | 42.9 | 33.8 | 51.9 | 52.2 | 34.2 |
| buf_op i_buf_ua (enabled) | 5.85 | 4.89 | 6.61 | 6.29 | 4.82 |
| buf_op i_buf_pd_na (EN low) | 0.13 | 0.07 | 13.3 | 41.1 | 0.07 |

With EN low at fs_hot and 1.98 V (`--at vdd=1.98`), buf_op gives i_buf_pd_na = 43.3. V_DS7 is 1.6 to 1.7 thermal voltages at every corner. The overshoot is taken from the level OUT settles to before the next edge.

## Mismatch

| buferr, 30 samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|
| tt, 0.05 V | 2.88 | 1.97 | 8.78 |
| tt, 0.3 V | -1.22 | 2.22 | 7.88 |
| tt, 0.6 V | -2.29 | 2.25 | 9.05 |
| ss_cold, 0.05 V | 2.12 | 2.03 | 8.22 |
| ss_cold, 0.3 V | -0.93 | 2.21 | 7.57 |
| ss_cold, 0.6 V | -2.03 | 2.24 | 8.74 |
| ff_hot, 0.05 V | 3.79 | 1.87 | 9.41 |
| ff_hot, 0.3 V | -1.58 | 2.17 | 8.10 |
| ff_hot, 0.6 V | -2.60 | 2.20 | 9.20 |
| fs_hot, 0.05 V | 3.37 | 2.32 | 10.33 |
| fs_hot, 0.3 V | -2.95 | 2.27 | 9.76 |
| fs_hot, 0.6 V | -3.85 | 2.28 | 10.69 |
| sf_cold, 0.05 V | 2.06 | 2.01 | 8.07 |
| sf_cold, 0.3 V | -1.02 | 2.18 | 7.54 |
| sf_cold, 0.6 V | -2.12 | 2.18 | 8.67 |

The buffer_error row passes at every corner and input. The smallest margin is 1.3 mV, at fs_hot and 0.6 V.

## Channel

| Run, samples 0 | Figure |
|---|---|
| wake t_wake_us, tt, 10 uA range, 60k | 7.09 |
| wake t_wake_us, fs_hot, 10 uA range, 60k | 7.82 |
| wake t_wake_us, fs_hot, 100 uA range, 6k | 18.81 |
| function func_ok, tt and fs_hot | 1 and 1 |
| power p_en_uw, tt | 28.5 |
| pd i_pd_na, fs_hot, 1.98 V, 10 uA range | 53.7 |

## Against the budgets

- Enabled current is 5.85 uA at tt, within the 6.2 uA budget.
- Sigma is 1.9 to 2.3 mV against the 2.5 mV budget.
- The phase margin at 5 pF and 0.6 V is 65.0 deg at ff_hot, which leaves about 5 deg for the layout.

## Not run

The wake benches at ss_cold, ff_hot and sf_cold, the wake at 5k and 500, noise, the extracted layout and mismatch runs of the channel benches were not run on this design.
