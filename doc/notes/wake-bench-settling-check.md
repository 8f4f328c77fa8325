# Wake testbench: OUT against SENSE

The wake testbench took t_wake_us as the last time OUT was more than 0.6 mV from its own final value. It never compared OUT with SENSE, so an OUT that settled 20 mV away from SENSE passed, and an OUT that never moved gave a negative time.

The bench now takes the final values of OUT and SENSE over the last microsecond and prints their difference as out_sense_mv. It prints no t_wake_us when:

- OUT settles more than 12 mV from SENSE (the buffer error limit of the specification), or
- OUT ends within 12 mV of its level just before EN, or never leaves the 0.6 mV band around its final value after EN.

In both cases it prints a line starting with "wake failed:" that gives the reason.

## First cut, and why it changed

The first cut ended the run with `quit 1`. signoff reads a non-zero exit, and any log line that starts with "error:", as a bench that could not run. The row is then an error, not a failure, and a planted fault that only breaks the bench counts as no catch. Leaving out the figure makes the row fail for want of a value, which is what a wrong wake-up is. The remaining `quit 1` cases (EN never rose, no excitation current at the end, OUT still drifting over the last 5 us) are bench faults and stay errors.

## Planted fault

tests/faults/buffer_enable_swapped.patch swaps EN_I and EN_N at the buffer instance of the channel, so the buffer's power-down clamps stay on while the channel is enabled. In a copy of the project with the patch applied, the wake bench at tt, 10 uA range, 60 kOhm printed out_sense_mv = -600.9 and "wake failed: OUT settles -600.934 mV away from SENSE", and wake_10u failed with no value. The same run on the project printed out_sense_mv = -1.99 and t_wake_us = 4.97.

## Other figures

| Figure | Meaning |
|---|---|
| out_sense_mv | final OUT minus final SENSE |
| sense_overshoot_mv | highest SENSE minus its final value, 0 if SENSE never exceeds it |
| exc_peak_ua | highest current out of the SENSE pin, through a 0 V source between the pin and the sensor |
| exc_final_ua | that current over the last microsecond |
| exc_peak_ratio | exc_peak_ua over exc_final_ua |

Both peaks are taken from the simulator's own time points, before the waveforms are resampled to 10 ns, because the events they catch last only a few ns.
