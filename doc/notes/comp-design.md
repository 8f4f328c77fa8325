# gs_comp: open-sensor comparator

gs_comp flags an open sensor by comparing SENSE with VTH from gs_bias. It is a five-transistor OTA with an NMOS pair, followed by an inverter and a NOR with the inverted EN_D that square its output into OPEN. With a sensor in place SENSE sits below VTH and OPEN is low. An open sensor lets the excitation pull SENSE towards VDD, and OPEN goes high.

## Design

The mirror diode is on the SENSE side and the output on the VTH side, so the output rises with SENSE. Below the trip the output falls to the tail node (0.13 to 0.25 V at the five corners), because the mirror copies the current of the SENSE side, which is starved. Above the trip the output is pulled to VDD.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| xtail_main, xtail_casc | nfet_01v8 | 2/20, 20/0.5 | one VBN unit of gs_bias with its cascode, 1 uA |
| xin_ref, xin_sense | nfet_01v8 | 8/1 | pair in weak inversion, gates VTH and SENSE |
| xmirror_diode, xmirror_out | pfet_01v8_lvt | 2/8 | mirror, long for matching and leakage |
| xinv1_n, xinv1_p | nfet_01v8, pfet_01v8_lvt | 0.42/2 | first inverter, small load on the OTA output |
| xopen_n1, xopen_n2, xopen_p1, xopen_p2 | nfet_01v8, pfet_01v8_lvt | 0.42/1, 0.42/2 | NOR of the inverted output and the inverted EN_D, drives OPEN |
| xen_n, xen_p | nfet_01v8, pfet_01v8_lvt | 0.42/1 | inverts EN_D for the NOR |
| xclamp_out | nfet_01v8 | 0.42/1 | OTA output to VSS while EN_I is low |
| xclamp_mirror | pfet_01v8_lvt | 0.42/4 | mirror gate to VDD while EN_I is low |
| xdiode_n, xdiode_p | nfet_01v8, pfet_01v8_lvt | 0.42/0.5, 0.42/0.35 | transmission gate in the diode connection, open while EN_I is low |

The tail must stay the same device as the VBN unit of gs_bias (its `* VBN unit:` comment), or its current scales with the ratio of W/L. At the trip the tail carries 0.99 uA at every corner, with 0.26 V or more on its drain.

The first inverter draws at most 0.75 nA (ff_hot) while the OTA output is low. While the output crosses mid-rail it draws a short pulse of up to 3.5 uA (ff_hot). OPEN rises from 0.18 V to 1.44 V in 31 to 60 ns into 50 fF. These figures come from the comp bench at samples 0 with the device currents saved.

## Power-down and wake

In power-down the OTA output is clamped to VSS and the mirror gate to VDD, and the diode connection is open. VBN is held at VSS by gs_bias, so the tail is off. The transmission gate in the diode connection leaves the SENSE side with no drain path. Without it the pair conducts from the mirror clamp into the output clamp (see the note on the wake glitch).

The clamps release with EN_I, so the OTA comes up with VBN. OPEN is held low by the NOR until EN_D rises, after VTH has settled. The clamps were first released by EN_D. The tail node then rose from VSS under a settled VBN and lifted VBN by 5 mV, which moved the excitation by 1.5 % and cost about 2 us of the 10 uA wake-up at 60 kOhm (see "SENSE overshoot at wake in the 100 uA range").

The largest leak left in power-down is the mirror output device, which has the whole supply across it.

## Bench

The comp bench wakes gs_bias and gs_comp on the bench reference with EN at 10 us. SENSE is held at 0.75 V, then ramped at 1 mV/us up to 1.05 V and back, through 1 kOhm with 5 pF on the pad. OPEN is loaded with 50 fF. The run fails with no figure if OPEN never rises or never falls, or if EN_D is not up before the ramp.

| Figure | Meaning |
|---|---|
| vth_v | SENSE where OPEN rises through VDD/2 |
| offset_mv | vth_v minus V(VTH) at the same instant |
| hyst_mv | rising trip minus falling trip |
| vref_v | V(VTH) at the rising trip |
| i_en_ua | gs_comp supply current with EN_D up and SENSE at 0.75 V |
| i_pd_na | gs_comp supply current with EN low |
| open_wake_v | highest V(OPEN) from power-down to the start of the ramp |

