# Channel model

models/goldcrest_sense.va is a continuous-time Verilog-A model of the whole channel (module gs_channel), and models/goldcrest_sense.spice wraps it as a subcircuit with the channel's own name and pins, so that it drops into any testbench of the transistor channel. OpenVAF compiles it to build/models/goldcrest_sense.osdi (`make`), and ngspice loads it with `osdi`. It uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them but gets them wrong.

## Equations

- A clock node counts microseconds while EN is high and drains within 50 ns when EN falls, so every turn-on restarts at each wake.
- The bias state steps to 1 at t_on and follows a first-order approach with time constant tau_on, limited to sr_on per microsecond. A second state does the same for the 90 range cells from t_ready (EN_D) with tau_range.
- The excitation is the number of cells on times the current sunk at IBIAS, times (1 + exc_error + exc_slope V(SENSE)). Each group of cells has its own compliance knee, because the range cells pass a switch and leave well before the others (exc_sweep testbench).
- The buffer is a transconductor into OUT with a tanh current limit, separate rise and fall limits (sr_rise and sr_fall times c_fit), and a bandwidth that moves from gbw_low at 0.05 V to gbw at 0.3 V on OUT. Its offset and gain error are a line through the buffer error at 0.05 and 0.6 V.
- While the floating source V_PR of gs_buf settles, the buffer offset moves by a few millivolts. A table of 24 knots over the time since EN adds that movement to the offset, interpolated between its values at 0.05 and 0.6 V on SENSE and held at its end values outside the knots.
- The buffer's transconductance is multiplied by a loop speed table over the time since EN (20 knots from 0.75 to 10.25 us), interpolated between its values at 0.05 and 0.6 V like the offset table. It is 1 once V_PR has settled.
- The comparator is a smooth step at v_threshold, held low until t_ready.
- IBIAS sinks the reference only while EN is high, and OUT is clamped to VSS in power-down.
- SENSE couples into the bias line through the comparator, as described below, and carries a pin capacitance c_sense.

## Parameters and where they come from

The model testbench (tools/model_bench.py, bench `model` in signoff/goldcrest.toml) runs these testbenches on the same netlists (gs_buf extracted) at the corner of the run, then fits:

| Parameters | Testbench | How |
|---|---|---|
| t_ready, v_threshold, v_ibias | bias | EN to EN_D, VTH, IBIAS pin |
| exc_error, exc_slope | turn_on | excitation against 10 or 100 times the reference with SENSE held at 0 V, and after a ramp to 0.6 V |
| t_on, tau_on, sr_on, tau_range | turn_on | least squares on the settling times of the held-SENSE current at 0.1 % to 97 % of its final value |
| k_comp, c_sense | turn_on | least squares on the pin current during and after the 0 to 0.6 V ramp |
| sr_rise, sr_fall | slew | 20 to 80 % of a 0.1 to 0.6 V step into 20 pF |
| gbw, gbw_low | pm | closed-loop bandwidth from the loop-gain crossing and the DC loop gain at 20 pF, input at 0.3 and 0.05 V |
| v_offset, gain_error | buferr | OUT minus input at 0.05 and 0.6 V, nominal |
| off_t1 to off_t24, off_low1 to off_low24, off_high1 to off_high24 | buf_wake | OUT minus SENSE less its final value, with SENSE driven at 0.05 and 0.6 V from power-down, led by the model's own bandwidth and reduced to knots |
| spd_low1 to spd_low20, spd_high1 to spd_high20 | buf_speed | one pole fitted to each 10 mV step on SENSE, every 0.5 us from 0.5 us after EN, as a multiple of the settled speed |

The compliance knees, the supply currents (i_quiescent, i_powerdown) and the power-down reset time are typical values and are not refitted at each corner. They do not enter the wake-up.

