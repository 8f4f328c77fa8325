# gs_buf power-down leakage through the tail

With VBT pulled to VDD the tail was expected to be off. The buf_op bench at fs_hot and 1.98 V (`--at vdd=1.98`) gave 162 nA for the buffer alone, against our share of about 50 nA. Probing the devices showed about 22 nA in each of the six MT units. The pfet_01v8_lvt units still conduct at zero V_SG at fast PMOS and 85 C, and the current flows through the pair (INN is held at VSS through OUT) into the clamped drain nodes. M4 added 27 nA.

A series pfet_01v8_lvt switch (MTS, gate EN_N) was placed between MT and the pair. A first switch of 4/0.35 only brought the total to 105 nA, because a wide lvt device at zero V_SG leaks almost as much as the units above it. The final switch is 2/1, half a tail unit. The stack then leaks about 14 nA, which is the 43 nA total less M4 and the bleed PMOS. Its drop in normal operation is 18 mV at sf_cold with INP at 0.6 V (scratch operating point), and buferr at sf_cold and 0.6 V moved by less than 0.01 mV.

| Run (buf_op, EN low) | fs_hot, 1.62 V | fs_hot, 1.98 V |
|---|---|---|
| no tail switch | 149 nA | 162 nA |
| 4/0.35 switch | 103 nA | 105 nA |
| 2/1 switch (final) | 40 nA | 43 nA |

M4, with the full supply across it, is now the largest part. It is 3 x 8/2, set by the output mirror accuracy, so we left it. The total is still 3 nA above the 40 nA we aimed for at this corner.
