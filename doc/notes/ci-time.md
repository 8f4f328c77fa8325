# CI time

CI runs `make test`: pytest, the gs_buf GDS, `signoff run` on signoff/goldcrest.toml and signoff/gs_buf.toml, and signoff/pending. At 67a20ad it took 23.6 to 26 minutes on 8 cores, about 10,000 CPU seconds, nearly all of it in ngspice. The target is under 12 minutes on 8 cores, and under CI's 120-minute limit on 2 cores once gs_exc, gs_bias and gs_comp are drawn.

## Where the time goes

Each testbench was run once at tt with `signoff sim ... --samples 0`, and each ngspice run was timed (user CPU seconds). The count of runs is what `signoff run` makes: every row's corners, `at` combinations and samples, with rows on one testbench sharing runs, and each fault rerunning its row at every corner. Where a testbench has several `at` points, the time is their mean. The model runs were timed once at 67a20ad (10 uA) and once after the changes (both ranges), and the other entries of the model column are estimates from those.

The machine was shared while these runs were made, and repeated runs of an unchanged testbench read up to 80 % apart. Unchanged testbenches therefore carry their 67a20ad time in both columns. Other corners run up to about 60 % slower than tt (buffer error before the change: 2.7 s at tt, 4.3 s at ff_hot and fs_hot, 3.6 s on average over the five corners), so the totals understate the time of every corner by up to a third.

| Testbench | Runs | s per run, 67a20ad | s per run, now | CPU s, 67a20ad | CPU s, now |
|---|---|---|---|---|---|
| exc | 600 | 6.16 | 0.62 | 3696 | 372 |
| exc_wake (new) | 20 | | 6.16 | | 123 |
| comp | 150 | 9.23 | 2.23 | 1384 | 334 |
| comp_wake (new) | 5 | | 9.23 | | 46 |
| buferr | 450 | 2.76 | 1.14 | 1242 | 513 |
| buferr_sweep | 60 | 15.81 | 12.10 | 949 | 726 |
| exc_sweep | 10 | 34.8 | 17.7 | 348 | 177 |
| wake | 20 | 10.32 | 10.6 | 206 | 212 |
| wake, fault buffer_enable_swapped | 10 | 8.73 | 9.0 | 87 | 90 |
| model, 10 uA | 5 | 44.5 | 42 | 222 | 210 |
| model, 100 uA | 5 | 65 | 62 | 325 | 310 |
| function | 5 | 82.84 | same | 414 | 414 |
| pd | 20 | 7.52 | same | 150 | 150 |
| slew_load | 10 | 10.32 | same | 103 | 103 |
| slew and its fault vbt_diode_doubled | 10 | 8.54 | same | 85 | 85 |
| fom | 5 | 14.12 | same | 71 | 71 |
| pm, both configurations | 60 | 0.48 | same | 29 | 29 |
| buf_op, noise, bias, pair, power, psrr | 36 | | same | 64 | 64 |
| Total | | | | 9376 | 4030 |

The simulations made about 9,400 of the 10,000 CPU seconds of the earlier CI, so the rest (pytest, the GDS, extraction, DRC, LVS and the gs_buf fault) took about 600. With the same 88 % use of 8 cores as before, CI should now take about 4,600 CPU seconds, or 11 minutes on 8 cores and about 40 minutes on 2. This is an estimate from the table and not a CI run.

## What changed

