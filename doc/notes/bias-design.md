# gs_bias design

gs_bias turns the 1 uA pushed into IBIAS into the bias lines of the channel, buffers EN and delays the comparator enable (EN_D) until VTH has settled. All devices are in spice/gs_bias.spice.

## Ports

| Port | Direction | Enabled | Power-down (EN low) |
|---|---|---|---|
| IBIAS | input | reaches the reference diode through a switch, 0.81 to 0.87 V | open, the chip's reference stops at its compliance |
| EN | input | high | low |
| EN_I | output | VDD | VSS |
| EN_N | output | VSS | VDD |
| EN_D | output | rises 0.6 to 1.6 us after VTH has settled | VSS |
| VBN | output | gate line of the reference diode, 1 uA per unit | clamped to VSS |
| VBP | output | gate line of the 5U diode, 1 uA per U cell | clamped to VDD |
| VBT | output | gate line of the buffer tail, 0.5 uA per W=4 L=1 unit | clamped to VDD |
| VTH | output | about 0.90 V | clamped to VSS |

## Circuit

- The VBN unit is an nfet_01v8 of W=2, L=20 with a cascode of W=20, L=0.5 whose gate is also on VBN. The main device then sits at the same drain voltage, about 0.2 to 0.3 V, in the diode and in every copy, so the copies do not follow the voltage at their outputs. A copy taken by another block must include the cascode.
- IBIAS reaches the diode through an nfet_01v8 switch (W=100, L=0.5, gate EN_I), whose source sits at the diode's drain voltage. In power-down the switch opens and a clamp holds the diode side at VSS, so the chip's reference is not sunk. The switch is sized for ss_cold (see "IBIAS switch for power-down").
- Five VBN units pull 5 uA from a diode of five U cells, which sets VBP. A U cell is a pfet_01v8_lvt of W=3, L=12 with a cascode of W=30, L=0.35, both gates on the line.
- One VBN unit feeds the VBT diode, two units of pfet_01v8_lvt W=4, L=1.
- VTH is the gate-source voltage of an nfet_01v8 diode of W=1, L=10, fed 1 uA near its zero-temperature-coefficient point, plus about 50 mV across a res_high_po of L=54 um. A 0.8 pF MIM capacitor filters it.
- VTH and the EN_D ramp each have a local U line (a VBN unit into one U diode) instead of using VBP. The reason is in "EN_D ramp cell disturbed the bias lines".
- The EN_D ramp is a U cell charging a MIM capacitor of 45 by 45 um (about 4 pF), five times the VTH filter, into two inverters. It was three times until the restart on EN pulses needed a later EN_D ("EN pulses and the restart of gs_bias"). Because the ramp and the VTH filter are charged by the same kind of current from lines that start together, the ratio of the two times does not depend on the corner. The first inverter has a weak NMOS (W=0.42, L=4) so that its trip point stays high at sf_cold, where the margin is smallest.
- Every pfet_01v8_lvt that is off with VDD across it in power-down is W=0.42, L=4 (see "lvt leakage of the enable gates").
- EN enters through a node with a fast pull-up and a slow release and a Schmitt trigger, so any EN-low pulse that moves a clamp holds EN_N high long enough to empty the EN_D ramp and the start timer ("EN pulses and the restart of gs_bias").
- For the first half microsecond a res_high_po of about 300 kOhm from VDD adds its current to the reference diode, released by a start timer built like the EN_D ramp ("Fast start of the bias lines").

Wire estimates of 50 fF on VBN and 100 fF on VBP are placed as plain capacitors.

## Results

The table below is from the circuits of the first release (commit 67a20ad), before the fast start, the restart and the five-times ramp. The figures of the present circuit are in the two notes named above and in the README. All figures are from the bias bench with samples 0, with the chip's reference modelled as a pfet_01v8_lvt mirror output from VDD. EN rises at 2 us, t_vth_us is EN to VTH within 5 mV of its final value, and t_en_d_us is EN to EN_D at VDD/2. i_en_ua is the VDD current enabled, which now includes the 1 uA reference. i_pd_na is the VDD current with EN low. ibias_pin_v is the pin voltage while enabled.

| Corner | VBN (V) | VBP (V) | VBT (V) | VTH (V) | t_vth_us | t_en_d_us | en_d_margin_us | i_en_ua | i_pd_na | ibias_pin_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.837 | 0.921 | 1.335 | 0.905 | 3.07 | 3.97 | 0.90 | 10.01 | 0.04 | 0.838 |
| ss_cold | 0.863 | 0.602 | 0.943 | 0.940 | 3.17 | 3.98 | 0.81 | 9.95 | 0.02 | 0.868 |
| ff_hot | 0.812 | 1.231 | 1.702 | 0.869 | 3.00 | 3.88 | 0.88 | 10.06 | 1.46 | 0.812 |
| fs_hot | 0.863 | 0.916 | 1.400 | 0.944 | 3.52 | 4.45 | 0.93 | 10.02 | 2.78 | 0.864 |
| sf_cold | 0.814 | 0.556 | 0.888 | 0.868 | 2.74 | 3.26 | 0.52 | 9.95 | 0.02 | 0.814 |

The enabled current is 5 uA for VBP, 1 uA for VBT, 1 uA for each local line and its cell, and the 1 uA reference, about 10 uA from VDD.

## Not covered

- The bias bench has no comparator or buffer load on the lines. VTH mismatch was not run, and the 5 mV settling criterion does not include the comparator offset.
- VTH stays within 0.87 to 0.95 V over the five corners at samples 0. The temperature and supply crossings outside the five corners were not run.
