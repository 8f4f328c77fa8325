# gs_buf design

gs_buf is the class-AB NL-NCM unity-gain buffer that drives OUT from SENSE. It is the OTA of "Power-Efficient Single-Stage Class-AB OTA Based on Non-Linear Nested Current Mirrors" (Beloso-Legarra, de la Cruz-Blas and Lopez-Martin, Fig. 2), rebuilt with a PMOS input pair and an NMOS mirror. All devices are in spice/gs_buf.spice, and the sizes and their reasons are in "gs_buf hand calculation".

## Ports

| Port | Direction | Enabled | Power-down (EN low) |
|---|---|---|---|
| VBT | input | tail gate line from gs_bias, 0.5 uA per W=4 L=1 unit | VDD |
| EN_I | input | VDD | VSS |
| EN_N | input | VSS | VDD |
| INP | input | SENSE, non-inverting | driven by the channel |
| INN | input | tied to OUT in the channel | follows OUT |
| OUT | output | INP plus the buffer error | clamped to VSS |

## Circuit

- The tail is six VBT units (MT) in series with a 2/1 switch (MTS) that EN_N opens in power-down.
- The split pair M1A, M1B (gate INP) and M2A, M2B (gate INN) is 6:3 units of 2.2/4.45 with the n-well at VDD. It runs in moderate inversion, with gm/ID of 13.4 at tt and 8.5 to 17.2 over the corners ("gs_buf input pair inversion level").
- Left half: M1A feeds node A1 (gates of M7 and M5). M2B feeds the M9B diode at D1. M9A sinks its copy from A1 through M11A (source C1), and M11B stacks on M7, whose drain is B1. V_DS7 is therefore V(B1). The right half is the same with M2A, M1B, M10, M12 and M8, and nodes A2, D2, C2 and B2.
- The gates of M11A and M11B (G1) sit V_PR above D1, across a 115 kOhm res_high_po R_PR that carries a pushed and pulled current of about 240 nA, 0.8 of it PTAT from a cell fed by VBT. The right half has the same source between D2 and G2. With V_PR in the loop x is 2 (four M11A and four M11B units against two M7 units), and V_DS7 stays near 1.6 thermal voltages at every corner ("gs_buf floating source V_PR"). A 0.3 pF MIM across each R_PR (CB1, CB2) makes the gates follow D1 and D2 at once, so that V_PR stays fixed through a large-signal swing ("gs_buf limit cycle after a wake into 5 pF").
- M5 sinks from OUT. M6 drives the M3 diode at node G34 through the cascode MC6, and M4 mirrors it into OUT. The gate of MC6 is CS, so its source E6 follows OUT and M6 works at about the drain voltage of M5 ("gs_buf buffer error, second attempt").
- A diode-connected 0.84/4.5 NMOS on A2 sets a ceiling on the A2 swing after a rising step ("gs_buf limit cycle after large steps"). A1 has none, because the fall slew at fs_hot needs the whole A1 swing.
- Two cap_mim_m3_1 capacitors couple OUT into D2 (about 82 fF) and into C1 (about 167 fF), with their bottom plates on OUT. They turn node A back in proportion to the output slew and keep the overshoot of a large step into 5 pF under 100 mV ("gs_buf overshoot on large steps at light load").
- Two 0.42/4 sinks take about 36 nA from A1 and A2. They keep node A from floating high when INP wakes near VDD ("gs_buf supply current with an open sensor at wake-up").
- The schematic carries no wire estimates. The drawn layout supplies the wiring capacitance, and node A has a budget of 70 fF for it.

In power-down EN_N turns on NMOS clamps from A1, A2, D1, D2, OUT, CS (the MC6 gate), the bleed gate and the two NMOS lines of V_PR to VSS, and EN_I turns on PMOS clamps from G34 and the two PMOS lines of V_PR to VDD. With VBT at VDD and MTS off, the tail carries only leakage.

## Benches

| Bench | Figures | Conditions |
|---|---|---|
| buferr | err_mv (OUT minus the source value, mean of 12 to 16 us of a run that starts in power-down) | vin |
| pm | pm_deg, loop_gain_db, ugf_mhz (loop opened at INN with 1 TH and 1 TF) | vin, cload |
| slew | sr_rise_v_us, sr_fall_v_us (20 to 80 %), overshoot_rise_mv, overshoot_fall_mv (from the settled level) | 0.1 to 0.6 V step through 1 kOhm, and back |
| buf_op | vds7_mv, vds7_vt, vpr_mv, vds8_mv, va1_v, i_buf_ua (enabled), i_buf_pd_na (EN low) | INP at 0.3 V |
| pair | gmid_m1a, gmid_m2b, unit currents, V_SG and V_SD, from replica units biased at the nets of the pair | vin |
| buferr_sweep | err_high_mv, err_low_mv, err_worst_mv, vin_worst_v over a DC sweep from 0.05 to 0.6 V | none |
| slew_load | the slew figures, settle_error_mv and ripple_mv | cload |

The slew and slew_load benches fail a run in which OUT has not settled within 20 mV, or still moves by more than 2 mV, in the last 0.9 us before each edge and at the end, so a limit cycle gives no figure. The pair bench reads each unit through a replica in the testbench, because the devices of an extracted gs_buf cannot be probed by name, and its replica size must follow the pair unit. Results are in "gs_buf results on the schematic".
