# Wake testbench: final values against the enabled operating point

The wake testbench takes the final OUT and SENSE as their means over the last microsecond of the run, and stops with an error when OUT drifts by more than 0.2 mV over the last 5 us. An error that decays with a time constant near 100 us or more drifts far less than that in 5 us, so it passed unseen, and t_wake_us was then measured against a final value that the channel never keeps.

The testbench now solves the enabled operating point before the transient. The EN source carries a dc value of VDD, which only the operating point uses, while the transient still starts from its pwl value of 0 V. The EN_D ramp capacitor is open at DC, so EN_D is up and the range switch is closed, which is the state the wake-up ends in. The run then prints two figures:

| Figure | Meaning |
|---|---|
| out_op_mv | final OUT minus OUT at the enabled operating point |
| sense_op_mv | final SENSE minus SENSE at the enabled operating point |

If either exceeds 0.1 mV in magnitude, the bench prints "wake failed:" with both values and no t_wake_us, so wake_10u and wake_100u fail for want of a figure. 0.1 mV is a sixth of the 0.6 mV band, and more than 200 times the largest difference seen on the design (below).

A failed operating point must not pass as one. ngspice falls back to a transient from zero (optran) when gmin and source stepping fail, and reports its end as the operating point. The bench deselects that fallback (`optran 1 1 1 0 1u 0`, a step of 0), presets OUT and SENSE to 1e30 and stops with an error when the operating point left them there.

## Results

`signoff sim signoff/goldcrest.toml wake --corner tt,fs_hot --samples 0` at commit f1b4e3e:

| Corner | Range | rsensor | out_op_mv | sense_op_mv | t_wake_us |
|---|---|---|---|---|---|
| tt | 10 uA | 5k | 0.00005 | 0.00004 | 3.966 |
| tt | 10 uA | 60k | 0.00025 | 0.00005 | 4.84 |
| tt | 100 uA | 500 | -0.00003 | 0.00003 | 9.462 |
| tt | 100 uA | 6k | 0.00049 | 0.00023 | 11.936 |
| fs_hot | 10 uA | 5k | 0.0000002 | -0.00001 | 5.574 |
| fs_hot | 10 uA | 60k | 0.00026 | 0.00026 | 5.358 |
| fs_hot | 100 uA | 500 | -0.00004 | 0.00002 | 13.34 |
| fs_hot | 100 uA | 6k | 0.00027 | 0.00014 | 18.568 |

At ss_cold, ff_hot and sf_cold (same command, commit fcf5c2e) both differences stayed under 0.0005 mV in both ranges. Every other figure of the tt and fs_hot runs equals the run of the testbench before the change (tt, both ranges, 67a20ad).

## Slow error, shown on a scratch copy

To show what the check catches, a scratch copy of the deck (not committed) put a source in series with the sensor that steps to 1 mV at EN and decays with 150 us. At tt, 10 uA range, 60 kOhm, the testbench before the change printed t_wake_us = 4.798, because OUT moved by only about 27 uV over the last 5 us. The new testbench printed out_op_mv = 0.822 and sense_op_mv = 0.822, and no t_wake_us.

## Channel model

tools/model_bench.py runs the same deck with the Verilog-A model of the channel. The model's wake-up timer integrates while EN is high, so the model has no enabled operating point, and the first version of the check stopped every model run with "error: no enabled operating point". The model testbench now writes `set no_enabled_op` into the init file of its model runs, and the deck then skips the operating point and its comparison and says so in a note line. Its transistor runs keep the check. At tt, model_wake read 4.79 % (10 uA) and 3.33 % (100 uA), as before the change.

## Planted fault

With tests/faults/buffer_enable_swapped.patch applied to a copy of the project, the wake testbench at tt, 10 uA range, 60 kOhm printed out_sense_mv = -600.93 and no t_wake_us, as before. OUT sits near 0 V both at the operating point and at the end of the run (out_op_mv = -0.00001), so the new check adds nothing there, and an OUT held just below 0 V is not taken for a failed operating point.
