# gs_buf figures of merit

gs_buf is a single-stage class-AB OTA on a non-linear nested current mirror, run as a unity-gain buffer into the 20 pF sampling load. To place it beside other class-AB OTAs for large capacitive loads we use the two figures of "Power-Efficient Single-Stage Class-AB OTA Based on Non-Linear Nested Current Mirrors" (Section V, eq. 24 and 25):

- FOM_S = GBW x C_L / P, in MHz pF/uW
- FOM_L = SR x C_L / P, in (V/us) pF/uW

The units are those of Table V of the paper. Its entries take SR as the mean of the magnitudes of the positive and negative slew rates wherever both are given (its own OTA gives 0.110 and 0.058 V/us, which with 160 pF and 2.9 uW returns its FOM_L of 4.63), and P as the static power of the OTA.

## How our figures are taken

The fom testbench holds gs_buf in unity gain with gs_bias, the bench reference from VDD, 1 kOhm and 5 pF at the input and 20 pF at OUT, as in the pm testbench. EN is high from the operating point on.

| Quantity | Taken as |
|---|---|
| GBW | unity-gain frequency of the open-loop gain OUT / (INP - OUT) at a 0.3 V input, from an AC run |
| SR | mean of the 20 to 80 % rise and fall rates of a 0.1 to 0.6 V step, measured as in the slew testbench |
| P | VDD times the average current of the buffer's own supply pin over 4 us at a 0.3 V input, before the step |
| C_L | 20 pF |

P covers the tail, the NL-NCM, the output branches and the node-A bleed. It leaves out the VBT diode in gs_bias (one 1 uA VBN unit) and the reference, because they are shared bias. Counting the VBT diode would add about 1.8 uW at tt and lower both figures by about 14 %.

Because INN is OUT, the open-loop gain can be read in the closed loop, and the GBW needs no loop break. At tt it agrees with the loop-gain crossing of the pm testbench (0.502 against 0.504 MHz at 20 pF and 0.3 V). The slew rates agree with the slew testbench, and the supply current with the buf_op testbench (5.95 uA at tt).

## Results

Extracted gs_buf, schematic gs_bias, nominal (no mismatch).

| Corner | GBW (MHz) | SR rise, fall (V/us) | P (uW) | FOM_S (MHz pF/uW) | FOM_L ((V/us) pF/uW) |
|---|---|---|---|---|---|
| tt | 0.502 | 3.04, 6.94 | 10.71 | 0.94 | 9.31 |
| ss_cold | 0.494 | 2.35, 7.31 | 8.05 | 1.23 | 12.0 |
| ff_hot | 0.504 | 3.51, 5.63 | 13.35 | 0.75 | 6.85 |
| fs_hot | 0.418 | 2.68, 2.61 | 10.32 | 0.81 | 5.13 |
| sf_cold | 0.520 | 2.44, 7.84 | 7.97 | 1.30 | 12.9 |

Table V of the paper lists these OTAs, all measured. We give each by the title of its publication.

| OTA | Process (um) | Supply (V) | C_L (pF) | P (uW) | FOM_S | FOM_L |
|---|---|---|---|---|---|---|
| Super Class-AB OTAs With Adaptive Biasing and Dynamic Output Current Scaling (2007) | 0.5 | ±1 | 80 | 140 | 1.98 | 21.14 |
| Nested-Current-Mirror Rail-to-Rail-Output Single-Stage Amplifier With Enhancements of DC Gain, GBW and Slew Rate (2015) | 0.18 | 1.2 | 150 | 3.6 | 11.79 | 1.07 |
| Variable-Mirror Amplifier: A New Family of Process-Independent Class-AB Single-Stage OTAs for Low-Power SC Circuits (2016) | 0.18 | 1.8 | 200 | 11900 | 1.45 | 1.25 |
| A Pseudo Single-Stage Amplifier With an Adaptively Varied Medium Impedance Node for Ultra-High Slew Rate and Wide-Range Capacitive-Load Drivability (2016) | 0.18 | 1.1 | 100 | 7.4 | 22.97 | 117.57 |
| Enhanced Single-Stage Folded Cascode OTA Suitable for Large Capacitive Loads (2018) | 0.5 | ±1 | 70 | 120 | 2.77 | 5.08 |
| Super Class-AB Recycling Folded Cascode OTA (2018) | 0.5 | ±1 | 70 | 100 | 2.38 | 13.48 |
| A Robust Local Positive Feedback Based Performance Enhancement Strategy for Non-Recycling Folded Cascode OTA (2020) | 0.18 | 0.8 | 130 | 36 | 4.04 | 3.73 |
| Design of Digital OTAs With Operation Down to 0.3 V and nW Power for Direct Harvesting (2021) | 0.18 | 0.5 | 150 | 0.1075 | 80.2 | 26.5 |
| the NL-NCM OTA of the paper (2022) | 0.18 | ±0.5 | 160 | 2.9 | 7.50 | 4.63 |
| gs_buf at tt (simulated) | SKY130 | 1.8 | 20 | 10.71 | 0.94 | 9.31 |