The testbench then runs the wake testbench twice at each sensor of the wake-up rows (5 and 60 kOhm, or 500 Ohm and 6 kOhm), once with the transistors and once with the model in place of the channel, and prints wake_err_pct, the larger absolute difference in percent of the transistor figure. The fitting and the comparison are in tools/model_fit.py with tests in tests/test_model_fit.py.

## What it took

- **Turn-on from gs_bias and gs_exc alone.** The exc testbench has neither the buffer nor the comparator on the bias lines, and its turn-on came 0.3 to 0.5 us early against the channel's. The turn_on testbench now holds SENSE on the whole channel.
- **SENSE held at 0.6 V from power-down.** That current crept by 0.1 % for about 10 us, which no wake-up shows, because SENSE starts every wake at 0 V. The turn-on is taken with SENSE at 0 V, and the current at 0.6 V after a ramp.
- **Ringing of the held pin current.** Trapezoidal integration left a 0.3 % ripple at ss_cold, and the 0.05 % level could not be found. The turn_on testbench uses gear.
- **60 kOhm came out 20 % slow at tt.** The transistor SENSE rose faster and overshot by 0.4 mV. With the comparator's SENSE input tied to a separate node, the transistor wake-up took 5.82 us against 4.84 us, and the model 5.85 us. As SENSE approaches the trip, the comparator's SENSE-side input forms its channel, lifts the comparator tail, and couples through the tail cascode's gate into VBN, which feeds the excitation's bias. Three couplings were tried before the one kept:
  - a linear coupling of SENSE into the bias line, fitted to the ramp, gave 13.7 % at tt;
  - a linear coupling fitted to a 30 kOhm wake-up came out near zero and missed by 21 %, and a fit of the whole turn-on to that wake-up was ill-conditioned (59 %);
  - the comparator's channel charge, a softplus of SENSE below the trip with its knee and width left free, placed the knee at the edge of the search and missed by up to 19 %.

  The model keeps the softplus with its knee at the trip and its width fixed at 0.1 V, about twice n U_T because the tail follows SENSE by about half, and fits only its gain. Over the five corners and five temperatures at tt the largest difference was then 8.6 %.
- **fs_hot at 5 kOhm came out 17 % fast.** With OUT at 50 mV the output NMOS is in triode, the loop gain falls to 7 dB and the crossing to 0.13 MHz, so OUT lagged SENSE. The model now takes its bandwidth at 0.05 V from the pm testbench as well.
- **Least squares dropped the coupling.** The capacitance column, in farads against a share near 0.1, made the coupling column numerically zero. Found by the known-answer test, and the column is now in pF.

## Offset of the floating source at wake

With the floating source V_PR in gs_buf and the buffer extracted (commit 2960b40), model_wake read 39.3 % at ss_cold and 28.3 % at tt in the 10 uA range. The transistor wake at 5 kOhm took 5.20 us at ss_cold and the model 3.16 us.

The cause is the start of V_PR. A copy of the wake testbench at ss_cold, 5 kOhm, with the internal nodes saved, showed PP held near VDD (1.73 V) until about 3 us after EN and then falling to 0.43 V by 7 us, and PN rising slowly to 0.76 V over the same time. VBT, VBN and VBP were settled within 1 us. The buffer offset follows the loop: OUT minus SENSE drifted from -0.5 to -2.6 mV between 3 and 4.4 us after EN and then swung to +1.5 mV with a time constant near 0.3 us, so OUT left its 0.6 mV band long after SENSE had settled. The first release's model holds a fixed offset and has no such term.

A new block testbench (buf_wake, SENSE driven by a source at 0.05 or 0.6 V from power-down, 20 pF on OUT, gear) reads the same movement: at ss_cold its OUT minus SENSE, less the final value, agreed with the 5 kOhm wake within 0.05 mV from 1.5 us after EN on. The model testbench now runs it at both levels and gives the model a table of the deviation over the time since EN:

