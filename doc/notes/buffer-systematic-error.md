# gs_buf systematic output error

The first sized version (x = 4, K1 = 2 on both sides) gave a nominal buferr of 13.9, 8.5 and 5.8 mV at tt for 0.05, 0.3 and 0.6 V, and 24.6 mV at fs_hot and 0.05 V (buferr, samples 0, every corner). OUT was always above INP.

Probing the device currents at tt and 0.3 V showed the output branches out of balance. M4 sources about 10 % more than M3 because its source-drain voltage is near 1.5 V against 0.5 V for the M3 diode, and M6 sits at the M3 gate voltage (about 1.3 V) while M5 sits at OUT, so DIBL in the 0.5 um M6 adds about 20 % more. M5 must then sink more than M6 at the same gate drive, so A1 rises above A2. With only about 74 uS of Gm against about 2.5 uA in M5, every 10 % of imbalance costs several mV at the input. At 0.05 V M5 also runs in triode, and at fs_hot the pair is close to triode at its drains.

Things that were tried in scratch decks and not kept:

- Longer M5 and M6 (L = 0.7 to 1 um) raised the DC gain but added node-A capacitance, and the phase margin at 5 pF fell to 45 deg or below.
- Longer M9A and M9B, or shorter M11A and M11B, broke the translinear loop. V_DS7 moved towards zero and the loop lost its margin.
- A wider pair in weak inversion raised Gm, but at fs_hot it lowered the node-A ceiling (fall slew under 3 V/us) and left the pair in triode at 0.05 V.

The kept fix is a deliberate skew. M5 has six units and M6 four, so at equal node voltages M5 sinks about 1.5 times the M6 current. That cancels the DIBL and CLM imbalance near mid-range and centres the error over the input range.

| buferr, samples 0 (mV) | 0.05 V | 0.3 V | 0.6 V |
|---|---|---|---|
| before, tt | 13.9 | 8.5 | 5.8 |
| before, fs_hot | 24.6 | 9.8 | 6.6 |
| after, tt | 3.2 | -2.6 | -5.1 |
| after, fs_hot | 6.1 | -4.0 | -6.7 |

The "after" rows also include the pair grown from 4:2 to 6:3 units (30 to 45 um2 a side), which lowered sigma at tt and 0.05 V from 3.2 to 2.9 mV.

The spread from 0.05 to 0.6 V is left. It comes from the change of the M5 drain voltage with OUT, and only more output resistance would remove it. With mismatch this version failed the row at fs_hot and sf_cold. Sigma is 2.9 to 3.6 mV, against the 2.5 mV budget, because the moderate-inversion pair has a lower gm/ID than the NL-NCM devices, so their mismatch is not divided down at the input. A pair of 60 um2 a side at twice the W/L gave a sigma of 2.3 mV in a scratch run at tt, but at fs_hot it lost the fall slew and did not settle after the rising step, so it was not kept.

The second design attempt replaced this skew. A cascode on M6, gated by CS, holds the M6 drain near OUT. This cuts the spread at fs_hot from 12.8 to 8.3 mV (buferr, samples 0). M5 and M6 are now five and four 4/0.5 units ("gs_buf buffer error, second attempt").

The third attempt ("gs_buf buffer error, third attempt") meets the row at every corner, with a worst |mean| + 3 sigma of 10.7 mV at fs_hot and 0.6 V.
