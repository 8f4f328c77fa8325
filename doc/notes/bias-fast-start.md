# Fast start of the bias lines

At wake the 1 uA reference has to charge VBN on its own. Ten VBN units (W=2, L=20) hang on the line, about 2.5 pF by our estimate, and the diode runs at gm/ID near 5, so the line settles with a time constant of about 0.6 us once it is near its level (0.59 us at fs_hot, read from the VBN error 3.0 and 3.5 us after EN in the first release). The excitation follows VBN with about 0.55 % per mV, so OUT within 0.6 mV needs VBN within about 2 mV at 5 kOhm (SENSE at 50 mV) and within about 0.2 mV at 60 kOhm. In the first release VBN took 4.5 us at fs_hot to come within 0.6 mV, and the 10 uA wake took 3.65 to 5.57 us at the five corners.

## Circuit

- Until the start timer runs out, a res_high_po of about 300 kOhm from VDD feeds VBN through two NMOS switches, one on EN_I and one on the timer output start. The kick adds several uA to the reference and carries VBN through most of its swing in 0.2 to 0.4 us.
- The kick fades by itself as VBN nears VDD less an NMOS threshold, which at 1.62 V is close to the final VBN.
- The timer is a pfet_01v8_lvt of W=0.42, L=20 charging a 14 by 14 um MIM capacitor into an inverter. It releases the kick about 0.5 us after EN at fs_hot and is cleared by EN_N, so it restarts with everything else (see "EN pulses and the restart of gs_bias").
- The last switch is an NMOS whose gate falls to VSS with its source on VBN, so the open path leaks nothing into VBN. In the bias testbench (samples 0) the final VBN of commit 1808489 and of the first-release gs_bias in the same deck agree within 0.001 mV at every corner, and VBN never rises more than 0.003 mV above its final value, so the kick neither overshoots nor leaves a static error.

## Bias testbench

Bias testbench, samples 0, commit 1808489. t_vth_us is EN to VTH within 5 mV, t_en_d_us is EN to EN_D (open_valid_time), and en_d_margin_us is their difference (open_valid).

| Corner | VBN (V) | t_vth_us | t_en_d_us | en_d_margin_us | i_en_ua | i_pd_na |
|---|---|---|---|---|---|---|
| tt | 0.8374 | 2.06 | 3.14 | 1.09 | 10.01 | 0.06 |
| ss_cold | 0.8633 | 2.45 | 3.29 | 0.83 | 9.95 | 0.04 |
| ff_hot | 0.8123 | 2.03 | 3.19 | 1.16 | 10.07 | 2.17 |
| fs_hot | 0.8626 | 2.73 | 3.76 | 1.03 | 10.05 | 4.55 |
| sf_cold | 0.8136 | 1.75 | 2.39 | 0.64 | 9.95 | 0.04 |

In the first release t_vth_us was 2.74 to 3.52 and t_en_d_us 3.26 to 4.45.

## Attempts

The stretch row wake_10u_fast asks for the 10 uA wake within 3 us at every corner. Every figure below is t_wake_us from the wake testbench, samples 0, 10 uA range, at 5 kOhm and 60 kOhm. The first-release row was run with the gs_bias of that commit in the decks of the others.

| Attempt | Commit | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|---|
| first release | 67a20ad | 3.97 / 4.84 | 3.79 / 4.91 | 4.04 / 4.86 | 5.57 / 5.36 | 3.65 / 4.59 |
| 1. kick gated by VBP, timer on a PMOS | 3da0889 | 2.96 / 3.78 | 3.03 / 4.16 | 3.20 / 3.94 | 4.79 / 4.52 | 2.64 / 3.57 |
| 2. stacked PMOS switches, resistor timer | not kept | | | | | |
| 3. kick without the VBP gate | 1808489 | 2.93 / 3.74 | 2.91 / 4.04 | 3.18 / 3.91 | 4.75 / 4.48 | 2.47 / 3.42 |

