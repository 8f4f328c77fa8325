# lvt leakage of the enable gates

The first gs_bias used pfet_01v8_lvt devices of W=2, L=1 in the enable buffer and the EN_D driver, and W=1, L=1 clamps on VBP and VBT. The bias bench at fs_hot gave 34.5 nA at 1.62 V and 37.5 nA at 1.98 V in power-down, most of it from the two driver PMOS that are off with full VDD across them. An operating point at fs_hot and 1.98 V gave 18 nA for an off pfet_01v8_lvt of W=2, L=1, 172 nA for W=1, L=0.5 and 0.73 nA for W=0.42, L=4.

Every pfet_01v8_lvt that is off in power-down with VDD across it is now W=0.42, L=4. The VBP clamp is the same size, because its leakage while enabled is taken from the 5 uA diode current. The bias bench at fs_hot and 1.98 V now gives 2.6 nA for gs_bias in power-down. Other blocks should treat short lvt devices the same way.
