# SENSE overshoot at wake in the 100 uA range

In the 100 uA range SENSE rose well above its final value at wake. At tt with 500 Ohm the wake bench read sense_overshoot_mv = 105.9 (final 50 mV), so the sensor briefly saw about three times its set current. The range output switch now closes on EN_D and a clamp holds the range output node at VSS until then, which removes the overshoot at every corner.

## Trace

We reran the wake bench at tt, 100 uA range, 500 Ohm, on the first landing's gs_exc with the bias lines and the range nodes saved. SENSE peaked at 156 mV, 34 ns after EN.

| Time after EN | SENSE | VBP | VBN | range_out | sel |
|---|---|---|---|---|---|
| before EN | 0 | 1.800 V | 0 | 1.798 V | 0 |
| 20 ns | 0 | 1.801 V | 0.06 V | 1.798 V | 0 |
| 50 ns | 3.6 mV | 1.797 V | 0.12 V | 3.9 mV | 1.55 V |
| 3 us | 5.3 mV | 1.101 V | 0.833 V | 6.1 mV | 1.80 V |
| 13 us | 50.1 mV | 0.921 V | 0.837 V | 59 mV | 1.80 V |

- VBP falls monotonically and reaches its final value from above, so there is no undershoot and no current overshoot from the bias line.
- VBN rises monotonically. Reconnecting the reference adds about 60 mV in the first 20 ns (the charge of the IBIAS node), far below its final 0.84 V.
- The whole overshoot is a 30 ns pulse right after EN. In power-down the 90 idle range cells leak into their common drain node range_out and charge it to within a few mV of VDD, because the open output switch is the only thing that pulls it down. When the select signal rose with EN_I, the switch closed and dumped that charge into SENSE while the cells themselves were still off.

## Attempts

Every figure below is from the wake bench with samples 0, 100 uA range. The peak is the largest current out of the SENSE pin, taken before the waveforms are resampled.

1. The output switch gets its own select, a NAND of RANGE and EN_D, so it closes about 4 us after EN, after VTH has settled. A clamp of two series nfet_01v8 (W=2, L=0.5, gates EN_I and the inverted select) holds range_out at VSS while the channel is enabled and the switch is open. It is off in power-down, so the idle cells' leakage (about 48 nA at fs_hot) does not reach the supply current. The overshoot at 500 Ohm fell to zero at tt, ss_cold, ff_hot and sf_cold, but fs_hot read 13.4 mV with a peak of 204 uA. At fs_hot the range cells already carry about 50 uA into the clamp when EN_D rises, and the small clamp left range_out at 0.16 V, which the switch again dumped into SENSE (peak 63 mV against a final of 50 mV).
2. Both clamp devices widened to W=10. range_out now sits within a few tens of mV of VSS when the switch closes, and the overshoot is zero at every corner at 500 Ohm and 6 kOhm (table below).

## Result

Wake bench, 100 uA range, samples 0, schematic, with the final design (reference switch W=100):

| Corner | Overshoot at 500 Ohm (mV) | Peak at 500 Ohm (uA) | Overshoot at 6 kOhm (mV) | Peak at 6 kOhm (uA) | Final current (uA) | t_wake_us at 500 Ohm | t_wake_us at 6 kOhm |
|---|---|---|---|---|---|---|---|
| tt | 0 | 122.8 | 0 | 103.0 | 100.2 | 9.49 | 12.00 |
| ss_cold | 0 | 127.2 | 0 | 107.1 | 99.6 | 8.22 | 10.09 |
| ff_hot | 0 | 133.0 | 0 | 110.2 | 100.7 | 10.44 | 14.17 |
| fs_hot | 0 | 151.7 | 0 | 128.4 | 100.1 | 13.22 | 18.62 |
| sf_cold | 0 | 99.6 | 0 | 99.5 | 99.6 | 7.69 | 9.30 |

An overshoot of 0 means under 0.005 mV.

The remaining peak is a pulse of a few ns when the switch closes. It is the gate charge of the W=20 switch plus the step from 10 to 100 cells, and it arrives while SENSE is still below its final value, so SENSE does not overshoot. The project row wake_overshoot_100u holds the overshoot at most 5 mV (a tenth of the final value at 500 Ohm) at every corner. The peak currents are reported by wake_exc_peak_10u and wake_exc_peak_100u for the datasheet.

The new select logic costs power-down current. At fs_hot and 1.98 V the pd bench reads 57.2 nA in the 10 uA range and 54.7 nA in the 100 uA range, against 53.9 nA in both with the earlier gs_exc (samples 0, same reference switch). A three-device clamp stack and a clamp device of W=2 in place of W=10 each changed the 10 uA figure by under 0.3 nA, so the extra current does not flow through the clamp. We did not trace it further, because it is small against the 200 nA limit.

The wake-up time in the 100 uA range moved by under 0.2 us, because the excitation is set by VBP, which still settles long after EN_D.

## The 10 uA range at 60 kOhm

With the range switch fixed, SENSE still overshot by 3.7 to 11.1 mV at 60 kOhm in the 10 uA range, where the range switch stays open (wake bench, 10 uA range, 60 kOhm, samples 0):

| Corner | Overshoot (mV) | Peak (uA) | t_wake_us |
|---|---|---|---|
| tt | 8.10 | 14.62 | 7.00 |
| ss_cold | 3.71 | 13.54 | 6.55 |
| ff_hot | 11.15 | 14.86 | 7.21 |
| fs_hot | 8.94 | 12.33 | 7.78 |
| sf_cold | 4.08 | 14.12 | 5.94 |

The trace at tt showed the cause. The comparator's clamps were released by EN_D, about 4 us after EN. Until then the OTA output was held at VSS and the comparator tail node sat at VSS with no current. At the release the tail node rose to about 90 mV under a VBN that had already settled, and the gate coupling of the tail devices (the long VBN unit is in triode there) lifted VBN by 5 mV, from 0.837 to 0.842 V. VBP fell by 5 mV, the excitation rose by about 1.5 % for about 1 us, and SENSE, which was then within 5 mV of its final value, ran 10 mV past it. This cost about 2 us of the wake-up.

3. The comparator's clamps and its diode switch now follow EN_I, so the OTA starts with VBN, and EN_D only gates OPEN through a NOR in place of the second inverter. OPEN stays low until EN_D as before, which is what the EN_D delay is for. The overshoot at 60 kOhm fell below 1 mV and the wake-up time by 1.5 to 2.3 us:

| Corner | Overshoot at 60 kOhm (mV) | Peak at 60 kOhm (uA) | t_wake_us at 60 kOhm | Peak at 5 kOhm (uA) | t_wake_us at 5 kOhm |
|---|---|---|---|---|---|
| tt | 0.43 | 10.03 | 4.97 | 10.03 | 4.04 |
| ss_cold | 0.43 | 10.00 | 5.05 | 10.00 | 3.93 |
| ff_hot | 0.29 | 10.08 | 4.99 | 10.09 | 4.10 |
| fs_hot | 0.26 | 10.05 | 5.51 | 10.05 | 5.25 |
| sf_cold | 0.76 | 10.00 | 4.74 | 9.98 | 3.77 |

The comparator's own figures are in the comparator notes.
