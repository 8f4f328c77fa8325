# gs_buf limit cycle after a wake into 5 pF

The specification allows 5 to 50 pF on OUT, but every testbench that started from power-down loaded OUT with 20 pF, and the 5 pF testbenches (pm, slew_load) started from a settled buffer. A wake into 5 pF with 60 kOhm never settled. We now bypass each R_PR of V_PR with a MIM capacitor, and every wake into 5 and 50 pF settles at the five corners, in both ranges and at both sensor ends.

## Failing case

The wake_load testbench is the wake testbench with the load on OUT as a parameter and a shorter run. Its rows wake_load_10u and wake_load_100u hold OUT's peak-to-peak over the last 2 us (12 to 14 us after EN, 27 to 29 us in the 100 uA range) to 1.2 mV, so OUT ends within 0.6 mV of its final value. A run whose OUT ends more than 12 mV from SENSE prints no figure.

On the circuits of 9a11e97 (gs_buf extracted, the other blocks from their schematics) both rows missed with 60 kOhm and 5 pF at tt and ss_cold. OUT swung between about 0.02 and 1.13 V at about 5.75 MHz to the end of the run (1107.6 mV peak-to-peak at tt), and the supply current peaked near 330 uA in every cycle. Every other case of the two rows settled, 50 pF and the 100 uA range included. At tt, 60 kOhm and 5 pF, 26 of 30 mismatch samples did not settle.

## Mechanism

A scratch copy of the wake testbench at tt, 60 kOhm and 5 pF saved the buffer's inner nodes. Both node-A lines rise to about 0.8 V within 0.8 us of EN, while D1 and D2 are still low and the M11 and M12 gates are off. About 1 us after EN, with SENSE near 0.1 V, the buffer starts to ring, and the ringing grows over about 1.5 us into the full cycle. A1 and A2 then swing in counter-phase between about 0.25 and 0.8 V, and M5 and the M3/M4 mirror take turns to drive OUT.

The M11 and M12 gates (G1, G2) follow D1 and D2 only through R_PR (115 kOhm) and their own capacitance, about 150 fF with the wiring if the lag below is taken as one pole. V_PR = G - D is therefore not a fixed source at the frequency of the cycle. Over the cycle G2 - D2 swung from -85 to +157 mV and G1 - D1 from -62 to +83 mV, against about 28 mV settled. V_PR sets V_DS7 and with it the class-AB bias of the whole NL-NCM, so the cycle modulated its own gain. The edge-damping capacitors CD2 and CC1 feed OUT's slew into D2 and C1, and with the gates lagging their current no longer turned node A back in time.

At a settled operating point the loop has its usual margin, so the small-signal testbenches could not see this. In the pm testbench at tt, 5 pF and 0.6 V, with V(G1)/V(D1) added, G1 lagged D1 by 3.4 deg at 1 MHz, 23.6 deg at 5.75 MHz and 45 deg at 9.4 MHz.

## Fix

CB1 from G1 to D1 and CB2 from G2 to D2 (cap_mim_m3_1, 16 by 9.4 um, about 0.3 pF each) carry D1 and D2 on to the gates at once, and R_PR still sets V_PR at DC. With them G1 lags D1 by 11.6 deg at 5.75 MHz in the same pm run.

The bypass also carries the current of CD2 on to the M12 gates at once, so the damping grew stronger and the rising slew into 20 pF fell. CD2 therefore went from 6.8 to 6.4 um square (92 to about 82 fF).

We chose the values on a scratch copy of the project, with ideal capacitors added to the extracted netlist of 9a11e97 and the CD2 line of that netlist resized (samples 0). The wake_load columns give the wake time with 60 kOhm and 5 pF, where OUT settled.

