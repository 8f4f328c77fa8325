# Corner crossings

Outside CI we ran the block testbenches and the whole channel at three crossings of the specification's ranges that the five sign-off corners leave out. The corners are in sweeps/crossings.toml and `make crossings` repeats the runs.

| Crossing | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_fastrc | ss | 1.62 V | -40 C | low |
| ff_hot_slowrc | ff | 1.98 V | 85 C | high |
| fs_hot_high | fs | 1.98 V | 85 C | low |

Slow and cold is the sign-off corner ss_cold itself. The bias, buf_op, slew, pm, wake, pd and function testbenches ran at samples 0, and exc, buferr and comp with 30 mismatch samples.

## Circuits of commit 9f4b48d

After the R_PR bypass we ran the three commands of `make crossings` on a clean clone of commit 9f4b48d (gs_buf extracted), and the new wake_load testbench at the four crossings on its own (it is now part of the nominal command). The nominal step again stopped on the rows that miss at the crossings as at the sign-off corners (vds7_flat and the stretch rows).

| Row | Worst figure | Crossing |
|---|---|---|
| wake_10u | 4.35 us | ff_hot_low, 60 kOhm |
| wake_100u | 14.6 us | fs_hot_high, 6 kOhm |
| wake_load_10u, wake_load_100u | 2.8 uV, 0.37 uV | ff_hot_slowrc, 5 pF, 60 kOhm; fs_hot_high, 50 pF, 6 kOhm |
| buffer_error | -9.42 mV | ff_hot_low, 0.6 V |
| exc_10u, exc_100u | -2.41 %, -2.14 % | ss_cold_fastrc, SENSE at 0.6 V |
| phase_margin | 66.5 deg | fs_hot_high, 5 pF, 0.6 V |
| slew_rise, slew_fall | 2.90, 3.95 V/us | ss_cold_fastrc, fs_hot_high |
| pd_current | 62.4 nA | fs_hot_high |
| open_threshold | 0.857 V | ff_hot_low |
| open_valid | 1.83 us | ss_cold_fastrc |
| open_valid_time | 5.89 us | ff_hot_slowrc |
| power_open_sensor | 25.0 uW | fs_hot_high |
| overshoot_rise_5p | 95.1 mV | fs_hot_high |
| overshoot_fall_5p | 80.5 mV | ss_cold_fastrc |
| wake_overshoot_100u | 0 mV | all four |
| function | func_ok = 1 | all four |

Every wake into 5 and 50 pF settled, the slowest in the 10 uA range after 6.19 us (ff_hot_low, 50 pF, 60 kOhm). The rising overshoot at fs_hot_high fell from 107.4 to 95.1 mV nominal, and over 30 mismatch samples it read 81 to 112 mV, 6 of them above the project's own 100 mV, so it stays on the pending list. vds7_vt read 1.71 at worst (ff_hot_slowrc).

## Circuits of commit 2c1424c

We ran `make crossings` again after the start kick of V_PR came back (clone of commit 2d34392, whose circuits are those of 2c1424c, gs_buf extracted). The nominal step stopped on the missed rows as before, and the mismatch and overshoot runs were started by hand with the Makefile's commands.

| Row | Worst figure | Crossing |
|---|---|---|
| wake_10u | 4.36 us | ff_hot_low, 60 kOhm |
| wake_100u | 14.6 us | fs_hot_high, 6 kOhm |
| buffer_error | -9.88 mV | ff_hot_low, 0.6 V |
| exc_10u, exc_100u | -2.41 %, -2.14 % | ss_cold_fastrc, SENSE at 0.6 V |
| phase_margin | 66.8 deg | fs_hot_high, 5 pF, 0.6 V |
| slew_rise, slew_fall | 2.90, 3.97 V/us | ss_cold_fastrc, fs_hot_high |
| pd_current | 62.4 nA | fs_hot_high |
| open_threshold | 0.857 V | ff_hot_low |
| open_valid | 1.83 us | ss_cold_fastrc |
| open_valid_time | 5.89 us | ff_hot_slowrc |
| power_open_sensor | 25.0 uW | fs_hot_high |
| overshoot_rise_5p | 107.4 mV, missed | fs_hot_high |
| overshoot_fall_5p | 83.2 mV | ss_cold_fastrc |
| wake_overshoot_100u | 0 mV | all four |
| function | func_ok = 1 | all four |

The kick took the 10 uA wake-up at ss_cold_fastrc from 5.07 us to 4.31 us (5 kOhm) and 3.64 us (60 kOhm). vds7_vt read 1.71 at worst (ff_hot_slowrc) and vds7_flat 52.8 mV there at 85 C. The rising overshoot at fs_hot_high read 94 to 140 mV over 30 mismatch samples (mean 111 mV, sigma 11 mV). The kick devices add to the netlist, so the samples are a different draw from those below.

## Circuits of commit eb594a3

This release added the crossing fs_hot_high (slow NMOS and fast PMOS at 1.98 V, 85 C, low R and C), where the class-AB boost of a 5 pF step is strongest, and the slew_load, exc_wake and comp_wake testbenches to the nominal runs. We ran `make crossings` once on a clean clone of commit eb594a3, with gs_buf extracted. The nominal step stops with an error because rows miss at the crossings, so the mismatch runs and the 30-sample overshoot run were then started by hand with the same commands as the Makefile.