- The table starts where both the deviation and its led copy (below) stay within 5 mV, because before that OUT is still slewing and the model's own slew and bandwidth describe it.
- The deviation read on OUT already carries the loop's lag, so it is led by the model's own one-pole time constant (deviation plus 1/(2 pi gbw) times its slope, gbw_low at 0.05 V), then averaged over 50 ns.
- 24 knots are placed one at a time where the table is furthest from either level. The largest difference is printed as offset_table_err_mv (0.01 to 0.19 mV at the five corners).
- OpenVAF has no array parameters, so the knots are 72 scalar parameters, and the table stays out of the figures printed to signoff (it is in the card and parameters.json).

Failures met on the way:

- The table without the phase lead made the model slow at 5 kOhm (5.68 against 5.20 us at ss_cold, 4.89 against 4.42 us at tt, 11.7 % at tt), because the model's buffer filtered a step that the transistor OUT had already passed through its own loop.
- The slope of the interpolated 10 ns waveform was jagged, and the knot search spent most of its knots there. The 50 ns mean removed it.
- Led from the first sample inside the band, the table started with values near -115 mV from the end of the slew. The table now waits until the led curve is inside the band too.

model_wake at commit f66841a, `signoff sim signoff/goldcrest.toml model --corner C --at high_range=0,1 -j 2`, gs_buf extracted, the other blocks on the schematic:

| Corner | 10 uA range | At | 100 uA range | At | model_function |
|---|---|---|---|---|---|
| tt | 2.67 % | 5 kOhm | 2.14 % | 6 kOhm | 1, 1 |
| ss_cold | 10.92 % | 60 kOhm | 3.16 % | 6 kOhm | 1, 1 |
| ff_hot | 9.21 % | 60 kOhm | 0.76 % | 6 kOhm | 1, 1 |
| fs_hot | 11.69 % | 60 kOhm | 3.82 % | 500 Ohm | 1, 1 |
| sf_cold | 8.49 % | 5 kOhm | 5.07 % | 6 kOhm | 1, 1 |

The turn-on fit converged at every corner in these runs, including tt in the 100 uA range, where it had stopped at its evaluation limit on the schematic. The fit itself was not changed, so it may still stop on a waveform that moves by a few ns.

The largest differences are now at 60 kOhm, where the model is fast by 7 to 12 %. There the model's buffer lags SENSE far more than the transistors while SENSE rises (at ff_hot, 2 us after EN, 89 mV against 13 mV), so OUT misses the small overshoot (+0.7 mV) by which the transistor wake leaves its band last. The buffer of the model is linear up to its tanh limit, while the class-AB output of gs_buf gives more current as the error grows: on the turn_on ramp at ff_hot (0.4 V/us, bias settled) the transistor OUT lagged by 68 mV, where the model's bandwidth gives about 124 mV. Early in the wake the transistor lag is smaller still, which points at the unsettled V_PR again.

We tried a class-AB output in the model, i_limit tanh(gm v_ab sinh(error/v_ab) / i_limit), with v_ab taken from that ramp (32.5 mV at ff_hot). At ff_hot the 60 kOhm wake of the model came out 3.88 us against 4.32 us, 10.3 % against 9.2 % without it, so it was not kept. The lag that remains late in the wake is small-signal. At fs_hot, 3 us after EN at 60 kOhm, the model lagged SENSE by 41 mV and decayed with about the 0.37 us that the pm testbench gives (0.43 MHz), while the transistor OUT lagged by 3 mV, of which about 0.3 mV is the V_PR offset. The transistor loop is several times faster in the wake than settled, which fits a larger output-stage current while PP and PN are away from their final levels. A model term for it would need a block run that reads the loop's speed over the time since EN, for example a small SENSE step repeated in the buf_wake testbench. It was not built.

## Loop speed during the wake