- exc and comp take their mismatch rows from the enabled operating point and a DC sweep, and their transients moved to exc_wake and comp_wake, run once at each corner (excitation and comparator note).
- buferr ends at 16 us instead of 30 us and caps its steps at 50 ns. It still starts from power-down in every sample, because only a transient caught an earlier sample's limit cycle. The mean of OUT over 9 to 12 us was within 1.2 uV of its mean over 26 to 30 us at every corner and input, fs_hot at 0.05 V being the slowest, and over 11 to 14 us within 0.1 uV. err_mv read the same to the last printed digit at every corner and input and in four samples each at fs_hot and ss_cold with the input at 0.6 V, with either step cap. With `--samples 30` at fs_hot and 0.6 V, buffer_error read -11.1113 mV both with the earlier testbench (67a20ad) and with this one (d5d158b). The window now also gives ripple_mv, and a run whose OUT moves by more than 1 mV over 12 to 16 us prints no err_mv, so buffer_error fails for want of a figure. A scratch copy with a 1 mV, 200 kHz sine on the input read ripple_mv = 1.72 and printed no err_mv.
- buferr_sweep, exc_sweep and comp skip plain Newton before gmin stepping, because plain Newton failed at every DC point. We took gs_bias for the cause at the time; the real cause is in "Warm-started DC sweeps" below. Skipping it halved their iterations and left every figure unchanged at tt (buferr_sweep also at fs_hot).

No row, corner, sample count or limit was changed. The stretch rows keep every corner, and fom and exc_sweep at fewer corners would save about 130 CPU seconds.

## Measured

The whole of CI on a clean clone of commit eb594a3 (empty HOME, 8 cores) took 14.1 minutes, with 97.5 minutes of user CPU time. signoff/goldcrest.toml took 758 s for its rows and 48 s for its faults. That is above the estimate, because the floating source V_PR added devices to every testbench that holds gs_buf, the buffer is now extracted with 115 devices, and the model testbench runs two buf_wake testbenches more at each corner and range. CI therefore misses the 12 minutes aimed at for this release. At the same CPU time a 2-core machine would need about 50 minutes, inside CI's limit of 120 minutes but with less room for the three drawn blocks still to come. The next savings are the buffer-error sweep (60 runs of about 12 s, most of it gmin stepping in gs_bias) and the reported datasheet rows at every corner.

## Warm-started DC sweeps

Nearly all the time of buferr_sweep, exc_sweep and comp went into gmin stepping, and the cause lay in how ngspice was run rather than in gs_bias. signoff runs ngspice with ngbehavior=hsa, and in HSPICE compatibility ngspice solves every point of a DC sweep from the initial junction voltages, as if it were a new operating point. A cold start of these testbenches fails plain Newton, so every point needed gmin stepping. Without the flags, ngspice starts each point from the one before, and a sweep needs gmin stepping only at its first point and at the odd point where the warm start fails.

The three testbenches now clear the compatibility flags just before their sweeps and restore them afterwards. The netlist is still read under the flags, because they change how it is read (the same run.sp read without them gives err_worst_mv = -3.61 in place of 3.71). ngspice applies a changed ngbehavior only when it next reads a file, so the decks source the empty command script benches/compat.ngs after each change. A warm-started point stops at the first iterate within reltol. At the 1e-4 of [spice] that left the buffer error up to 6.7 uV and the 10 uA compliance voltage 0.15 mV away from the cold-started results, so the sweeps run at reltol = 1e-6. A cold-started sweep at 1e-4 and a warm-started one at 1e-7 agreed within 2.5 nV at every input (tt, sample 2), so we take the earlier figures as the reference. A point that fails still stops the sweep, and the run then prints no figure and exits 1. We checked this with a scratch element that has no solution beyond a set sweep value, in each of the three testbenches.

We ran the testbenches of 9e06893 and of 478fc1b, both on the circuits of 9e06893, at tt and fs_hot. buferr_sweep and comp ran at the nominal (the run.sp of sample 1 with MC_MM_SWITCH=0) and with samples 1 to 4. exc_sweep ran in both ranges at the nominal, and also with samples 1 to 4 for the figure comparison. Every run was timed outside signoff with the same .spiceinit, in user CPU seconds and two at a time.

| Testbench | Corner | Runs timed | s per run, 9e06893 | s per run, 478fc1b |
|---|---|---|---|---|
| buferr_sweep | tt | 5 | 30.8 | 1.35 |
| buferr_sweep | fs_hot | 5 | 18.1 | 0.96 |
| comp | tt | 5 | 3.98 | 0.37 |
| comp | fs_hot | 5 | 2.22 | 0.43 |
| exc_sweep, 10 uA | tt | 1 | 38.7 | 0.93 |
| exc_sweep, 100 uA | tt | 1 | 24.0 | 1.00 |
| exc_sweep, 10 uA | fs_hot | 1 | 20.0 | 1.04 |
| exc_sweep, 100 uA | fs_hot | 1 | 17.7 | 1.10 |

