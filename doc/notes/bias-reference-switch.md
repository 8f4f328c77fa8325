# IBIAS switch for power-down

In power-down the channel must not sink the chip's 1 uA reference, or it draws about 1 uA between samples against the 200 nA limit. IBIAS therefore reaches the reference diode of gs_bias through an nfet_01v8 switch (xref_sw, gate EN_I) into an inner node ref_in. In power-down the switch opens, a clamp holds ref_in at VSS, and VBN stays clamped to VSS. The reference then stops at its own compliance and the pin floats up towards VDD.

The benches model the chip's reference as the output of a pfet_01v8_lvt mirror (W=4, L=20) from VDD, fed by 1 uA, with its diode on a supply of its own. Whatever the reference still delivers in power-down is then part of the VDD current that pd_current judges, and the enabled power counts the reference as drawn from VDD.

## Sizing

The switch's source sits at the diode's drain, about 0.81 to 0.87 V, and its gate at VDD. With the switch's source at ref_in, the gate drive is 0.76 V at ss_cold and 0.81 V at sf_cold (1.62 V, -40 C), against a threshold raised by the body effect, so the switch works in weak inversion at the cold corners.

The first cut used W=10, L=0.5. The bias bench (samples 0) printed the pin voltage and the drop across the switch:

| Corner | IBIAS pin (V) | Switch drop (mV) | Reference current (uA) |
|---|---|---|---|
| tt | 0.838 | 1.1 | 1.000 |
| ss_cold | 1.367 | 516 | 0.911 |
| ff_hot | 0.813 | 0.6 | 1.004 |
| fs_hot | 0.875 | 12.7 | 1.000 |
| sf_cold | 0.818 | 4.5 | 0.997 |

At ss_cold the W=10 switch saturated near 0.9 uA, the pin rose until the bench reference ran out of compliance, and the reference delivered 9 % less. The excitation followed: the wake bench at ss_cold read 91.0 uA in the 100 uA range at 500 Ohm. The exc rows did not see it, because err_pct is taken against the current measured into IBIAS.

We widened the switch to W=100, L=0.5. In weak inversion its current at a given gate drive scales with W, so at 1 uA it now sits deep in the linear region:

| Corner | IBIAS pin (V) | Switch drop (mV) | Reference current (uA) | en_d_margin_us |
|---|---|---|---|---|
| tt | 0.838 | 0.11 | 1.000 | 0.90 |
| ss_cold | 0.868 | 5.1 | 0.996 | 0.81 |
| ff_hot | 0.812 | 0.06 | 1.004 | 0.88 |
| fs_hot | 0.864 | 1.1 | 1.000 | 0.93 |
| sf_cold | 0.814 | 0.43 | 0.997 | 0.52 |

The chip's reference must therefore hold 1 uA up to 0.87 V on the pin. The reported row ibias_compliance prints the pin voltage at every corner.

The wider switch adds drain capacitance on the pin. At wake its charge reaches VBN a little earlier, and the margin of EN_D after VTH at sf_cold fell from 0.59 to 0.52 us (open_valid still holds).

## Power-down current

pd bench, samples 0, VDD current with EN low (70 to 80 us):

| Corner | 10 uA range, 1.62 V | 10 uA range, 1.98 V | 100 uA range, 1.62 V | 100 uA range, 1.98 V |
|---|---|---|---|---|
| tt | 0.55 nA | 0.59 nA | 0.38 nA | 0.42 nA |
| ss_cold | 0.36 nA | 0.39 nA | 0.34 nA | 0.36 nA |
| ff_hot | 18.3 nA | 19.2 nA | 16.9 nA | 17.7 nA |
| fs_hot | 54.0 nA | 57.2 nA | 52.3 nA | 54.7 nA |
| sf_cold | 0.32 nA | 0.36 nA | 0.31 nA | 0.34 nA |

The switch alone was compared in a copy of the project that differed only in its width. At 1.98 V in the 10 uA range W=10 gave 57.00 nA at fs_hot and 18.77 nA at ff_hot, so the wider switch adds 0.16 nA and 0.44 nA of leakage from the reference into the clamp. The same copy with the earlier gs_exc and gs_comp read 53.9 nA at fs_hot, so the delayed range select of gs_exc accounts for the rest of the rise from the 53.7 nA of the first landing (see "SENSE overshoot at wake in the 100 uA range").

## Wake-up

At wake the switch closes with EN_I and the pin falls from near VDD to the diode's drain. The charge of the pin node lifts VBN by about 60 mV in the first 20 ns, against a final 0.84 V, and VBN then rises monotonically (wake bench at tt, 100 uA range, 500 Ohm, traced with the W=10 switch). The wake rows and the function bench cover the reconnection at every corner (see the note on the SENSE overshoot at wake for the wake figures). The function bench gave func_ok = 1 at all five corners:

| Corner | func_ok | Power-down after the sequence (nA) | Power with the sensor open (uW) | Highest OPEN during the wakes (mV) |
|---|---|---|---|---|
| tt | 1 | 0.74 | 19.99 | 0.015 |
| ss_cold | 1 | 0.49 | 17.85 | 0.013 |
| ff_hot | 1 | 19.4 | 22.22 | 0.024 |
| fs_hot | 1 | 56.3 | 18.18 | 0.027 |
| sf_cold | 1 | 0.44 | 17.86 | 0.008 |

The enabled power at tt, which now takes the reference from VDD, is 28.56 uW (power bench).