The start kick of V_PR (design note "Start of V_PR at wake") made the transistors settle at 60 kOhm sooner than the model could. The buffer is several times faster while V_PR is away from its level. buf_speed, a copy of buf_wake with SENSE stepped by 10 mV every 0.5 us, reads it. In the model testbench at ss_cold with SENSE at 0.6 V (commit 47f843d), the knots 3.75, 4.25, 4.75, 5.25 and 5.75 us after EN read 2.8, 2.3, 1.5, 1.3 and 1.1 times the settled speed of 0.39 MHz, against 0.45 MHz from the pm testbench, and the earlier windows ring or still slew. A scratch copy with 18 steps on the circuits without the kick (commit 07fd503) read 2 to 11 MHz from 1 to 4.5 us after EN, and the settled speed within a microsecond after that, as V_PR reaches its level.

tools/model_fit.py fits each step with c + a exp(-t/tau) over its 0.5 us window. A window that rings or still slews, with a fitted amplitude outside half to twice the step or an rms misfit above a tenth of it, takes the value of the good knots around it, and the early windows take the first good one. The last four knots set the settled speed, and the table is that speed over it, held between 0.5 and 10. The offset table is led by the model's bandwidth times this table.

With the kick and the speed table, `signoff sim signoff/goldcrest.toml model` at the five corners and both ranges (commit 47f843d) read at most 10.9 % (sf_cold, 10 uA range, 60 kOhm, model fast at 3.72 us against 4.17 us), and 10.2 % at ss_cold, where the kick alone had read 22.5 %. The early knots reach the limit of 10 at fs_hot and sf_cold with SENSE at 0.05 V, where the loop rings as OUT comes out of power-down.

Without the table the model's buffer kept the settled bandwidth. Edited by hand into the ss_cold card, a bandwidth of 2.5 MHz throughout gave 3.91 us against 3.63 us for the transistors, and the fitted table gave 4.02 us, so the table alone does not close the gap. The model's SENSE is the rest: it approaches its final value from below, while the transistor SENSE overshoots by 0.4 mV.

## Results

| Run | Worst wake_err_pct | At |
|---|---|---|
| `make sweep` fits, tt at -40, -10, 27, 55 and 85 C (commit d7a4445) | 8.4 % | -40 C, 10 uA range |
| CI, five corners, both ranges (commit 872e243) | 8.6 % | ss_cold, 10 uA range |
| model testbench, five corners, both ranges, with V_PR and the offset table (commit f66841a) | 11.7 % | fs_hot, 10 uA range, 60 kOhm |
| CI, five corners, both ranges, on the redrawn buffer (commit eb594a3) | 11.6 % | ss_cold, 10 uA range |
| `make sweep` fits, tt at -40, -10, 27, 55 and 85 C, redrawn buffer (commit 9e06893) | 15.7 % | 85 C, 10 uA range, 60 kOhm (15.4 % at -10 C) |
| CI, five corners, both ranges, with the start kick and the loop speed table (commit 2c1424c) | 10.9 % | sf_cold, 10 uA range, 60 kOhm |
| `make sweep` fits, tt at -40, -10, 27, 55 and 85 C, with the start kick and the loop speed table (commit 2c1424c) | 10.1 % | -40 C, 10 uA range, 60 kOhm |
| CI, five corners, both ranges, with the R_PR bypass (commit 9f4b48d) | 11.2 % | sf_cold, 10 uA range, 60 kOhm |
| `make sweep` fits, tt at -40, -10, 27, 55 and 85 C, with the R_PR bypass (commit 9f4b48d) | 10.1 % | -40 C, 10 uA range, 60 kOhm |

In the first release the model was slower than the transistors at nearly every point, by 1 to 9 %. With V_PR and without the start kick it was fast at 60 kOhm (see above), and at tt the sweep put it above 15 % at -10 and 85 C, temperatures that no sign-off corner covers (model 4.01 and 3.96 us against 4.74 and 4.70 us for the transistors). With the kick and the loop speed table it is slow at 60 kOhm at tt and ss_cold and fast at sf_cold, by at most 11.2 % since R_PR was bypassed. Per corner figures and the typical parameters are in the datasheet.
