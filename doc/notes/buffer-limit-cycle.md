# gs_buf limit cycle after large steps

The 0.4 V overshoot of the first cut on a 0.1 to 0.6 V step is the damped form of a large-signal limit cycle. Several variants of the second design attempt on the buffer oscillated outright. In each of them OUT swung between about 0.06 and 1.2 V with a period near 200 ns and never settled, so buferr at 0.6 V read 10 to 45 mV and the slew bench failed its check that OUT has settled before the falling edge. The small-signal phase margin of the same variants was 58 to 76 degrees at 5 pF, so the pm bench does not see the problem.

A waveform of the slew bench at tt (variant L of buffer-error-attempt-2.md, pair units of 1.5/4.8) shows the mechanism. After the input step, A2 climbs from 0.53 V to 0.9 V, close to the pair's common source, before the output current builds up. M6 then drives OUT at about 13 V/us. Once OUT passes INP, A2 takes about 60 ns to come back down, because only the small D2 current of M1B discharges it, and OUT runs on by about 0.45 V. A1 has meanwhile fallen to 0.08 V, and the same happens in the other direction. The output-stage transconductance grows exponentially with the node-A swing while the node-A recovery current stays at a few uA, so the loop is stable for small signals and unstable for large ones.

The following changes each started the oscillation at one or more corners (slew or buferr, samples 0):

- a larger input pair (1.5/4.8 or 1.75/5.6 units, 1.4 to 2 times the gate area), also with a tail of nine units
- NL-NCM devices at L = 1 with the first-cut output stage
- x = 3 (M11 and M12 with 6 units)
- a wider M3/M4 mirror (11.2/2.8) or output units of 5.6/0.7
- a narrower M6 cascode (two 4/0.5 units)

At x = 2.5 the buffer latched instead, and buf_op read 140 to 182 uA at tt, ss_cold and sf_cold.

A pair of small NMOS devices from CS to VSS, gated by A1 and A2, limits the node-A swing by taking tail current away once a node A rises. With 0.42/2 devices the overshoot fell to 160 to 350 mV and the slowest slew was 3.0 V/us (slew, five corners). With 0.75/1 devices the overshoot fell to 110 to 190 mV, but the rise slew dropped to 2.3 V/us at sf_cold. The ceiling did not make the larger pair safe. With 1.75/5.6 pair units and the 0.42/2 ceiling, sample 3 of a 30-sample buferr run at fs_hot and 0.6 V stayed in the limit cycle (OUT from 0.2 to 1.0 V), so this fix was not kept.

We have not found a fix for the cause. Until one is found, every change that adds capacitance to node A, D1, D2 or G34 or raises the current gain must be checked with the slew bench at all five corners and with a buferr mismatch run at 0.6 V. The wake rows on the extracted buffer should be read with this in mind.
