# EN pulses and the restart of gs_bias

In the first release an EN-low pulse of a few ns collapsed VBN, VTH and SENSE through the power-down clamps, while the EN_D ramp only fell to about 1.44 V and EN_D stayed high. The channel then restarted its wake with OPEN still valid (design review, DR26). gs_bias now turns every EN-low pulse into one of two outcomes: either no clamp moves, or the whole wake restarts, EN_D and the start timer included, from the same EN_N.

## Circuit

- EN drives a node en_s through a fast pull-up (pfet_01v8_lvt W=1, L=1) and a slow pull-down (nfet_01v8 W=0.42, L=8) onto an 8 by 8 um MIM capacitor. en_s rises within a few ns of EN falling and takes tens of ns to fall again.
- A six-transistor Schmitt trigger turns en_s into en_y, and EN_N and EN_I are buffered from en_y. Every clamp of the channel, the EN_D ramp clamp and the start-timer clamp are driven from EN_N or EN_I. No clamp sees en_s directly.
- Once the Schmitt trigger has switched, EN_N stays high until en_s has fallen from the upper to the lower threshold, however short the pulse that set it. The ramp clamp (W=4, L=0.5) and the timer clamp (W=2, L=0.5) empty their capacitors well inside that time, so a pulse that reaches any clamp also restarts EN_D. A pulse that does not switch the Schmitt trigger leaves EN_N at VSS, so there is no runt at the clamps. In the en_pulse testbench with 5 ns pulses (commit 1808489) en_s peaked at 0.86 V at tt and EN_N did not move, while at ff_hot en_s reached 1.42 V, EN_N stayed high for 31 ns and the ramp and timer were emptied to VSS.
- en_s also drives an NMOS (W=1, L=0.5) on EN_D. It passes its threshold before en_s reaches the Schmitt trigger's upper threshold, so EN_D falls before EN_N reaches the buffer's clamps and OUT starts to move. A pulse too short to switch the Schmitt trigger can pull EN_D low for 8 to 22 ns; the ramp is still charged, so EN_D returns and OUT never leaves its band.
- After a restart EN_D must stay low until OUT has settled again. The ramp capacitor is five times the VTH filter (45 by 45 um), and EN_D returns 0.38 to 1.19 us after OUT has settled at 60 kOhm. This length needs the make-before-break range select of gs_exc (see below).

## Testbench

benches/en_pulse.sp wakes the channel (spice/goldcrest_sense.spice) in the 10 uA range at 60 kOhm, with the reference from VDD, EN through 1 kOhm with 5 ns edges, 5 pF on SENSE and 20 pF on OUT. At 14 us, long after OUT has settled, EN goes low for the row's pulse width (5 or 50 ns), measured at VDD/2. The row en_pulse_restart holds open_valid_unsettled_us, the time after the pulse during which EN_D is high while OUT is more than 0.6 mV from its level before the pulse, at zero. The testbench prints no figure, so the row fails, when OUT moves by more than 0.2 mV in the 2 us before the pulse or in the last 5 us of the run, when OUT ends more than 0.2 mV from its level before the pulse, or when EN_D is not high before the pulse or at the end.

We ran both undecided cases once at tt, 50 ns: with an analysis copy of gs_bias whose EN_D was held at VSS, and with the run cut at 16 us, before OUT had settled again. Neither printed a figure.

en_pulse testbench, samples 0, commit 06e7c22 (five-times ramp, make-before-break range select). The row is met at every corner for 5 and 50 ns. EN_D returns 0.38 us after OUT at the closest, sf_cold with 50 ns.

| Corner | Pulse | EN_D dropped | OUT back within 0.6 mV (us after the pulse) | EN_D high again (us after the pulse) | open_valid_unsettled_us |
|---|---|---|---|---|---|
| tt | 5 ns | 10 ns only | never left | 0.01 | 0 |
| tt | 50 ns | yes | 3.74 | 4.88 | 0 |
| ss_cold | 5 ns | no | never left | | 0 |
| ss_cold | 50 ns | yes | 3.99 | 4.85 | 0 |
| ff_hot | 5 ns | yes | 4.05 | 4.90 | 0 |
| ff_hot | 50 ns | yes | 4.09 | 5.02 | 0 |
| fs_hot | 5 ns | no | never left | | 0 |
| fs_hot | 50 ns | yes | 4.56 | 5.75 | 0 |
| sf_cold | 5 ns | no | never left | | 0 |
| sf_cold | 50 ns | yes | 3.17 | 3.55 | 0 |

With the three-times ramp (commit 1808489) the row was missed at every restart, with 0.43 to 0.76 us (0.76 us at ff_hot, 5 ns). OUT settled at the same times within 0.01 us, and EN_D returned at 3.29 to 3.95 us (2.47 us at sf_cold).

The first-release gs_bias, put into the same deck in place of the new one, gave 4.05 us at tt for a 5 ns pulse (OUT out of its band for 4.05 us with EN_D high throughout) and 1.01 us for 50 ns. Every restart now takes EN_D down with it, so what remained was the EN_D delay, which was set for VTH and was shorter than the settling of OUT at 60 kOhm.

