# Output noise above the stretch limit

The noise testbench reads 121 uVrms at OUT from 10 Hz to 100 kHz at tt and 125 uVrms at fs_hot (10 uA range, 60 kOhm, whole run on commit 92a3cc1), against the 100 uVrms stretch limit. We split the total by device with ngspice's per-device noise summary, run on a copy of the generated noise deck at tt with the first buffer cut, which then read 126 uVrms in all.

| Group | uVrms at OUT |
|---|---|
| gs_bias (reference diode alone: 95) | 108 |
| gs_buf (the M9B and M10B diodes lead, about 20 each) | 62 |
| gs_exc | 16 |
| sensor, 60 kOhm | 10 |

The reference diode's noise reaches VBN, is copied five times into VBP and then ten times into the sensor, where 60 kOhm turns it into voltage. Of its 95 uVrms, 80 are channel thermal noise and 53 flicker noise. The levers are a low-pass filter on VBN, which the wake-up budget must then absorb, or a larger reference device. Neither has been tried yet, and the row is listed as a miss.
