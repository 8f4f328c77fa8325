# Start of V_PR at wake

The first whole run with V_PR drawn (`signoff run signoff/goldcrest.toml` on the circuits of commit 2960b40, outside CI) missed two rows. en_pulse_restart read 0.92 us at sf_cold and 0.31 us at ss_cold for a 50 ns pulse, and model_wake read 39.5 % at sf_cold in the 10 uA range. The 10 uA wake had slowed at the cold corners: 4.55 us at sf_cold and 5.20 us at ss_cold with 5 kOhm, against 2.47 and 2.92 us with the first-release buffer and the new gs_bias.

## Cause

We saved the V_PR nodes in a copy of the wake testbench (sf_cold and ss_cold, 5 kOhm, range 0). The bias lines settle within 2 us, but the lines of V_PR are fed by tens of nA and carry long gates:

- PA, the PTAT diode, charges the gates of MA and four MB units from I_a of about 45 nA.
- PN carries the gates of ND, two NP and four pull units (0.42/15 each), about 375 fF of gate and 53 fF of wiring.
- PP stays at VDD until PN lifts the NP devices above their threshold, so the push copy starts last.

At ss_cold PP did not leave VDD until 2.5 us after EN and settled after about 6 us. OUT follows V_PR through the offset, so the wake ended when V_PR did. The schematic hid half of it (3.10 us at sf_cold, 5 kOhm), because the drawn lines add wiring and the rows of the first drawing put the PMOS rows of V_PR far from its NMOS rows.

## Attempts

- The PMOS rows of V_PR moved into an n-well of their own below the NMOS region, next to the NMOS rows of V_PR (layout note). This took 0.1 us off at sf_cold and is kept.
- Two NMOS gate capacitors from EN_I kicked PN (8/5, about 340 fF in inversion) and PA (4/3, about 100 fF) when the channel woke. The PN and PA clamps release on EN_N, ahead of EN_I, so the charge stayed on the lines, and a kick that overshot was taken off by the diode of its line.

| Wake, range 0, 5 kOhm, extracted gs_buf | sf_cold | ss_cold |
|---|---|---|
| first drawing of V_PR (2960b40, whole run) | 4.55 us | 5.20 us |
| own n-well for the V_PR PMOS rows | 4.45 us | not run |
| kick of 6/4 on PN and 4/3 on PA | 3.65 us | 4.63 us |
| kick of 8/5 on PN (1a87b23) | 3.52 us | 4.46 us |

With the 8/5 kick en_pulse_restart was 0 at every corner for 5 and 50 ns (OUT settled 3.17 us after the pulse and EN_D back at 3.73 us at sf_cold, 3.56 and 4.94 us at ss_cold), and the phase margin on the extracted buffer stayed at 66.9 deg. The whole CI run of commit 6d80c51, which carried the kick, then missed model_wake: 22.5 % at ss_cold in the 10 uA range, with the transistors at 3.63 us and the model at 4.45 us at 60 kOhm. The kick made the transistor loop settle early, while the model's buffer keeps the small-signal bandwidth of the pm testbench (0.5 MHz at 20 pF) and lagged SENSE by 20 mV where the transistors lagged by 2 mV. The model has no term for the faster loop while V_PR is away from its final level (design note "Channel model"). model_wake is a binding row, so the kick was taken out again (commit eb594a3). Without it the model testbench read 11.6 % at worst (ss_cold, 10 uA range).

en_pulse_restart then stood pending after three recorded attempts: the three-times EN_D ramp (0.43 to 0.76 us on the first-release buffer), the five-times ramp with the make-before-break range select (0 at every corner on the first-release buffer, 0.92 us at sf_cold with V_PR), and this kick (0 at every corner, not kept). The kick is now back, with a model that follows it (below).

## What a model of the kick would need

We put the 8/5 kick back into a scratch copy of commit 9e06893 and ran the model testbench at ss_cold in the 10 uA range (`signoff sim signoff/goldcrest.toml model --corner ss_cold --at high_range=0`). It read as before: 3.63 us for the transistors and 4.45 us for the model at 60 kOhm (22.5 %), 4.46 and 4.48 us at 5 kOhm. We then ran only the model's 60 kOhm wake again, with the card of that run edited by hand and, for the class-AB rows, a scratch copy of the model whose output current is i_limit tanh(gm v_ab sinh(error/v_ab) / i_limit).

| Model buffer in the 60 kOhm wake, ss_cold | Wake |
|---|---|
| as fitted (gbw 0.51 MHz) | 4.45 us |
| class-AB output, v_ab of 30, 20 and 10 mV | 4.40, 4.39 and 4.36 us |
| gbw of 1.0, 1.5 and 2.5 MHz | 4.08, 3.99 and 3.91 us |
| transistors | 3.63 us |

The settled buffer is as slow as the pm testbench says. A 2 mV step at 0.6 V into 20 pF at ss_cold (scratch testbench on the pm netlist) reached 55 % after 0.3 us and 95.5 % after 1 us, and the pm testbench gave a crossing of 0.45 MHz at 0.6 V and 0.50 MHz at 0.3 V. In the wake the transistor OUT follows SENSE within about 3 mV while SENSE still rises by 50 mV/us, 2.5 us after EN, which is the response of a loop about five times faster. The model falls short for a second reason as well. Its SENSE approaches the final value from below (2.07 mV short 3.5 us after EN), while the transistor SENSE is 0.95 mV short at that time and overshoots by 0.4 mV, with or without the kick.

The same waveforms show the buffer ringing while SENSE rises steeply, 1.0 to 1.6 us after EN at ss_cold and 60 kOhm: OUT minus SENSE swings by up to plus and minus 130 mV at about 10 MHz and has died out about 2.2 us after EN. It is there without the kick as well (up to plus and minus 70 mV in the CI run of eb594a3). It ends long before OUT settles and while EN_D still holds OPEN low. We have not analysed it.

A model that follows the kick therefore needs the loop's speed over the time since EN, from a block run with small steps on SENSE during the wake.

## The kick with the model's speed table

The 8/5 kick is back in gs_buf (commit fba4118), and the model carries the loop speed over the time since EN, fitted from the new buf_speed testbench (commit 47f843d, design note "Channel model"). The model testbench at the five corners and both ranges then read at most 10.9 % (sf_cold, 10 uA range, 60 kOhm), and en_pulse_restart read 0 at every corner for 5 and 50 ns (`signoff sim signoff/goldcrest.toml en_pulse`, same circuits):

| Corner, 50 ns pulse | OUT back within 0.6 mV | EN_D high again | open_valid_unsettled_us |
|---|---|---|---|
| tt | 3.88 us | 4.99 us | 0 |
| ss_cold | 3.56 us | 4.94 us | 0 |
| ff_hot | 4.19 us | 5.11 us | 0 |
| fs_hot | 4.57 us | 5.84 us | 0 |
| sf_cold | 3.17 us | 3.73 us | 0 |

Times are after the pulse. With 5 ns, EN_D did not drop at ss_cold, fs_hot and sf_cold and OUT never left its band, EN_D dropped for 10 ns at tt with OUT in its band, and at ff_hot OUT settled 4.13 us and EN_D returned 5.00 us after the pulse. The closest margin is 0.56 us at sf_cold. The model still misses the 0.4 mV overshoot of the transistor SENSE, which is why it comes out fast at 60 kOhm at sf_cold.

## Not covered

- The ringing of the buffer while SENSE rises, described above, was not analysed.
- PP starts only when PN has crossed the NP threshold. A kick on PP would need a falling edge after the release of its clamp on EN_I, and the buffer has none.
