# Excitation and comparator rows from the operating point

The exc_10u, exc_100u and open_threshold rows run 30 mismatch samples at every corner, 750 runs in all. Each run used to be a transient from power-down, although neither gs_exc nor gs_comp holds state: the excitation error was the mean over 36 to 40 us of a 40 us wake-up, and the trip point came from a 630 us SENSE ramp. These runs took about 60 % of the CPU time of CI.

Both testbenches now hold EN at VDD and start from the enabled operating point. The EN_D ramp capacitor is open at DC, so EN_D sits high, the range cells are joined to SENSE and the comparator's output gate is released.

- exc solves one operating point and prints err_pct, with i_exc_ua and i_ref_ua. It stops with an error if EN_D is below VDD/2 or either current is not positive.
- comp sweeps SENSE with a DC sweep and takes vth_v where OPEN crosses VDD/2, rising. The sweep runs from 0.55 to 1.25 V in 20 mV steps, then over 40 mV about the crossing in 1 mV steps, then over 2 mV in 50 uV steps. It also prints offset_mv and vref_v (VTH at the trip) and i_en_ua (gs_comp at SENSE 0.75 V, as before). Every sweep checks its length, and the first its end point.

The transients are kept whole as single-run testbenches, run once at each corner and printing all that they printed before:

| Testbench | Runs | Figures |
|---|---|---|
| exc_wake | both ranges, SENSE at 0 and 0.6 V | t_vbp_us, t_exc_us, i_pd_na, copy_margin_mv, err_pct |
| comp_wake | one | vth_v, offset_mv, hyst_mv, vref_v, i_en_ua, i_pd_na, open_wake_v |

Reported rows (exc_settle_10u, exc_settle_100u, vbp_settle, exc_copy_margin, exc_pd_current, comp_pd_current, comp_open_wake, comp_hysteresis) put them in the table at every corner. The design notes of gs_exc and gs_comp name the figures of these two testbenches as exc and comp, their earlier names.

## Operating point check

ngspice falls back to a transient from zero (optran) when gmin and source stepping both fail, and reports the end of that transient as the operating point with no error. Both testbenches deselect the fallback with a step of 0 (`optran 1 1 1 0 1u 0` in exc, `optran 0 1 1 0 1u 0` in comp), preset their results and stop when the operating point or the sweep left them unset. We checked both ways on the exc deck at tt: with only plain Newton allowed and the fallback deselected, the run stopped with "exc: no operating point"; with the fallback left on, it printed err_pct = 0.1949 and no error. The comp deck, with the same settings, stopped with "comp: sweep stopped after 0 points".

## Plain Newton fails in gs_bias

Every DC solution of a testbench that holds gs_bias needs gmin stepping. Plain Newton does not converge even from the previous point of a sweep, also with 1000 iterations, and the last iterations swing the VTH branch (node uth reached about 105 V). With xrth taken out of a scratch copy, plain Newton converged, and an ideal 50 kOhm resistor in its place did not help. Each sweep point then costs a failed plain Newton and a gmin stepping, about 20 ms at tt for the comparator testbench. The comp and buferr_sweep decks skip plain Newton (first argument of optran 0), which halves the iterations and gives the same figures to the last printed digit. A first trial with itl2=5 as well never finished and was stopped after 12 minutes.

## Results

Before at 67a20ad (transients), after at 6291409, tt, samples 0:

| Figure | Before | After |
|---|---|---|
| exc err_pct, 10 uA, 0 V | 0.19753 | 0.19752 |
| exc err_pct, 10 uA, 0.6 V | 0.11956 | 0.11959 |
| exc err_pct, 100 uA, 0 V | 0.19663 | 0.19665 |
| exc err_pct, 100 uA, 0.6 V | 0.11596 | 0.11595 |
| comp vth_v | 0.90403 | 0.90368 |
| comp offset_mv | -1.3478 | -1.6424 |
| comp vref_v | 0.90538 | 0.90532 |
| comp i_en_ua | 0.8953 | 0.89531 |

exc_wake and comp_wake print exactly the figures of the earlier exc and comp at tt. The DC trip sits 0.35 mV below the rising trip of the ramp, about half its 0.74 mV hysteresis, which is the lag of the OTA on a 1 mV/us ramp. vref_v moves by as much, because the ramp bench took VTH at the later time.

With `--samples 30`, exc_10u read -2.47 % at sf_cold (|mean| + 3 sigma, SENSE at 0.6 V), and open_threshold read 0.9326 to 0.9518 V at fs_hot and 0.8563 to 0.8753 V at ff_hot (mean minus and plus 3 sigma). The ramp testbench gave 0.9330 to 0.9521 V and 0.8566 to 0.8757 V at those corners (gs_comp design note).