Our FOM_L lies within the range of the other designs and above that of the paper's OTA. Our FOM_S is lower than every entry, by a factor of eight against the paper. The reasons we see are:

- The pair runs in moderate inversion (gm/ID about 13 at tt), not in weak inversion as in the paper, so the same tail current gives less gm.
- The tail is about 3.4 uA at 1.8 V, sized for the wake-up time and the buffer error, not for GBW.
- V_DS7 sits near 1.6 thermal voltages, further from the triode edge than the paper's one thermal voltage, and the paper shows the current gain falling as V_DS7 rises (Section V).

The smaller load does not explain the gap, because GBW x C_L changes little with load (10.1 MHz pF at 20 pF and 10.4 at 50 pF in the pm testbench at tt and 0.3 V). It falls to 8.5 at 5 pF, where the second pole starts to count.

The entries of the paper are measured on silicon, while ours come from simulation of the extracted layout, capacitance only, on another process and supply. The comparison gives a scale, not a ranking.

With the drawn core of 50.0 by 88.3 um (0.0044 mm2), the area figures of the paper's eq. 26 and 27 come to about 2100 (FOM_L per mm2) and 210 (FOM_S per mm2) at tt. These are computed from the table above and the core size, not printed by a testbench.

## Supply rejection

The psrr testbench drives an AC source on VDD with the same unity-gain set-up and a 0.3 V input, and reports the rejection from VDD to OUT as a positive figure.

| Corner | 10 Hz (dB) | 1 kHz (dB) | 100 kHz (dB) | 1 MHz (dB) |
|---|---|---|---|---|
| tt | 53.7 | 53.7 | 50.6 | 41.7 |
| ss_cold | 57.4 | 57.4 | 51.7 | 41.1 |
| ff_hot | 53.4 | 53.4 | 50.9 | 42.6 |
| fs_hot | 61.2 | 61.2 | 51.2 | 42.4 |
| sf_cold | 57.8 | 57.8 | 52.6 | 41.3 |

The paper lists a PSRR+ (DC) of 56.7 dB measured for its OTA (Table V) and 53.2 to 54.9 dB in its corner simulations (Table IV), close to our low-frequency figures. The bench reference mirror sits on VDD with its diode on a clean supply, so the supply ripple also moves the 1 uA reference. A copy of the testbench with the diode supply moving with VDD read 53.4 dB at 10 Hz at tt instead of 53.7 dB, so the reference is not what limits the figure.

## What was run

The figures of merit and the supply rejection come from one `signoff sim` on commit a41d123, on a tree with uncommitted work (the fom, psrr and exc_sweep testbenches themselves among it), with gs_buf from its extracted layout. The GBW x C_L figures at 5, 20 and 50 pF come from the pm run that draws the loop-gain plot of the datasheet, on the same tree.

```
signoff sim build/plots/scratch.toml fom psrr --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 3 --out build/plots/fom_psrr
signoff sim build/plots/scratch.toml pm --corner tt --at cload=5p,20p,50p --at vin=0.3 -j 3 --out build/plots/pm
```

build/plots/scratch.toml was signoff/goldcrest.toml with the [[bench]] entries of fom, psrr and exc_sweep and their reported rows added. The diode-supply check of the psrr testbench was one run at tt on a modified copy of the deck, outside the project.

Not run:

- mismatch samples, so every figure is nominal
- the corner crossings outside the sign-off set
- the figures of merit at other loads or inputs than 20 pF and 0.3 V (the slew step spans 0.1 to 0.6 V)
- the noise, distortion, CMRR and settling entries of Table V