## EN_D delay and the range select

The ramp was first taken to five times the VTH filter in commit d82785c. en_pulse_restart then read 0 at all five corners for 5 and 50 ns, but wake_overshoot_100u rose to 41.4 mV at ss_cold, 500 Ohm (19.9 mV at sf_cold, 19.2 mV at fs_hot, 14.6 mV at tt, 4.9 mV at ff_hot, against 5 mV), so the ramp went back to three times. The overshoot came from the break-before-make range select of gs_exc, which was hidden while EN_D rose early and VBP was still far from its level. The range select is now make-before-break and the ramp is five times again. The gs_exc side is described in "Range select of gs_exc".

Changing the ramp within gs_bias alone could not meet both rows. At four times (40 by 40 um, tried between commits 3da0889 and d82785c and not kept) the bias testbench put EN_D at 3.97 us at ss_cold and 2.90 us at sf_cold, against 4.04 and 3.42 us for OUT at 60 kOhm.

The longer ramp moves EN_D closer to the OPEN-valid time of the pin table. Bias testbench, samples 0:

| Corner | t_en_d_us, 3x (1808489) | t_en_d_us, 5x (06e7c22) | en_d_margin_us, 3x | en_d_margin_us, 5x |
|---|---|---|---|---|
| tt | 3.14 | 4.71 | 1.09 | 2.65 |
| ss_cold | 3.29 | 4.76 | 0.83 | 2.30 |
| ff_hot | 3.19 | 4.80 | 1.16 | 2.77 |
| fs_hot | 3.76 | 5.56 | 1.03 | 2.82 |
| sf_cold | 2.39 | 3.47 | 0.64 | 1.72 |

open_valid_time (at most 6 us) keeps 0.44 us at fs_hot, and en_pulse_restart keeps 0.38 us at sf_cold, so the five-times ramp sits near the middle of the window that both rows leave.

## Shortest EN-low time that restarts the wake

We swept the pulse width in the same testbench outside CI (`signoff sim signoff/goldcrest.toml en_pulse --corner CORNER --at pulse=...`, samples 0, commit d82785c, which differs from 1808489 only in the EN_D ramp; both gave the same restarts at 5 and 50 ns). A pulse restarts the wake when OUT leaves its band. Below 5 ns the pulse is a V of the same edge rate that no longer reaches VSS.

| Corner | Longest width without a restart | Shortest width with a restart |
|---|---|---|
| tt | 5 ns | 6 ns |
| ss_cold | 8 ns | 10 ns |
| ff_hot | 4 ns | 5 ns |
| fs_hot | 6 ns | 8 ns |
| sf_cold | 6 ns | 8 ns |

For the datasheet: an EN-low pulse of 10 ns or more (width at VDD/2, 5 ns edges through 1 kOhm) restarts the wake at every corner, and a pulse of 4 ns or less never does. In between, the outcome depends on the corner. Every pulse that restarts the wake also restarts EN_D, so OPEN is invalid for as long as after a wake from power-down. A restarted wake takes as long as a wake from power-down.

## Failures met

- In the first restart circuit (commit 3da0889) the start kick was gated by VBP. A short pulse leaves VBP only partly recharged (its PMOS clamp is weak), so the kick stalled and at tt OUT took 4.69 us to settle after a 50 ns pulse, against 3.78 us for a wake from power-down. The kick is no longer gated by VBP.
- EN_D fell 6 to 12 ns after OUT had left its band (figure 0.006 to 0.012 us at every corner for 50 ns, five-times ramp), because EN_D fell through the ramp clamp and two inverters while the buffer's clamps act on EN_N directly. The NMOS from en_s on EN_D removed it.
- The five-times ramp exposed the range-select gap of gs_exc, as described above.
- The first enable input used pfet_01v8_lvt devices of W=2, L=0.35 for the en_s pull-up and W=4, L=0.35 in the EN_N driver. Both are off with VDD across them while the channel is enabled, and the bias testbench read 14.3 uA enabled at fs_hot and 12.4 uA at ff_hot, against 10.0 uA. At L=1 (W=1 and W=2) it reads 10.05 uA at fs_hot.

## Not covered

The restart was run at 60 kOhm in the 10 uA range only. In the 100 uA range OUT settles 7 to 18 us after EN, long after EN_D, in a restart as in any wake.

## With V_PR in gs_buf

The figures above were run with the first-release gs_buf. With the floating source V_PR the buffer settled later at the cold corners, and en_pulse_restart read 0.89 us at sf_cold and 0.29 us at ss_cold for 50 ns (CI run of eb594a3). A start kick on the V_PR lines of gs_buf brings OUT back 3.17 to 4.57 us after a 50 ns pulse, and the row reads 0 at every corner again, with EN_D 0.56 us after OUT at sf_cold (design note "Start of V_PR at wake").
