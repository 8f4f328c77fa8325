# model_wake after the floating source

The model testbench was run on the schematic at commit 4f27155 (`signoff sim signoff/goldcrest.toml model --corner C --samples 0 --schematic`). It misses at two points, and the design is not finished until both are met.

| Corner, range | First release (67a20ad) | With V_PR (4f27155) |
|---|---|---|
| tt, 10 uA | 4.66 % | 8.08 % (from the run log; signoff reports the row as not measured because the 100 uA run failed) |
| tt, 100 uA | met | no figure: the turn-on fit of tools/model_fit.py stops at its evaluation limit |
| ss_cold, 10 uA | 8.46 % | 25.6 % (limit 15 %) |
| ff_hot, 10 uA | not run | 4.09 % |
| fs_hot, 10 uA | not run | 6.64 % |
| sf_cold, 10 uA | not run | 6.85 % |

At ss_cold the transistor wake at 5 kOhm in the 10 uA range slowed from 3.82 us to 4.45 us (wake, samples 0), while at 60 kOhm it became faster (4.92 us to 4.23 us). The model has no term for the start of V_PR. We expect the cause to be the slow charge of PN and PP at ss_cold, where 120 nA charges the gates of seven 0.42/15 units on PN and 240 nA the three 0.42/20 units on PP. Smaller units there trade against the pull and push matching (buffer_error) and the noise, and a start current would have to be released by a timer. Neither was tried.

At tt in the 100 uA range the held-SENSE turn-on of the excitation moved by about 3 ns at each settling level, and the least-squares fit that worked on the first release stopped at its evaluation limit on the new waveform. The fit was not changed.

## Resolution

Both misses are closed. The model now adds an offset that moves with time since EN, taken from a buf_wake testbench that the model testbench runs at the same corner ("Channel model", section "Offset of the floating source at wake"), and the turn-on fit converged at every corner. The start of V_PR itself was made faster by a kick from EN_I ("Start of V_PR at wake"), which the model follows with a loop speed table over the time since EN ("Channel model", section "Loop speed during the wake"). The figures of the whole run are in the README.
