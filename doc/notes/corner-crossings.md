# Corner crossings

Outside CI we ran the block testbenches and the whole channel at three crossings of the specification's ranges that the five sign-off corners leave out. The corners are in sweeps/crossings.toml and `make crossings` repeats the runs.

| Crossing | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_cold_fastrc | ss | 1.62 V | -40 C | low |
| ff_hot_slowrc | ff | 1.98 V | 85 C | high |

Slow and cold is the sign-off corner ss_cold itself. The bias, buf_op, slew, pm, wake, pd and function testbenches ran at samples 0, and exc, buferr and comp with 30 mismatch samples.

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
