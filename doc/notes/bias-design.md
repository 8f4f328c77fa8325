# gs_bias design

gs_bias turns the 1 uA pushed into IBIAS into the bias lines of the channel, buffers EN and delays the comparator enable (EN_D) until VTH has settled. All devices are in spice/gs_bias.spice.

## Ports

| Port | Direction | Enabled | Power-down (EN low) |
|---|---|---|---|
| IBIAS | input | drain of the reference diode, 0.81 to 0.86 V | clamped to VSS, carries the reference |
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
- Five VBN units pull 5 uA from a diode of five U cells, which sets VBP. A U cell is a pfet_01v8_lvt of W=3, L=12 with a cascode of W=30, L=0.35, both gates on the line.
- One VBN unit feeds the VBT diode, two units of pfet_01v8_lvt W=4, L=1.
- VTH is the gate-source voltage of an nfet_01v8 diode of W=1, L=10, fed 1 uA near its zero-temperature-coefficient point, plus about 50 mV across a res_high_po of L=54 um. A 0.8 pF MIM capacitor filters it.
- VTH and the EN_D ramp each have a local U line (a VBN unit into one U diode) instead of using VBP. The reason is in bias-ramp-kickback.md.
- The EN_D ramp is a U cell charging a 2.45 pF MIM capacitor, three times the VTH filter, into two inverters. Because the ramp and the VTH filter are charged by the same kind of current from lines that start together, the ratio of the two times does not depend on the corner. The first inverter has a weak NMOS (W=0.42, L=4) so that its trip point stays high at sf_cold, where the margin is smallest.
- Every pfet_01v8_lvt that is off with VDD across it in power-down is W=0.42, L=4 (see bias-lvt-leakage.md).

Wire estimates of 50 fF on VBN and 100 fF on VBP are placed as plain capacitors.

## Results

All figures are from the bias bench with samples 0. EN rises at 2 us, t_vth_us is EN to VTH within 5 mV of its final value, and t_en_d_us is EN to EN_D at VDD/2. i_en_ua is the VDD current enabled, without the reference. i_pd_na is the VDD current with EN low.

| Corner | VBN (V) | VBP (V) | VBT (V) | VTH (V) | t_vth_us | t_en_d_us | en_d_margin_us | i_en_ua | i_pd_na |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.837 | 0.921 | 1.335 | 0.905 | 3.20 | 4.23 | 1.04 | 9.00 | 0.03 |
| ss_cold | 0.864 | 0.602 | 0.942 | 0.941 | 3.23 | 4.08 | 0.84 | 8.98 | 0.02 |
| ff_hot | 0.812 | 1.232 | 1.703 | 0.868 | 3.18 | 4.30 | 1.13 | 9.02 | 0.97 |
| fs_hot | 0.863 | 0.916 | 1.400 | 0.944 | 3.59 | 4.65 | 1.06 | 9.02 | 2.59 |
| sf_cold | 0.814 | 0.556 | 0.888 | 0.868 | 2.81 | 3.40 | 0.59 | 8.98 | 0.02 |
| fs_hot, 1.98 V | 0.863 | 1.275 | 1.760 | 0.945 | 3.59 | 5.20 | 1.62 | 9.03 | 2.66 |

The enabled current is 5 uA for VBP, 1 uA for VBT and 1 uA for each local line and its cell, about 9 uA from VDD plus the 1 uA reference.

## Not covered

- The bias bench has no comparator or buffer load on the lines. VTH mismatch was not run, and the 5 mV settling criterion does not include the comparator offset.
- VTH stays within 0.87 to 0.95 V over the five corners at samples 0. The temperature and supply crossings outside the five corners were not run.
