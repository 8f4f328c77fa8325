# gs_buf buffer error, second attempt

The second attempt keeps the first-cut pair, tail, x = 4, M3/M4 mirror, bleed sinks and power-down clamps, and changes three things:

- The NL-NCM devices (M7 to M12) are 6/1 units instead of 6/0.5, with the same unit counts.
- M5 and M6 are 4/0.5 units, five for M5 and four for M6 (K1 of 3.3 and 2.7 by W/L against the new M7), instead of six and four 6/0.5 units.
- M6 drives G34 through a cascode MC6 (four 4/0.5 units) whose gate is the pair's common source CS. A minimum switch clamps CS to VSS in power-down, because CS is now a gate.

Bench figures below come from `signoff sim` runs of the project's benches on a scratch copy of the project, with the variant netlist in place of spice/gs_buf.spice and the project's gs_bias. Rows without a sample count are nominal (samples 0).

## Where the error came from

We put a 1 mV source in series with the gates of each device group in a scratch copy of the buferr deck and read the change of err_mv. We then weighted each sensitivity with the unit mismatch read from a scratch mismatch deck of 40 instances per unit at tt (sigma V_GS of 1.71 mV for nfet_01v8 6/0.5, 4.79 mV for pfet_01v8_lvt 1.25/4 and 2.50 mV for pfet_01v8_lvt 8/2, scaled with the square root of the gate area for the other nfet_01v8 sizes).

| Share of sigma (mV) | First cut, tt, 0.3 V | Kept design, fs_hot, 0.6 V |
|---|---|---|
| input pair | 2.24 | 2.37 |
| NL-NCM devices | 1.71 | 1.04 |
| M5, M6, M3, M4 | 0.95 | 1.15 |
| total | 2.97 | 2.84 |
| buferr, 30 samples | 3.32 | 2.87 |

The estimate is about 10 % below the mismatch run for the first cut, so the shares are a guide only. The pair is the largest part. M7 to M10, M5 and M6 are each referred to the input with a weight of 0.5 to 0.75, because the node-A gain is low. The systematic part is mostly M5 at OUT = 0.05 V, where its V_DS of about 1.6 Vt at 85 C leaves it in triode while M6 sat at G34 (1.3 to 1.4 V).

## Variants

| Variant | Change from the first cut | Figures | Outcome |
|---|---|---|---|
| A | pair units 1.75/5.6 | buferr 0.6 V: 39.1 (tt), 45.6 (ff_hot), 24.0 (ss_cold) | limit cycle, slew failed at four corners |
| B | NL-NCM at L = 1 | pm 5 pF, 0.6 V: 58.2 (ff_hot), 59.9 (tt) | limit cycle at tt, ss_cold and fs_hot |
| C | M5 3, M6 2 units of 6/0.5 | pm 5 pF, 0.6 V: 76.7 to 77.5; buferr fs_hot: 7.4, -3.2, -6.1 | kept as a step |
| D | C with x = 3 | vds7 25.5 to 39.2 mV | limit cycle at four corners |
| E | C with x = 2.5 | buf_op i_buf_ua 140 to 182 (tt, ss_cold, sf_cold) | latched |
| F | C with pair units 1.75/5.6 | pm 5 pF, 0.6 V: 75.3 to 75.9 | limit cycle at four corners |
| G | C with NL-NCM at L = 1 | buferr fs_hot: 7.3, -3.0, -5.8; sr_fall 3.6 (fs_hot) | kept as a step |
| H | G with MC6, M5:M6 = 3:2 units of 6/0.5 | buferr fs_hot: -3.6, -8.8, -10.1; tt: -0.4, -5.3, -7.0 | spread at fs_hot down from 13.0 to 6.5 mV, off centre |
| I | G with MC6, M5:M6 = 3:3 | buferr fs_hot: 13.1, 2.8, 1.4 | off centre the other way |
| J | G with MC6, M5:M6 = 5:4 units of 4/0.5 | see below | kept |
| K | J with MC6 of two units | buferr fs_hot 0.05 V: 2.3 | limit cycle in slew at tt |
| L | J with pair units 1.5/4.8, also with nine tail units | buferr fs_hot 0.6 V: -17.8 | limit cycle |
| M | J with M3/M4 units 11.2/2.8 | pm 5 pF, 0.6 V: 68.7 to 72.4 | limit cycle in slew at tt |
| N | J with M5/M6 units 5.6/0.7 | pm 5 pF, 0.6 V: 63.2 to 64.5 | limit cycle at tt and fs_hot |
| O | J with a node-A ceiling and pair units 1.75/5.6 | buferr fs_hot, 30 samples: 12.3 (0.05 V), 22.4 (0.6 V) | one sample in a limit cycle |

