# gs_buf results on the schematic

Every figure below comes from `signoff sim` runs of the buffer benches on the schematic with estimated wire loads, with the project's gs_bias supplying VBT, EN_I and EN_N. Rows without a sample count are nominal (samples 0). The design is the one of buffer-error-attempt-2.md, and the first-cut figures are kept there.

## Per corner

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| buferr err_mv, 0.05 V | 2.9 | 2.0 | 4.1 | 3.4 | 2.2 |
| buferr err_mv, 0.3 V | -1.4 | -1.3 | -1.5 | -3.6 | -1.1 |
| buferr err_mv, 0.6 V | -2.8 | -2.8 | -2.9 | -4.9 | -2.5 |
| pm pm_deg, 5 pF, 0.05 V | 81.8 | 80.0 | 85.5 | 105.7 | 78.9 |
| pm pm_deg, 5 pF, 0.6 V | 73.4 | 75.2 | 72.1 | 73.7 | 74.1 |
| pm pm_deg, 20 pF, 0.05 V | 93.4 | 90.9 | 96.8 | 110.3 | 90.5 |
| pm pm_deg, 20 pF, 0.6 V | 86.1 | 86.5 | 85.7 | 86.2 | 86.2 |
| pm pm_deg, 50 pF, 0.05 V | 95.8 | 93.2 | 99.1 | 111.3 | 92.9 |
| pm pm_deg, 50 pF, 0.6 V | 88.7 | 88.9 | 88.6 | 88.7 | 88.7 |
| slew sr_rise_v_us | 9.1 | 8.8 | 8.4 | 5.9 | 8.1 |
| slew sr_fall_v_us | 8.9 | 10.2 | 7.2 | 3.7 | 10.5 |
| slew overshoot_rise_mv | 418 | 345 | 450 | 445 | 302 |
| buf_op vds7_mv | 42.5 | 33.6 | 51.2 | 52.2 | 33.7 |
| buf_op i_buf_ua (enabled) | 5.50 | 4.47 | 6.35 | 5.94 | 4.50 |
| buf_op i_buf_pd_na (EN low) | 0.13 | 0.07 | 13.2 | 41.2 | 0.07 |

With EN low at fs_hot and 1.98 V (`--at vdd=1.98`), buf_op gives i_buf_pd_na = 43.8. V_DS7 is 1.6 to 1.7 thermal voltages at every corner.

## Mismatch

| buferr, 30 samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|
| tt, 0.05 V | 2.51 | 2.47 | 9.93 |
| tt, 0.3 V | -1.94 | 2.77 | 10.25 |
| tt, 0.6 V | -3.40 | 2.81 | 11.84 |
| ss_cold, 0.05 V | 1.51 | 2.55 | 9.16 |
| ss_cold, 0.3 V | -1.88 | 2.77 | 10.19 |
| ss_cold, 0.6 V | -3.35 | 2.81 | 11.79 |
| ff_hot, 0.05 V | 3.67 | 2.38 | 10.83 |
| ff_hot, 0.3 V | -2.07 | 2.72 | 10.22 |
| ff_hot, 0.6 V | -3.48 | 2.75 | 11.73 |
| fs_hot, 0.05 V | 2.88 | 3.09 | 12.15 |
| fs_hot, 0.3 V | -4.26 | 2.87 | 12.86 |
| fs_hot, 0.6 V | -5.53 | 2.87 | 14.12 |
| sf_cold, 0.05 V | 1.73 | 2.52 | 9.29 |
| sf_cold, 0.3 V | -1.63 | 2.72 | 9.79 |
| sf_cold, 0.6 V | -3.09 | 2.74 | 11.32 |

The buffer_error row fails at fs_hot at all three inputs and passes elsewhere. The margin at 0.6 V is under 0.3 mV at tt, ss_cold and ff_hot.

## Against the budgets

- Enabled current is 5.5 uA at tt, within the 6.2 uA budget.
- Sigma is 2.4 to 3.1 mV against the 2.5 mV budget. The pair alone gives about 2.3 mV (buffer-error-attempt-2.md).
- The overshoot after a 0.5 V step is still 302 to 450 mV (buffer-limit-cycle.md).

## Not run

The wake, noise, power and pd benches of the channel, the extracted layout and the buffer with the rest of the channel were not run here. The open-sensor wake-up was checked only in scratch decks (buffer-open-sensor-current.md).
