# V_PR lost at fs_hot through its power-down clamps

The first cut of the floating source gave V_PR of 26 mV at tt but only 8.5 mV at fs_hot (buf_op, samples 0, schematic), and V_DS7 fell to 24 mV (0.79 Vt). The PTAT node PS sat at 42 mV instead of the 64 mV that the 1:4 density ratio gives at 85 C.

The clamps that pull PX and PP to VDD in power-down were minimum-size pfet_01v8_lvt devices (0.5/0.5). At fast PMOS and 85 C they leak with zero V_SG. The leakage into PX adds to the feed of MB, which lowers the PS voltage, and the leakage into PP takes over part of the PD diode current, which lowers every push copy. A longer MF (0.42/12) alone did not change the result.

Both clamps are now 0.42/4, as the EN_I pull-up in gs_bias is for the same reason. V_PR at fs_hot rose to 30 mV and V_DS7 to 1.64 Vt at that netlist.

| Run (buf_op, fs_hot) | V_PR | V_DS7 | V_DS7/Vt |
|---|---|---|---|
| 0.5/0.5 clamps on PX and PP | 8.5 mV | 24.4 mV | 0.79 |
| 0.5/0.5 clamps, MF 0.42/12 | 6.7 mV | 22.9 mV | 0.74 |
| 0.42/4 clamps | 30.0 mV | 50.7 mV | 1.64 |