The three buferr figures of a row are err_mv at 0.05, 0.3 and 0.6 V. The limit cycle and the node-A ceiling are described in "gs_buf limit cycle after large steps".

The cascode works as intended. CS sits at INP plus V_SG of the pair, and MC6 at about the M6 current density drops a similar V_GS, so E6 follows OUT. At fs_hot E6 was 0.117 V with OUT at 0.046 V, and 0.464 V with OUT at 0.590 V (buferr deck with the nodes printed, variant H). M6 then sees nearly the drain voltage of M5, and most of the DIBL spread cancels. At sf_cold E6 sits 0.15 to 0.32 V above OUT, where the triode error is small anyway. MC6 also limits the rise current, since its gate is only V_SG above OUT during the rise.

## Result

We ran buferr with 30 samples at every corner and input, on the kept design and again on the first cut.

| buferr, 30 samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) | First cut, abs(mean) + 3 sigma (mV) |
|---|---|---|---|---|
| tt, 0.05 V | 2.51 | 2.47 | 9.93 | 11.65 |
| tt, 0.3 V | -1.94 | 2.77 | 10.25 | 12.99 |
| tt, 0.6 V | -3.40 | 2.81 | 11.84 | 15.74 |
| ss_cold, 0.05 V | 1.51 | 2.55 | 9.16 | 9.72 |
| ss_cold, 0.3 V | -1.88 | 2.77 | 10.19 | 14.06 |
| ss_cold, 0.6 V | -3.35 | 2.81 | 11.79 | 16.65 |
| ff_hot, 0.05 V | 3.67 | 2.38 | 10.83 | 13.87 |
| ff_hot, 0.3 V | -2.07 | 2.72 | 10.22 | 11.60 |
| ff_hot, 0.6 V | -3.48 | 2.75 | 11.73 | 14.37 |
| fs_hot, 0.05 V | 2.88 | 3.09 | 12.15 | 16.52 |
| fs_hot, 0.3 V | -4.26 | 2.87 | 12.86 | 15.03 |
| fs_hot, 0.6 V | -5.53 | 2.87 | 14.12 | 17.77 |
| sf_cold, 0.05 V | 1.73 | 2.52 | 9.29 | 9.44 |
| sf_cold, 0.3 V | -1.63 | 2.72 | 9.79 | 13.86 |
| sf_cold, 0.6 V | -3.09 | 2.74 | 11.32 | 16.30 |

The row now passes at four corners and fails at fs_hot at all three inputs. The first cut failed at eleven of the fifteen points, and the kept design is lower at every point. The nominal figures of the buffer rows are in "gs_buf results on the schematic". The phase margin at 5 pF rose to 72 degrees or more, and the slew fell but keeps at least 3.7 V/us.

We also ran the channel benches that contain the buffer on the kept design and on the first cut, at samples 0.

| Run | First cut | Kept design |
|---|---|---|
| wake t_wake_us, 10 uA range, 5k and 60k, worst of five corners | 7.53 (fs_hot, 60k) | 7.90 (fs_hot, 60k) |
| wake t_wake_us, 100 uA range, 500 and 6k, worst of five corners | 18.61 (fs_hot, 6k) | 18.86 (fs_hot, 6k) |
| pd i_pd_na, fs_hot, 1.98 V, 10 uA range | 53.3 | 54.1 |
| power p_en_uw, tt | 32.0 | 27.9 |
| noise vn_out_uv, tt | 125.7 | 121.4 |
| function func_ok, tt and fs_hot | not run | 1 and 1 |

The wake-up is 0.2 to 1.2 us slower at every corner and range, which fits the lower slew. Every wake row still passes on the schematic, but the wake rows are judged on the extracted buffer, which was not run.

## Still open

At fs_hot the nominal error still runs from +3.4 mV at 0.05 V to -4.9 mV at 0.6 V, and sigma is 2.9 to 3.1 mV. With the error centred at fs_hot, passing needs a sigma near 2.6 mV, which by the sensitivities above means about 1.3 times the pair area. That is blocked by the limit cycle, so the next step is a fix for the limit cycle, not more sizing.

At 0.6 V the row passes with under 0.3 mV to spare at tt, ss_cold and ff_hot, so a change of seed or a small shift of the skew can turn those points.