| Variant | wake_load, tt | wake_load, ss_cold | slew_rise, ss_cold | overshoot_rise_5p, fs_hot | phase_margin, ff_hot, 5 pF, 0.6 V |
|---|---|---|---|---|---|
| none (9a11e97) | never settles | never settles | 2.342 V/us | 81.7 mV | 66.93 deg |
| CB 0.2 pF | 3.67 us | 6.13 us | 2.260 V/us | 57.3 mV | 67.02 deg |
| CB 0.3 pF | 3.48 us | 5.75 us | 2.229 V/us | 51.9 mV | 67.07 deg |
| CB 0.5 pF | 3.51 us | 5.61 us | 2.193 V/us | 46.2 mV | 67.17 deg |
| CB 0.3 pF, CD2 6.0 um | 3.53 us | 5.28 us | 2.592 V/us | 89.5 mV | 66.56 deg |
| CB 0.3 pF, CD2 6.3 um | 3.53 us | 5.42 us | 2.453 V/us | 74.4 mV | 66.74 deg |
| CB 0.3 pF, CD2 6.4 um (kept) | 3.53 us | 5.46 us | 2.408 V/us | 69.6 mV | 66.81 deg |
| CB 0.3 pF, CD2 6.5 um | 3.52 us | 5.58 us | 2.362 V/us | 65.0 mV | 66.87 deg |

CB of 0.2 to 0.5 pF each settled every 5 pF wake at the five corners. With 0.3 and 0.5 pF and CD2 unchanged we also ran the 10 uA wake into 5 and 6 pF with 40, 50 and 60 kOhm at tt, ss_cold and five crossings (ss and fs at 1.62 V with 85 and -40 C, tt at 1.62 V and -40 C, fs_hot_high and ff_hot_low), and all 84 runs settled, the slowest in 5.75 us (ss_cold, 60 kOhm, 5 pF). With CB of 0.5 pF the buffer error (buferr, samples 0) read the same to the last printed digit (0.1 uV) as before at every corner and input, because the capacitors carry no current at DC.

A CD2 of 6.4 um keeps the rise slew at ss_cold above its old figure and lowers the rise overshoot at fs_hot, for 0.1 deg of phase margin at ff_hot.

## Layout

The two capacitors did not fit beside CD2 and CC1, where the risers leave room for those two only. They stand in a row of their own above the block, where no riser runs, and both of their plates drop in met4 onto the risers of their nets. The core grew from 44.2 by 175.9 um to 44.2 by 186.5 um (design note "gs_buf layout").

## Results

In the whole CI run on a clean clone of 9f4b48d every case of wake_load_10u and wake_load_100u settled. OUT moved by at most 77 uV over the last 2 us (fs_hot, 50 pF, 5 kOhm, 10 uA range) and 7.0 uV in the 100 uA range. The slowest wakes were 8.83 us into 50 pF at fs_hot with 5 kOhm in the 10 uA range and 18.6 us into 50 pF at fs_hot with 6 kOhm in the 100 uA range, against 5.48 us at most into 5 pF (ss_cold, 60 kOhm). The same run gave these figures for the rows that the change could move.

| Row | 9f4b48d | 2c1424c |
|---|---|---|
| phase_margin, worst | 66.6 deg (ff_hot, 5 pF, 0.6 V) | 66.9 deg |
| slew_rise, worst | 2.34 V/us (ss_cold) | 2.34 V/us |
| slew_fall, worst | 2.64 V/us (fs_hot) | 2.70 V/us |
| buffer_error, worst | -9.87 mV (fs_hot, 0.6 V) | -10.2 mV |
| overshoot_rise_5p, worst | 62.9 mV (fs_hot) | 82 mV |
| overshoot_fall_5p, worst | 78.5 mV (sf_cold) | 81 mV |
| model_wake, worst | 11.2 % (sf_cold, 10 uA range) | 10.9 % |

The buffer error moved only through the mismatch draws, which follow the device list. On the drawn buffer all 30 mismatch samples at tt, 60 kOhm and 5 pF settled within 4.29 us (`signoff sim ... wake_load --samples 30` on a scratch copy with the extracted netlist of 9f4b48d). At the four crossings of "Corner crossings" every wake into 5 and 50 pF settled as well.

The ringing while SENSE rises (datasheet, Timing) is still there. At ss_cold with 60 kOhm OUT - SENSE ranged from -110 to +87 mV, against -142 to +113 mV on the buffer of 9a11e97 (wake testbench on scratch copies with each extracted netlist). It dies out within about 1 us and was not analysed further.
