# Overshoot at 5 pF after x was halved

With V_PR in the loop and x = 2 (four M11 and four M12 units a side), the rising overshoot of a 0.1 to 0.6 V step into 5 pF rose from 67.5 mV to 93.3 mV at fs_hot (slew_load, samples 0, schematic), close to the 100 mV of the overshoot_rise_5p row. The edge damping capacitor CD2 turns A2 back through M12 on a rising edge, and M12 now has half its former width.

CD2 sets the trade between this overshoot and the rising slew into 20 pF, which is weakest at ss_cold. We stepped its side and chose 6.8 um, which restored about the balance of the first release. Since the R_PR bypass of "gs_buf limit cycle after a wake into 5 pF" CD2 acts on the M12 gates at once, and it is 6.4 um.

| CD2 side | overshoot_rise_5p, fs_hot | slew_rise, ss_cold | slew_rise, sf_cold |
|---|---|---|---|
| 6.5 um (first release) | 93.3 mV | 2.64 V/us | 2.83 V/us |
| 6.8 um (chosen) | 75.4 mV | 2.45 V/us | 2.68 V/us |
| 7 um | 64.0 mV | 2.33 V/us | 2.58 V/us |
| 8 um | 18.1 mV | 1.86 V/us | not run |
| 9 um | 10.2 mV | 1.55 V/us | not run |

The first release gave 67.5 mV and 2.50 V/us at the same points. The layout adds capacitance on D2, so the extracted buffer must confirm both rows once it is redrawn.

A second failure on the way: pull and PN devices of 0.42/20 stopped the operating point at ss_cold ("timestep too small" in buf_op), while 0.42/15 converges at every corner. The PN devices are 0.42/15.