The figures were compared run by run:

- buferr_sweep moved err_high_mv, err_low_mv and err_worst_mv by at most 20 nV and the written err vector by at most 61 nV, in all 10 runs.
- exc_sweep printed the same i_sense_0v3_ua and v_compliance_v to the last digit in all 20 runs. The written current moved by at most 24 pA, and the compliance voltage interpolated from the written vectors by at most 0.29 uV.
- comp printed the same vth_v, offset_mv, vref_v and intermediate crossings to the last digit in all 10 runs, and i_en_ua moved by 1 pA in one of them.

These old times are higher than those of the table above, so the ratios are the better guide. At these times the 60 runs of buferr_sweep take about 70 CPU seconds instead of about 1,470. From the tt and fs_hot times we estimate comp's 150 runs at about 60 instead of 470 and exc_sweep's 10 runs at about 10 instead of 250.

The first whole CI run with these decks (commit 07fd503) left exc_compliance_10u unmeasured at ss_cold and sf_cold. The sweep's first point is still a cold start, and at reltol = 1e-6 its gmin and source stepping failed there, so the run printed no figure and the reported row read "not measured" while CI passed. exc_sweep now runs at 1e-5. `signoff sim signoff/goldcrest.toml exc_sweep` at the five corners then gave the same figures as the cold-started deck of 9e06893 to the last printed digit in both ranges (1.21854 and 1.22604 V at ss_cold and sf_cold in the 10 uA range, checked against that deck in the CI run's folders). buferr_sweep and comp stay at 1e-6, where every run of that CI read a figure.

That CI run took 8.9 minutes on 8 cores on a clean clone with an empty HOME, against 14.1 minutes for eb594a3. signoff/goldcrest.toml took 451 s for its rows and 47 s for its faults.

The start kick of V_PR came back with a loop speed table in the model, whose two buf_speed runs at each corner and range add about 20 runs of a few seconds. The whole of CI on a clean clone of 2c1424c (empty HOME, 8 cores) then took 9.2 minutes, with 461 s for the rows of signoff/goldcrest.toml and 51 s for its faults. With the eb594a3 run's ratio of CPU time to wall time (97.5 to 14.1 minutes), a 2-core machine would need about 32 minutes; this is an estimate, not a run.

A last run on a clean clone of 46fb440, whose changes after 2c1424c are documents, plots, the typical model cards and pending text, took 9.7 minutes with the same table of figures. After the model's two tables were given one macro (commit 037d4b3, the same model waveforms to the last byte), a run on a clean clone of that commit took 9.2 minutes, again with the same table.

The R_PR bypass of gs_buf came with the wake_load rows, 40 runs of 16 or 31 us from power-down. The whole of CI on a clean clone of 9f4b48d took 15.1 minutes on 8 cores, with 759 s for the rows of signoff/goldcrest.toml and 85 s for its faults. On the same machine, a clean clone of 9a11e97, the commit before, took 11.8 minutes (595 s and 65 s), so this machine is slower than the one that ran 037d4b3 in 9.2 minutes. Summed over their runs, the wake_load runs took 230 s, and buferr, wake and function took 191, 174 and 73 s more than in the 9a11e97 run. exc, which holds no gs_buf, also took 108 s more, so part of the difference is the machine. With the eb594a3 ratio of CPU time to wall time, a 2-core machine would need about 50 minutes; this is an estimate, not a run.

## Later blocks

The drawn blocks of the second release each add a configuration with one locked row, and every testbench then simulates their extracted netlists. With their mismatch rows on operating points as here, the rows themselves cost a few hundred CPU seconds each. Extraction adds nodes to every testbench, so we expect the total to grow by a third to a half, to about 6,500 to 7,000 CPU seconds, which is about 15 minutes on 8 cores and about 60 minutes on 2.
