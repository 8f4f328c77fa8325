# 1:5 copy error followed the VBP level

The first gs_bias used a plain nfet_01v8 unit (W=4, L=20) for the reference diode and the 1:5 copy. The copy drain sits on VBP, which moves from 0.56 V at sf_cold to 1.23 V at ff_hot, while the diode drain sits at VBN (about 0.73 V). The exc bench at samples 0 showed the excitation error tracking that difference, about 2.8 % per volt:

| Corner | VBP - VBN (V) | err_pct, 10 uA range, SENSE at 0 V |
|---|---|---|
| sf_cold | -0.17 | -0.44 |
| ss_cold | -0.17 | -0.40 |
| tt | 0.19 | +0.62 |
| fs_hot | 0.17 | +1.04 (includes the range-cell leakage, see "Leakage of the idle range cells") |
| ff_hot | 0.53 | +1.47 |

We gave every VBN unit a short, wide cascode (nfet_01v8 W=20, L=0.5) whose gate is also on VBN, the NMOS counterpart of the U cell. The main device then sees the same drain voltage, about 0.2 to 0.3 V, in the diode and in every copy. The current design gives -0.16 % to +0.40 % in the same bench over the five corners, both ranges and SENSE at 0 and 0.6 V. The copy cascode keeps about 300 mV between its drain-source voltage and its saturation voltage at sf_cold.
