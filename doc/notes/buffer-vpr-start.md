# Start of V_PR at wake

The first whole run with V_PR drawn (`signoff run signoff/goldcrest.toml` on the circuits of commit 2960b40, outside CI) missed two rows. en_pulse_restart read 0.92 us at sf_cold and 0.31 us at ss_cold for a 50 ns pulse, and model_wake read 39.5 % at sf_cold in the 10 uA range. The 10 uA wake had slowed at the cold corners: 4.55 us at sf_cold and 5.20 us at ss_cold with 5 kOhm, against 2.47 and 2.92 us with the first-release buffer and the new gs_bias.

## Cause

We saved the V_PR nodes in a copy of the wake testbench (sf_cold and ss_cold, 5 kOhm, range 0). The bias lines settle within 2 us, but the lines of V_PR are fed by tens of nA and carry long gates:

- PA, the PTAT diode, charges the gates of MA and four MB units from I_a of about 45 nA.
- PN carries the gates of ND, two NP and four pull units (0.42/15 each), about 375 fF of gate and 53 fF of wiring.
- PP stays at VDD until PN lifts the NP devices above their threshold, so the push copy starts last.

At ss_cold PP did not leave VDD until 2.5 us after EN and settled after about 6 us. OUT follows V_PR through the offset, so the wake ended when V_PR did. The schematic hid half of it (3.10 us at sf_cold, 5 kOhm), because the drawn lines add wiring and the rows of the first drawing put the PMOS rows of V_PR far from its NMOS rows.

## Fix

- The PMOS rows of V_PR moved into an n-well of their own below the NMOS region, next to the NMOS rows of V_PR (layout note). This took 0.1 us off at sf_cold.
- Two NMOS gate capacitors from EN_I kick PN (8/5, about 340 fF in inversion) and PA (4/3, about 100 fF) when the channel wakes. The PN and PA clamps release on EN_N, ahead of EN_I, so the charge stays on the lines. A kick that overshoots is taken off by the diode of its line within a few hundred ns. The capacitors carry no current once EN_I is high.

| Wake, range 0, 5 kOhm, extracted gs_buf | sf_cold | ss_cold |
|---|---|---|
| first drawing of V_PR (2960b40, whole run) | 4.55 us | 5.20 us |
| own n-well for the V_PR PMOS rows | 4.45 us | not run |
| kick of 6/4 on PN and 4/3 on PA | 3.65 us | 4.63 us |
| kick of 8/5 on PN (1a87b23) | 3.52 us | 4.46 us |

With the 8/5 kick, en_pulse at 50 ns reads OUT settled 3.17 us after the pulse and EN_D back at 3.73 us at sf_cold (3.56 and 4.94 us at ss_cold), so en_pulse_restart is 0 at every corner (`signoff sim signoff/goldcrest.toml en_pulse --corner ... --at pulse=5n,50n`, 1a87b23). The phase margin on the extracted buffer is unchanged at 66.9 deg (ff_hot, 5 pF, 0.6 V), because EN_I is static once the channel is on.

## Not covered

- PP still starts only when PN has crossed the NP threshold. A kick on PP would need a falling edge after the release of its clamp on EN_I, and the buffer has none.
- The kick scales with VDD. At ff_hot PN overshoots to about 0.81 V against 0.71 V (schematic), and the 10 uA wake at 5 kOhm there moved from 3.19 to 3.28 us on the schematic.