- Attempt 1 also let the kick through an NMOS gated by VBP, so that it stopped once the copies pulled VBP down. A short EN pulse leaves VBP partly charged, and the kick then stalled in the restarted wake (see the restart note).
- Attempt 2 replaced the NMOS switches with two stacked pfet_01v8_lvt switches, which do not fade near VDD less a threshold, and timed the kick with a 400 kOhm res_high_po into a 16 by 16 um MIM capacitor. With W=2, L=0.35 switches the bias testbench at fs_hot read VBN 33 mV high and 242 nA in power-down, from the switches' leakage. With W=1, L=4 it still read VBN 0.11 mV high (0.06 % of excitation) and t_vth_us of 2.51 at tt and 2.84 at fs_hot, no better than attempt 1. It was dropped for its static error.
- Attempt 3 is attempt 1 without the VBP gate. It is the design as it stands (commit 1808489, and d82785c, which differs only in the EN_D ramp).

## Failures met

- The first kick used about 200 kOhm and a 20 by 20 um timer capacitor. At tt VBN overshot to 0.955 V against 0.837 V, VTH overshot with it and then followed the slow return of VBN, and EN_D came only 0.04 us after VTH had settled (bias testbench). A 300 kOhm kick and a 14 by 14 um timer capacitor keep VBN below its final value at every corner (bias testbench, commit 1808489).

## Where the time goes at fs_hot, 5 kOhm

Times from EN to within 0.6 mV of the final value, read from the wake testbench at fs_hot, 10 uA range, 5 kOhm, samples 0, with VBN, VBP and SENSE saved as well.

| Design | VBN | VBP | SENSE | OUT | OUT after SENSE |
|---|---|---|---|---|---|
| first release (67a20ad) | 4.48 us | 4.81 us | 3.97 us | 5.57 us | 1.60 us |
| attempt 1 (3da0889) | 3.68 us | 4.01 us | 3.16 us | 4.79 us | 1.63 us |
| attempt 3 (d82785c) | 3.64 us | 3.97 us | 3.13 us | 4.75 us | 1.62 us |

We also drove the first-release deck at fs_hot, 5 kOhm with VBN, and then VBN and VBP, stepped to their final values through 1 kOhm at EN (an analysis copy, not a design). With VBN stepped, SENSE settled at 1.04 us and OUT at 3.47 us. With both stepped, SENSE settled at 0.29 us and OUT at 2.78 us, and OUT then crawled from 40 to 51 mV with a time constant near 0.75 us. The buffer at a 0.05 V input, with 7 dB of loop gain at fs_hot, therefore needs about 2.5 us after SENSE has settled, whatever the bias lines do. wake_10u_fast cannot be met at fs_hot, 5 kOhm from gs_bias alone, and it stays missed with its best figure of 4.75 us. The remaining lever is in gs_buf, whose loop gain at low input sets that tail.

VBP was not the limit in any of these runs. It settles about 0.3 us after VBN, so taking capacitance off it (through the excitation generator) was not tried.

## Rows run on the final design

All with samples 0 unless stated, on commit 1808489 (the range-1 wake and en_pulse runs on the same gs_bias before it was committed).

| Row | Corners | Result |
|---|---|---|
| wake_10u | all five, 5 and 60 kOhm | met, 2.47 to 4.76 us (fs_hot, 5 kOhm) |
| wake_100u | all five, 500 Ohm and 6 kOhm | met, 6.69 to 17.83 us (fs_hot, 6 kOhm) |
| wake_overshoot_100u | all five | met, 0.00 mV |
| wake_10u_fast (stretch) | all five | missed, 4.76 us at fs_hot, 5 kOhm |
| open_valid, open_valid_time | all five | met, margin 0.64 us at sf_cold, EN_D at 3.76 us at fs_hot |
| exc_10u, exc_100u | tt and sf_cold, 30 samples, 0 and 0.6 V | met, worst -2.19 % and -2.23 % (sf_cold, 0.6 V) |
| pd_current | fs_hot, 1.62 and 1.98 V, both ranges | met, 59.0 nA at 1.98 V, 10 uA range |
| power_enabled | tt | met, 28.74 uW |
| function_tt, function, power_open_sensor | tt and fs_hot | met, func_ok 1, 20.0 and 18.3 uW |
| en_pulse_restart | all five, 5 and 50 ns | missed, 0.76 us at ff_hot, 5 ns (see "EN pulses and the restart of gs_bias") |
| slew_rise with tests/faults/vbt_diode_doubled.patch applied to a copy | tt | the fault is caught, 1.47 V/us |

The exc figures moved from the first release (2.00 % at tt) because the new devices come before the copies in gs_bias and change the order of the mismatch draws. buffer_error, phase_margin, the slew rows without the fault, noise, comp and model_wake were not run.
