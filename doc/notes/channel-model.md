# Channel model

models/goldcrest_sense.va is a continuous-time Verilog-A model of the whole channel (module gs_channel), and models/goldcrest_sense.spice wraps it as a subcircuit with the channel's own name and pins, so that it drops into any testbench of the transistor channel. OpenVAF compiles it to build/models/goldcrest_sense.osdi (`make`), and ngspice loads it with `osdi`. It uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them but gets them wrong.

## Equations

- A clock node counts microseconds while EN is high and drains within 50 ns when EN falls, so every turn-on restarts at each wake.
- The bias state steps to 1 at t_on and follows a first-order approach with time constant tau_on, limited to sr_on per microsecond. A second state does the same for the 90 range cells from t_ready (EN_D) with tau_range.
- The excitation is the number of cells on times the current sunk at IBIAS, times (1 + exc_error + exc_slope V(SENSE)). Each group of cells has its own compliance knee, because the range cells pass a switch and leave well before the others (exc_sweep testbench).
- The buffer is a transconductor into OUT with a tanh current limit, separate rise and fall limits (sr_rise and sr_fall times c_fit), and a bandwidth that moves from gbw_low at 0.05 V to gbw at 0.3 V on OUT. Its offset and gain error are a line through the buffer error at 0.05 and 0.6 V.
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

## Results

| Run | Worst wake_err_pct | At |
|---|---|---|
| `make sweep` fits, tt at -40, -10, 27, 55 and 85 C (commit d7a4445) | 8.4 % | -40 C, 10 uA range |
| CI, five corners, both ranges (commit 872e243) | 8.6 % | ss_cold, 10 uA range |

The model is slower than the transistors at nearly every point, by 1 to 9 %. Per corner figures and the typical parameters are in the datasheet.
