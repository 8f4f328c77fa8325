# gs_buf supply current with an open sensor at wake-up

With the sensor open, nothing discharges SENSE in power-down, so INP can sit near VDD when EN rises while A1, A2, D1, D2 and OUT start from VSS. M1A and M1B stay off, so D2 stays low and M12A and M12B, the only discharge paths of A2, stay off. M2A charges A2 towards the pair's common source, M6 and M4 take OUT to VDD, M2A then cuts off and A2 is left floating high. M6 keeps drawing its full drive through M3 for as long as EN is high.

We showed this with a scratch deck at tt: gs_buf and the project's gs_bias, EN through 1 kOhm, INP held at 1.75 V through 1 kOhm with 5 pF, 20 pF on OUT, and the buffer's supply current averaged from 15 to 20 us. Without a fix the buffer drew 516 uA (about 930 uW), with A2 at 0.95 V.

## Fix

Both A1 and A2 now have a small NMOS sink. A 0.42/2 pfet_01v8_lvt on VBT feeds about 36 nA at tt (25 nA at sf_cold, 46 nA at fs_hot) into a 0.42/4 nfet_01v8 diode, and two equal copies of that diode sink from A1 and from A2. The diode gate is clamped to VSS while EN_N is high. A2 is then pulled down once M2A turns off, and M6 turns off with it. The sinks are equal, so they add no offset.

| Case (scratch deck, tt, INP = 1.75 V) | Buffer supply current |
|---|---|
| without the sinks | 516 uA |
| with the sinks | 0.034 uA |

The sinks cost nothing measurable in normal operation. In the scratch evaluation decks (scratch bias, tt, fs_hot, ff_hot, sf_cold) the output error moved by at most 0.2 mV, the phase margin at 5 pF by about 1 degree, and the slew by about 2 %. The wake-up with an open sensor was not run on the whole channel.

For the second design attempt ("gs_buf buffer error, second attempt") we reran the case with a scratch copy of the buf_op deck, with INP held at 1.75 V through 1 kOhm and the current averaged from 26 to 30 us. The buffer drew 0.034 uA at tt, 0.057 uA at fs_hot and 0.024 uA at sf_cold, so the sinks still work with MC6 in place.
