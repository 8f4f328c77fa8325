# gs_buf error and loop gain at low inputs

With OUT near 0.05 V the M5 output device is in triode and M1A is close to it, so the loop gain falls at the bottom of the input range. The locked buffer_error row samples the error at 0.05, 0.3 and 0.6 V only. We therefore sweep the whole range and report the loop gain at 0.05 V.

## Sweep testbench

buferr_sweep holds EN high, closes the unity-gain loop of the channel and runs one DC sweep of the input from 0.05 to 0.6 V in 5 mV steps (111 points) for each mismatch sample. It prints:

| Figure | Meaning |
|---|---|
| err_high_mv | most positive OUT minus input over the sweep |
| err_low_mv | most negative OUT minus input over the sweep |
| err_worst_mv | the point of largest magnitude, with its sign |
| vin_worst_v | the input at that point |

The run fails when the sweep stops early (fewer than 111 points, or a last point other than 0.6 V), or when no point is found.

The rows judge err_high_mv and err_low_mv, each at |mean| + 3 sigma of 30 samples, against 12 mV at tt and fs_hot. We first judged err_worst_mv, and it failed a design that met the limit at every input (fs_hot, 30 samples: -13.2 mV with err_high_mv at +6.5 and err_low_mv at -9.2 mV). The error runs from positive at 0.05 V to negative at 0.6 V, so the sign of the worst point depends on each sample's offset. The samples then split into two groups around zero, and the sigma of the signed worst point (3.7 mV) measures that split, not the mismatch (1.7 to 2.0 mV at each input). Since err_high_mv and err_low_mv bound the error at every input of a sample, the two rows judge every input at least as hard as buffer_error does at its three.

## Results

| buferr_sweep, 30 samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |
|---|---|---|---|
| tt, err_high_mv | 2.39 | 1.66 | 7.36 |
| tt, err_low_mv | -2.06 | 1.88 | 7.71 |
| fs_hot, err_high_mv | 1.20 | 1.95 | 7.05 |
| fs_hot, err_low_mv | -3.41 | 2.09 | 9.69 |

Both rows pass at both corners. At tt every sample has its extremes at 0.05 and 0.6 V, and the sweep gives the same figures as the transient buferr testbench at those inputs. At fs_hot eight of the thirty samples are most negative between 0.085 and 0.1 V, not at 0.6 V. The largest of these is sample 17, with -7.58 mV at 0.09 V against -3.39 mV at 0.05 V and -5.97 mV at 0.6 V. The sweep row is therefore 0.45 mV worse than buffer_error at fs_hot and 0.6 V (-9.23 mV).

On the wider pairs of "gs_buf input pair inversion level" the same dip appeared in the nominal run and grew quickly, which is the point at which M1A leaves saturation. The 3.5/2.8 pair read -14.9 mV at 0.07 V, while its most positive error was -2.1 mV (buferr_sweep, fs_hot, samples 0), so the three points of buffer_error would have missed its worst point.

## Loop gain at 0.05 V

The pm testbench prints the loop gain at 10 Hz as loop_gain_db, and the project row loop_gain_low_input reports it at 0.05 V and 20 pF.

| pm loop_gain_db, 0.05 V | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| before the pair change (1.75/5.6 units) | 17.7 | | | 9.1 | |
| kept design (2.2/4.45 units) | 18.6 | 22.6 | 15.3 | 7.1 | 22.7 |

At 0.6 V the loop gain is 45.2 to 45.7 dB at every corner. At fs_hot and 0.05 V it is 7.1 dB, about 2 dB lower than with the longer pair units, because M1A has 107 mV across it instead of 139 mV. With 7 dB of loop gain the systematic error at that point is still only +1.2 mV (buferr, fs_hot, mean of 30 samples), because the error is set by the balance of the output branches and not by the gain alone.

The phase margin at 0.05 V reads 75 to 115 deg. That shows the low gain, not extra stability, and the row that guards stability is the one at 0.6 V.
