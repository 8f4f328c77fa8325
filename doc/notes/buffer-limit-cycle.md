# gs_buf limit cycle after large steps

The 0.4 V overshoot of the first cut on a 0.1 to 0.6 V step is the damped form of a large-signal limit cycle. Several variants of the second design attempt on the buffer oscillated outright. In each of them OUT swung between about 0.06 and 1.2 V with a period near 200 ns and never settled, so buferr at 0.6 V read 10 to 45 mV and the slew bench failed its check that OUT has settled before the falling edge. The small-signal phase margin of the same variants was 58 to 76 degrees at 5 pF, so the pm bench does not see the problem.

A waveform of the slew bench at tt (variant L of "gs_buf buffer error, second attempt", pair units of 1.5/4.8) shows the mechanism. After the input step, A2 climbs from 0.53 V to 0.9 V, close to the pair's common source, before the output current builds up. M6 then drives OUT at about 13 V/us. Once OUT passes INP, A2 takes about 60 ns to come back down, because only the small D2 current of M1B discharges it, and OUT runs on by about 0.45 V. A1 has meanwhile fallen to 0.08 V, and the same happens in the other direction. The output-stage transconductance grows exponentially with the node-A swing while the node-A recovery current stays at a few uA, so the loop is stable for small signals and unstable for large ones.

The following changes each started the oscillation at one or more corners (slew or buferr, samples 0):

- a larger input pair (1.5/4.8 or 1.75/5.6 units, 1.4 to 2 times the gate area), also with a tail of nine units
- NL-NCM devices at L = 1 with the first-cut output stage
- x = 3 (M11 and M12 with 6 units)
- a wider M3/M4 mirror (11.2/2.8) or output units of 5.6/0.7
- a narrower M6 cascode (two 4/0.5 units)

At x = 2.5 the buffer latched instead, and buf_op read 140 to 182 uA at tt, ss_cold and sf_cold.

A pair of small NMOS devices from CS to VSS, gated by A1 and A2, limits the node-A swing by taking tail current away once a node A rises. With 0.42/2 devices the overshoot fell to 160 to 350 mV and the slowest slew was 3.0 V/us (slew, five corners). With 0.75/1 devices the overshoot fell to 110 to 190 mV, but the rise slew dropped to 2.3 V/us at sf_cold. The ceiling did not make the larger pair safe. With 1.75/5.6 pair units and the 0.42/2 ceiling, sample 3 of a 30-sample buferr run at fs_hot and 0.6 V stayed in the limit cycle (OUT from 0.2 to 1.0 V), so this fix was not kept.

## Mechanism

A scratch copy of the slew deck that saves the internal nodes was run at tt on the second-attempt design. After the 0.1 to 0.6 V step the INN half of the pair takes the whole tail.

- M2A charges A2 with about 2.3 uA. M1B is off, so D2 loses its current and M12A and M12B, the only discharge path of A2, turn off with it. A2 rises to 0.90 V.
- M2B feeds D1 with its full share, and M11A and M11B pull A1 down to 0.08 V, which cuts M5 and M7 off.
- M6 then pulls G34 down to 0.46 V. The supply current reaches 580 uA and OUT slews at up to 14 V/us.
- Once OUT passes INP, A2 can only fall after D2 has current again, and A1 must be recharged from 0.08 V by M1A. Both take about 60 ns, OUT runs on to 1.018 V, and the same sequence then runs the other way.

The output current rises steeply with the node-A excursion, while the current that moves node A is bounded by the tail. The loop around node A, M5/M6 and the M3/M4 mirror therefore has more gain and more delay the larger the swing. In that run the period was near 260 ns, and the overshoot fell only from 418 to 337 mV over the first four cycles.

## Fix

A diode-connected nfet_01v8 on each node A (0.84/8 on A1, 0.84/3 on A2) now sets the ceiling. At rest they carry about 15 and 28 nA. After a step the diode on the rising node takes up to 1.2 to 1.4 uA, most of the pair current (scratch slew, tt and fs_hot), so the output current and the distance node A must travel back are both bounded. In the scratch slew run at tt A2 peaked at 0.75 V and G34 fell only to 0.81 V, and OUT peaked at 0.69 V. The A1 diode is the weaker one because the fall slew at fs_hot is limited by the A1 headroom.

The A1 diode was later removed and the A2 diode lengthened to 0.84/4.5. Two caps from OUT into D2 and C1 now damp both edges ("gs_buf overshoot on large steps at light load"), and the wider pair of "gs_buf input pair inversion level" needs the whole A1 swing for the fall slew at fs_hot. With 30 samples at tt and fs_hot every slew run settled, and so did every slew_load run into 5 pF at ff_hot and fs_hot.

With the diodes, pairs of 1.5/4.8 and 1.75/5.6 units settle after the step at every corner that was run ("gs_buf buffer error, third attempt"). The slew bench now fails a run in which OUT is not within 20 mV of its final level, or still moves by more than 2 mV, in the last 0.9 us before each edge and at the end.

| slew, samples 0 | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| overshoot_rise_mv, second attempt | 421 | 347 | 453 | 450 | 304 |
| overshoot_fall_mv, second attempt | 93 | 99 | 72 | 0 | 100 |
| overshoot_rise_mv, with the ceiling | 90 | 78 | 94 | 127 | 59 |
| overshoot_fall_mv, with the ceiling | 85 | 91 | 68 | 4 | 88 |

The falling node is not yet bounded. A1 still drops to about 0.05 V on the rising edge, so M5 and M7 are cut off and must recover before the output current reverses. Any change that adds capacitance to node A, D1, D2 or G34 or raises the current gain should still be checked with the slew bench at all five corners.
