# gs_buf overshoot on large steps at light load

The slew testbench steps the input from 0.1 to 0.6 V and back through 1 kOhm. Into 20 pF the buffer of the third design attempt overshot by 59 to 127 mV, but into 5 pF, the lightest load the specification allows, it overshot by 150 to 339 mV. We now damp both edges with two small capacitors from OUT into the NL-NCM, and the overshoot at 5 pF is 70 mV or less on both edges at the five corners.

All figures in this note are from `signoff sim` runs at samples 0 unless a sample count is given. The light and heavy loads use the slew_load testbench, which is the slew testbench with the load as a parameter and the same settling checks. "Scratch slew" below is a copy of slew_load that also writes A1, A2, D1, D2, G34 and CS to a file. Variants were run on a scratch copy of the project with the variant netlist in place of spice/gs_buf.spice.

## Starting point

| slew_load, 5 pF, before the change | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| overshoot_rise_mv | 228 | 189 | 249 | 339 | 150 |
| overshoot_fall_mv | 99 | 100 | 96 | 74 | 99 |

A fall overshoot near 100 mV means that OUT touched VSS on the way down from 0.6 V.

## Mechanism

Scratch slew at fs_hot and 5 pF shows the same sequence as the limit cycle of "gs_buf limit cycle after large steps", in a damped form. After the rising input edge A2 climbs to its ceiling diode (0.74 V) and A1 falls to 0.07 V. OUT only starts to move about 70 ns after the edge, crosses 0.6 V at full speed (about 8 V/us) while A2 is still at its ceiling, and peaks at 0.94 V. Node A then swings between 0.1 and 0.74 V with a period of about 270 ns, and OUT rings at 0.27 and 0.89 V before it settles.

The output current follows node A almost at once, but node A moves only at the rate that a few microamps of pair current give it. Into 20 pF OUT moves four times slower, so the same node-A delay costs a quarter of the overshoot. Any fix that only bounds the output current costs the 20 pF slew in proportion, because the slew rows need 40 uA at the weakest corner.

## Attempts

| Variant | 5 pF rise overshoot, fs_hot and tt (mV) | Other figures | Outcome |
|---|---|---|---|
| 1. cap from OUT to A1, 50 fF | 336, 223 | | little effect |
| 2. cap from OUT to A1, 100 fF | 321, 208 | 5 pF fall slew at tt 10.7 to 6.2 V/us | little effect |
| 3. node-A floor, NMOS followers from VDD into A1 and A2 | 302 to 310, 209 to 214 | A1 held at 0.35 V, later cycles damped | first overshoot unchanged |
| 4. cap from OUT to D2, 50 fF | 122, 76 | | works |
| 5. cap from OUT to D2, 150 fF | 32, 30 | 5 pF rise slew 2.6 to 2.9 V/us | too slow |
| 6. cap from OUT to D2, 100 fF | 38, 31 | 20 pF rise slew at sf_cold 1.93 V/us | fails slew_rise |
| 7. 6 with 200 fF from OUT to C1 | 12, 8 | 5 pF fall overshoot 17 and 50 mV, 20 pF rise slew at sf_cold 1.92 V/us, fall slew at fs_hot 2.59 V/us | fails slew_rise |

The follower floor of variant 3 took its gate bias from a stacked diode (a 0.42/1 nfet_01v8 over two or four M7 units) fed by a VBT copy. It held A1 at about 0.35 V, but A2 at its ceiling still needed 60 ns to come back, so the first overshoot stayed.

The cap into D2 works because D2 is the gate of M12A and M12B, which discharge A2. A rising OUT lifts D2 and turns A2 back before OUT reaches its target, with a current set by the output slew itself. A falling OUT needs the opposite sign on the A1 side. A cap into C1, the source of M11A, pulls A1 down through M11A, and a low-impedance node keeps the cap from loading A1 as the Miller cap of variants 1 and 2 did.

We then tuned the two caps and the A2 ceiling against the 20 pF slew at its weak corners (rise at sf_cold and ss_cold, fall at fs_hot). The overshoot columns are the worst of the five corners at 5 pF.

| Variant | D2 cap, C1 cap (fF) | A2 diode | Worst rise, fall overshoot at 5 pF (mV) | 20 pF rise at sf_cold, fall at fs_hot (V/us) |
|---|---|---|---|---|
| 8 | 60, 200 | 0.84/3 | 77 (fs_hot), 58 (ff_hot) | 2.36, 2.60 |
| 9 | 50, 120 | 0.84/3 | 111 (fs_hot), 80 (tt) | 2.49, 2.84 |
| 10 | 50, 160 | 0.84/3 | 106 (fs_hot), 70 (ff_hot) | 2.48, 2.72 |
| 11 | 60, 120 | 0.84/3 | 85 (fs_hot), 80 (tt) | 2.36, 2.84 |
| 12 | 60, 160 | 0.84/3 | 80 (fs_hot), 70 (ff_hot) | 2.36, 2.72 |
| 13 | 60, 160 | 0.84/4.5 | 110 (fs_hot), 70 (ff_hot) | 2.97, 2.72 |
| 14 | 60, 160 | 0.84/6 | 131 (fs_hot), 70 (ff_hot) | 3.45, 2.72 |
| 15 | 75, 160 | 0.84/4.5 | 72 (ff_hot), 70 (ff_hot) | 2.71, 2.72 |
| 16 | 70, 160 | 0.84/4 | 76 (ff_hot), 70 (ff_hot) | 2.63, 2.72 |

A longer A2 diode raises the ceiling, which buys rise slew at 20 pF, and a larger D2 cap buys the overshoot back. Variant 15 was the base for the pair study of "gs_buf input pair inversion level", which also removed the A1 ceiling diode to win back the fall slew that the wider pair loses at fs_hot. The kept design has 88 fF into D2, 167 fF into C1 (cap_mim_m3_1, 6.5 by 6.5 and 9 by 9 um) and a 0.84/4.5 diode on A2 only.

## Result

| slew_load, kept design | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| overshoot_rise_mv, 5 pF | 22 | 8 | 61 | 68 | 17 |
| overshoot_fall_mv, 5 pF | 68 | 56 | 69 | 18 | 70 |
| overshoot_rise_mv, 50 pF | 0 | 0 | 8 | 10 | 0 |
| overshoot_fall_mv, 50 pF | 50 | 73 | 13 | 0 | 84 |
| slew sr_rise_v_us, 20 pF | 3.26 | 2.50 | 3.77 | 2.79 | 2.61 |
| slew sr_fall_v_us, 20 pF | 7.37 | 7.78 | 5.93 | 2.68 | 8.43 |

The overshoot at 5 pF is under 100 mV on both edges at every corner, so the project rows overshoot_rise_5p and overshoot_fall_5p gate it at 100 mV. With 30 samples the largest rise overshoot at 5 pF was 79 mV (fs_hot) and every sample settled ("gs_buf results on the schematic"). The project row step_settling holds the settling checks at 5 and 50 pF at every corner. The 50 pF figures are reported only.

## Notes

- The caps also add phase lead around the crossing. The margin at 5 pF and 0.6 V rose by about 6 degrees in variant 8 (71.5 against 65.5 deg at ff_hot), before the pair change spent some of it.
- The caps slow the rise at cold corners most, where the output overshoot was already small. The rise slew into 20 pF is now lowest at ss_cold.
- The undershoot into 50 pF at the cold corners is 73 to 84 mV, because OUT falls fast through M5 and node A1 recovers late. It is reported, not gated.
