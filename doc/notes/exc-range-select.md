# Range select of gs_exc

In the 100 uA range the 90 range cells reach SENSE through the steering switch (nfet_01v8 W=20, L=0.5, gate out_sel). out_sel is the inverse of outb, a NAND of RANGE and EN_D, so the switch closes when EN_D rises. While the channel is enabled and the switch is open, two series nfet_01v8 (W=10, L=0.5) clamp range_out to VSS. The first has EN_I on its gate. The second is now released by dump_en, an inverter on out_sel, so the clamp lets go only after the switch conducts (make before break).

| Node | Driven by | Power-down | Enabled, 10 uA range | Enabled, 100 uA range, EN_D low | Enabled, 100 uA range, EN_D high |
|---|---|---|---|---|---|
| outb | NAND(RANGE, EN_D) | VDD | VDD | VDD | VSS |
| out_sel | inverter on outb | VSS | VSS | VSS | VDD |
| dump_en | inverter on out_sel | VDD | VDD | VDD | VSS |
| range_out clamp | EN_I and dump_en | open | on | on | open |

The release inverter has a weak NMOS (W=0.42, L=2) and a strong pfet_01v8_lvt (W=2, L=0.5), so it trips with out_sel well above the threshold of the steering switch. Switch and clamp then conduct together for a short time (16.5 ns from out_sel at 0.5 V to dump_en at VDD/2, ss_cold), which only pulls SENSE down for that time.

## Cause

The clamp's second NMOS used to take outb on its gate. When EN_D rose, outb fell within a few ns and turned the clamp off, while the weak pfet_01v8_lvt (W=0.42, L=4) of the out_sel inverter was still charging the gate of the W=20 switch. For those ns range_out floated under the full current of the range cells (about 0.9 pF of cascode drains and wire by our estimate), and the charge went into SENSE when the switch closed.

While EN_D came at three times the VTH filter, VBP was still well short of its level in the 100 uA range when EN_D rose, and SENSE was still below its final value, so the gap showed only as a current peak of 123 to 151 uA. With the EN_D ramp at five times (commit d82785c, needed for en_pulse_restart, see "EN pulses and the restart of gs_bias"), the cells carried nearly their full current at the switch and SENSE overshot by up to 41.4 mV against a limit of 5 mV.

## Fix and results

We drove the clamp's second NMOS from an inverter on out_sel (commit 06e7c22). No port of gs_exc changed. Wake testbench, samples 0, with range_out, out_sel and dump_en saved, ss_cold, 100 uA range, 500 Ohm:

| gs_exc | EN_D ramp | SENSE overshoot (mV) | Excitation peak (uA) | range_out peak after EN_D (V) |
|---|---|---|---|---|
| break before make (59b89cd) | 3x | 0.00 | 126.4 | 0.241 |
| break before make (59b89cd) | 5x | 41.2 | 271.3 | 0.557 |
| make before break (06e7c22) | 3x | 0.00 | 99.6 | 0.029 |
| make before break (06e7c22) | 5x | 0.00 | 99.8 | 0.051 |

With make before break, range_out follows SENSE once the switch conducts, so its peak after EN_D is the level of SENSE at that time.

Wake testbench, 100 uA range, samples 0. The overshoot is 0 (under 0.001 mV) in every case. Before is commit 59b89cd (break before make, three-times ramp), after is commit 06e7c22 (make before break, five-times ramp).

| Corner | Peak at 500 Ohm, before (uA) | Peak at 500 Ohm, after (uA) | Peak at 6 kOhm, before (uA) | Peak at 6 kOhm, after (uA) | t_wake_us at 500 Ohm, after | t_wake_us at 6 kOhm, after |
|---|---|---|---|---|---|---|
| tt | 123.1 | 100.3 | 100.9 | 100.2 | 8.61 | 11.09 |
| ss_cold | 127.8 | 99.8 | 108.3 | 99.6 | 7.39 | 9.23 |
| ff_hot | 133.4 | 100.8 | 110.8 | 100.7 | 9.71 | 13.38 |
| fs_hot | 150.7 | 100.2 | 126.4 | 100.1 | 12.61 | 17.84 |
| sf_cold | 99.7 | 99.6 | 99.6 | 99.8 | 6.69 | 8.26 |

The wake-up times moved by at most 0.03 us against commit 59b89cd. The peak is now the final current, so wake_exc_peak_100u reads about 100 uA.

Further runs at commit 06e7c22, samples 0 unless stated:

| Testbench | Corner and conditions | Result |
|---|---|---|
| wake | all five, 10 uA range, 5 kOhm and 60 kOhm | wake_10u 4.75 us at worst (fs_hot, 5 kOhm), overshoot at most 1.10 mV (sf_cold, 60 kOhm), both as at commit 59b89cd within 0.01 |
| exc_wake | all five, both ranges, SENSE at 0 and 0.6 V | t_exc_us within 0.13 us (ss_cold, 100 uA range) and i_pd_na within 0.002 nA of commit 59b89cd |
| pd | fs_hot, 1.98 V | 59.01 nA (10 uA range), 56.57 nA (100 uA range), unchanged |
| function | tt, fs_hot | func_ok 1, p_open_uw 20.01 and 18.26 |
| exc, 30 samples | tt, sf_cold, both ranges, SENSE at 0 and 0.6 V | mean + 3 sigma at most 1.94 % at tt, 2.53 % at sf_cold (10 uA range, 0.6 V) |
| exc_sweep | ss_cold, fs_hot | compliance 1.218 and 1.084 V (10 uA), 0.706 and 0.735 V (100 uA) |

In power-down the release inverter has out_sel at VSS, so only its NMOS is off, and the pd testbench saw no change. In the 100 uA range its pfet_01v8_lvt is off with VDD across it while the channel is enabled, which does not count against power_enabled.

## Not covered

The wake testbench was not run with mismatch, and the time between the switch and the clamp release was measured at ss_cold only.