| Row | Worst figure | Crossing |
|---|---|---|
| wake_10u | 5.07 us | ss_cold_fastrc, 60 kOhm |
| wake_100u | 14.5 us | fs_hot_high, 6 kOhm |
| buffer_error | -8.93 mV | ff_hot_low, 0.6 V |
| exc_10u, exc_100u | -2.41 %, -2.14 % | ss_cold_fastrc, SENSE at 0.6 V |
| phase_margin | 66.8 deg | fs_hot_high, 5 pF, 0.6 V |
| slew_rise, slew_fall | 2.90, 3.97 V/us | ss_cold_fastrc, fs_hot_high |
| pd_current | 62.4 nA | fs_hot_high |
| open_threshold | 0.857 V | ff_hot_low |
| open_valid | 1.83 us | ss_cold_fastrc |
| open_valid_time | 5.89 us | ff_hot_slowrc |
| power_open_sensor | 24.9 uW | fs_hot_high |
| overshoot_rise_5p | 107.7 mV, missed | fs_hot_high |
| overshoot_fall_5p | 83.3 mV | ss_cold_fastrc |
| wake_overshoot_100u | 0 mV | all four |
| function | func_ok = 1 | all four |

vds7_vt read 1.71 at worst (ff_hot_slowrc), and vds7_flat missed there as at the sign-off corners (52.8 mV at 85 C).

The rising overshoot at fs_hot_high is not brought under 100 mV. With 30 mismatch samples it reads 87 to 143 mV (mean 107 mV, sigma 14 mV). The damping capacitor CD2 sets the trade between this overshoot and the rising slew into 20 pF at ss_cold ("Overshoot at 5 pF after x was halved"): on the schematic a 7 um CD2 gave 64 mV at fs_hot but 2.33 V/us at ss_cold, and every sample under 100 mV at this crossing would need the nominal near 55 mV, which takes the rising slew at ss_cold, 2.34 V/us on the extracted buffer today, towards the 2 V/us of the specification. We record the case on the pending list instead of trading the binding row. open_valid_time keeps only 0.11 us at ff_hot_slowrc.

## Circuits of commit 6335ee0

We repeated the crossings after the review fixes (the reference switch, the range switch on EN_D, the comparator release on EN_I, the damped buffer) with `make crossings`, on the extracted gs_buf. Every row was met at all three crossings. The worst figures were:

| Row | Worst figure | Crossing |
|---|---|---|
| wake_10u | 5.07 us | ff_hot_low, 60 kOhm |
| wake_100u | 14.9 us | ff_hot_low, 6 kOhm |
| buffer_error | -10.9 mV | ff_hot_low, 0.6 V |
| exc_10u, exc_100u | -2.35 %, -2.17 % | ss_cold_fastrc, SENSE at 0.6 V |
| phase_margin | 67.8 deg | ff_hot_low, 5 pF, 0.6 V |
| slew_rise, slew_fall | 2.78, 4.33 V/us | ss_cold_fastrc, ff_hot_low |
| pd_current | 19.2 nA | ff_hot_low at 1.98 V |
| open_threshold | 0.857 V | ff_hot_low |
| open_valid | 0.48 us | ff_hot_low |
| open_valid_time | 4.54 us | ff_hot_slowrc |
| power_open_sensor | 22.2 uW | ff_hot_slowrc |
| wake_overshoot_100u | 0 mV | all three |
| function | func_ok = 1 | all three |

The peak excitation current at wake reached 166 uA at ff_hot_slowrc, 500 Ohm, in the 100 uA range, while SENSE stayed below its final value. The IBIAS pin sat at 0.81 to 0.87 V. The noise, pair, buferr_sweep and slew_load testbenches were not run at the crossings. No block failed, so no crossing was added as a row.

## Circuits of commit 825a5d6

The first run used the circuits of commit 825a5d6, with the buffer on its schematic. Every row was met at all three crossings. The worst figures were:

| Row | Worst figure | Crossing |
|---|---|---|
| wake_10u | 8.07 us | ff_hot_slowrc, 60 kOhm |
| wake_100u | 15.2 us | ff_hot_low, 6 kOhm |
| buffer_error | -10.3 mV | ff_hot_low, 0.6 V |
| exc_10u, exc_100u | -2.27 %, -2.21 % | ss_cold_fastrc, SENSE at 0.6 V |
| phase_margin | 65.0 deg | ff_hot_slowrc, 5 pF, 0.6 V |
| slew_rise, slew_fall | 3.52, 4.36 V/us | ff_hot_low |
| pd_current | 16.9 nA | ff_hot_low at 1.98 V |
| open_threshold | 0.857 V | ff_hot_low |
| open_valid | 0.69 us | ss_cold_fastrc |
| open_valid_time | 4.97 us | ff_hot_slowrc |
| power_open_sensor | 22.1 uW | ff_hot_slowrc |
| function | func_ok = 1 | all three |

The noise testbench was not run at the crossings.