The mismatch row now takes vth_v from a DC sweep of SENSE in the comp testbench ("Excitation and comparator rows from the operating point"). The ramp described here runs once per corner as the comp_wake testbench, which prints every figure of this table.

hyst_mv is under 0.9 mV at every corner. The pair has no designed hysteresis, so this bounds the lag that the ramp adds to each trip at about half of it. A ramp at 10 mV/us moved the trip by about 2 mV in a scratch run at tt on a stand-in bias.

## Results

These are `signoff sim signoff/goldcrest.toml comp --samples 0` runs on the schematics, with the clamps on EN_I and OPEN gated by EN_D. The fs_hot row at 1.98 V used `--at vdd=1.98`.

| Corner | vth_v (V) | vref_v (V) | offset_mv | hyst_mv | i_en_ua | i_pd_na | open_wake_v (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.9040 | 0.9054 | -1.35 | 0.74 | 0.895 | 0.016 | 1.8 |
| ss_cold | 0.9405 | 0.9400 | 0.51 | 0.68 | 0.821 | 0.010 | 1.9 |
| ff_hot | 0.8663 | 0.8693 | -3.07 | 0.79 | 0.938 | 0.557 | 2.2 |
| fs_hot | 0.9427 | 0.9441 | -1.45 | 0.81 | 0.878 | 1.48 | 2.7 |
| sf_cold | 0.8680 | 0.8676 | 0.39 | 0.64 | 0.913 | 0.010 | 2.1 |
| fs_hot, 1.98 V | 0.9432 | 0.9461 | -2.86 | 0.84 | 0.885 | 1.52 | 3.3 |

With the earlier release on EN_D, open_wake_v stayed below 0.1 mV. It is now a few mV, the coupling into OPEN while the OTA settles behind the NOR, far below the inverter thresholds.

The open_threshold row was run with `--samples 30` at every corner, before the clamps moved to EN_I, which leaves the OTA and its trip point unchanged (compare the tables above). The bounds are mean minus and plus 3 sigma.

| Corner | vth_v mean (V) | vth_v bounds (V) | offset_mv mean | offset_mv sigma |
|---|---|---|---|---|
| tt | 0.9031 | 0.8939 to 0.9123 | -1.38 | 1.56 |
| ss_cold | 0.9404 | 0.9304 to 0.9504 | 0.50 | 1.57 |
| ff_hot | 0.8646 | 0.8559 to 0.8733 | -3.11 | 1.56 |
| fs_hot | 0.9419 | 0.9330 to 0.9507 | -1.48 | 1.55 |
| sf_cold | 0.8678 | 0.8580 to 0.8776 | 0.38 | 1.58 |

The threshold follows VTH, whose own sigma is 2.3 to 2.8 mV in these runs. With the clamps on EN_I, 30 samples at fs_hot gave 0.9330 to 0.9521 V and at ff_hot 0.8566 to 0.8757 V (open_threshold, mean minus and plus 3 sigma). One bench run takes about 8 s of ngspice time.

We also ran the bench once at crossings of the corners (samples 0), with `--at vdd=...` or `--at temp=...` on a signoff corner. Every run tripped within 0.8 to 1.0 V with open_wake_v under 0.2 mV.

| Corner and change | vth_v (V) | offset_mv | i_pd_na |
|---|---|---|---|
| ff_hot at 1.62 V | 0.8661 | -1.63 | 0.49 |
| ss_cold at 1.98 V | 0.9401 | -1.10 | 0.013 |
| fs_hot at -40 C | 0.9492 | -0.32 | 0.013 |
| ff_hot at -40 C | 0.8756 | -2.04 | 0.015 |
| ss_cold at 85 C | 0.9366 | -0.57 | 0.061 |
| sf_cold at 85 C | 0.8597 | -0.78 | 0.086 |

After the clamps moved to EN_I we repeated two of these (samples 0). sf_cold at 85 C, the case of the wake glitch, gave vth_v = 0.8594 V, i_pd_na = 0.086 and open_wake_v = 2.7 mV. fs_hot at -40 C gave vth_v = 0.9489 V, i_pd_na = 0.013 and open_wake_v = 1.6 mV.

The trip was not checked at SENSE ramps other than 1 mV/us on the committed bench.
