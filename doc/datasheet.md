# goldcrest-sense: battery-thermistor front end

goldcrest-sense is a duty-cycled resistive-sensor front end for SKY130 (sky130A, 1.8 V devices). When EN rises it excites the sensor with 10 or 100 times a 1 uA reference, buffers the sensor voltage into the 20 pF sampling capacitor of a housekeeping ADC, and flags an open sensor. OUT holds within 0.6 mV of its final value within 10 us in the 10 uA range. Between samples the channel draws under 70 nA.

The buffer is a single-stage class-AB OTA on a non-linear nested current mirror, after "Power-Efficient Single-Stage Class-AB OTA Based on Non-Linear Nested Current Mirrors". Its core is drawn and every figure below that involves it comes from its extracted layout.

## Block diagram

```
 IBIAS (1 uA in)
   |
 [gs_bias] --VBN--> 1:5 NMOS --> 5U PMOS diode --VBP--+--> [gs_exc] 10U + 90U (RANGE, EN_D) --+-- SENSE pad
   |  EN buffers, EN_D delay, VTH, VBT                |                                        |   sensor R, 5 pF
   |  reference switch                                +--> [gs_buf] tail VBT, INP=SENSE, INN=OUT --> OUT (20 pF)
   +--VBN, VTH, EN_I, EN_D---------------------------------------> [gs_comp] SENSE vs VTH --> OPEN
```

| Block | Function |
|---|---|
| gs_bias | EN input with a restart stretch, reference switch and NMOS diode (VBN) with a fast start, 1:5 copy into a 5-unit PMOS diode (VBP), buffer tail line (VBT), open-sensor threshold (VTH), the EN_D delay and the power-down clamps |
| gs_exc | 100 cascoded PMOS unit cells of 1 uA; 10 always on, 90 switched by RANGE and joined to SENSE through a make-before-break select when EN_D rises |
| gs_buf | NL-NCM class-AB unity-gain buffer with a split 2:1 PMOS pair and the floating source V_PR in both translinear loops, drawn (44.2 by 186.5 um) |
| gs_comp | five-transistor comparator of SENSE against VTH, with an output gate held by EN_D |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | 1 uA pushed into the pin by the chip's reference, which must hold it up to 0.9 V (the pin sits at 0.81 to 0.87 V). In power-down the pin is opened and draws nothing |
| EN | input | 1 enables the channel |
| RANGE | input | 0 selects 10 uA (5 to 60 kOhm), 1 selects 100 uA (0.5 to 6 kOhm); static while EN is high |
| SENSE | analog | excitation out and buffer input, at the sensor pad |
| OUT | analog out | buffered SENSE; held at VSS in power-down |
| OPEN | output | 1 when SENSE is above the threshold (sensor open); 0 in power-down and until EN_D rises, at most 5.56 us after EN at the five corners without mismatch and later than 6 us in some mismatch samples at fs_hot, so read OPEN after the wake-up time |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| IBIAS reference | | 1 | | uA |
| Sensor, RANGE = 0 | 5 | | 60 | kOhm |
| Sensor, RANGE = 1 | 0.5 | | 6 | kOhm |
| Sensor pad capacitance | | 5 | | pF |
| Load on OUT (stable) | 5 | 20 | 50 | pF |

## Electrical characteristics

Every figure in this section comes from one whole `signoff run` of signoff/goldcrest.toml, started by .ci/run on a clean clone of commit 9f4b48d (2026-12-26, 15.1 minutes for the whole of CI on 8 cores, empty HOME). The source column says what was simulated: "layout" means gs_buf from its extracted layout (Magic, capacitance only) with gs_bias, gs_exc and gs_comp from their schematics, "schematic" means a testbench without gs_buf, and "model" means the Verilog-A model. Mismatch rows give |mean| + 3 sigma of 30 fixed-seed samples. Typical is the worst condition at tt, and worst is the figure nearest the limit over the five corners (tt; ss_cold, 1.62 V and -40 C; ff_hot, 1.98 V and 85 C; fs_hot, 1.62 V and 85 C; sf_cold, 1.62 V and -40 C).

| Parameter | Conditions | Limit | Typical | Worst | Worst at | Source |
|---|---|---|---|---|---|---|
| Wake-up, EN to OUT within 0.6 mV, 10 uA range | 5 and 60 kOhm | at most 10 us | 3.88 us | 4.81 us | fs_hot, 5 kOhm | layout |
| Wake-up, 100 uA range | 0.5 and 6 kOhm | at most 25 us | 11.2 us | 17.9 us | fs_hot, 6 kOhm | layout |
| Buffer error, OUT minus input | 0.05, 0.3 and 0.6 V, mismatch | within 12 mV | -8.52 mV | -9.87 mV | fs_hot, 0.6 V | layout |
| Buffer error over a 0.05 to 0.6 V sweep | tt and fs_hot, mismatch | within 12 mV | -8.52 to 7.78 mV | -10.8 mV | fs_hot | layout |
| Excitation against 10 times IBIAS | SENSE at 0 and 0.6 V, mismatch | within 3 % | 1.94 % | -2.53 % | sf_cold, 0.6 V | schematic |
| Excitation against 100 times IBIAS | SENSE at 0 and 0.6 V, mismatch | within 3 % | 1.70 % | -2.24 % | sf_cold, 0.6 V | schematic |
| Excitation compliance, 1 % below its value at 0.3 V, 10 uA range | | reported | 1.33 V | 1.08 V | fs_hot | schematic |
| Excitation compliance, 100 uA range | | reported | 0.90 V | 0.71 V | ss_cold | schematic |
| Buffer phase margin | 5, 20 and 50 pF, 0.05 and 0.6 V | at least 60 deg | 68.6 deg | 66.6 deg | ff_hot, 5 pF, 0.6 V | layout |
| Buffer loop gain at 10 Hz | 20 pF, input 0.05 V | reported | 18.6 dB | 7.1 dB | fs_hot | layout |
| Slew rate, rising | 0.1 to 0.6 V into 20 pF, 20 to 80 % | at least 2 V/us | 3.05 V/us | 2.34 V/us | ss_cold | layout |
| Slew rate, falling | 0.6 to 0.1 V into 20 pF | at least 2 V/us | 7.14 V/us | 2.64 V/us | fs_hot | layout |
| Step overshoot at 5 pF, rising and falling | 0.1 to 0.6 V step | at most 100 mV | 22 and 71 mV | 63 and 78 mV | fs_hot and sf_cold | layout |
| OUT settled at the end of a wake into 5 and 50 pF, peak-to-peak over 2 us | both ranges, both sensor ends | at most 1.2 mV | 1.8 uV | 77 uV | fs_hot, 50 pF, 5 kOhm | layout |
| Buffer supply rejection, VDD to OUT | input 0.3 V, 20 pF, 10 Hz and 100 kHz, input driven by a source through 1 kOhm; the path through the excitation current into the sensor is not included, and the channel's own rejection is much lower | reported | 55.6 and 49.9 dB | 54.6 and 49.9 dB | ff_hot and tt | layout |
| Enabled supply power, less the sensor current | 10 uA range, 30 kOhm, 1.8 V | at most 44 uW | 30.5 uW | (tt only) | | layout |
| Enabled supply power, sensor open | both wakes | at most 44 uW | 21.7 uW | 24.7 uW | ff_hot | layout |
| Power-down supply current | both ranges, 1.62 and 1.98 V | at most 200 nA | 0.64 nA | 62.4 nA | fs_hot, 1.98 V | layout |
| Open-sensor threshold | mismatch | 0.8 to 1.0 V | 0.894 to 0.913 V | 0.952 V | fs_hot | schematic |
| EN to EN_D, after which OPEN is valid | no mismatch | at most 6 us | 4.71 us | 5.56 us | fs_hot | schematic |
| EN_D margin after VTH has settled | | at least 0 us | 2.65 us | 1.72 us | sf_cold | schematic |
| EN_D high while OUT is out of band after a 5 or 50 ns EN-low pulse | 10 uA range, 60 kOhm | 0 us | 0 us | 0 us | every corner | layout |
| IBIAS pin voltage while enabled | | reported | 0.838 V | 0.812 to 0.868 V | ff_hot to ss_cold | schematic |
| Whole sequence: wake, read, open sensor, power-down | 30 kOhm and 3 kOhm | func_ok = 1 | 1 | 1 at every corner | | layout |
| Model wake-up against the transistors | both ranges, both sensors of each | at most 15 % | 6.1 % and 2.9 % | 11.2 % | sf_cold, 10 uA range | model and layout |
| Model through the function testbench | each corner's fit, both ranges | reported | 1 | 1 at every corner | | model |
| Wake-up in the 10 uA range (stretch) | 5 and 60 kOhm | at most 3 us | 3.88 us | 4.81 us, missed | fs_hot, 5 kOhm | layout |
| Output noise, 10 Hz to 100 kHz (stretch) | 10 uA range, 60 kOhm, from .noise | at most 100 uVrms | 119 uVrms | 122 uVrms, missed | ff_hot | layout |
| V_DS7 of the NL-NCM | | reported | 42.2 mV | 32.5 to 51.2 mV | sf_cold to fs_hot | layout |
| V_DS7 in thermal voltages | | 1 to 2 | 1.63 | 1.62 to 1.66 | sf_cold to fs_hot | layout |

The two stretch rows are missed. The wake-up in the 10 uA range is held by the buffer at a 0.05 V input at fs_hot (design notes "Fast start of the bias lines" and "Start of V_PR at wake"), and the noise by the reference diode's noise copied into the sensor (design note "Output noise above the stretch limit"). The noise is an estimate from .noise, because ngspice's devices are silent in a transient.

## Timing

After EN rises the bias lines leave their clamps, the excitation turns on after about 1.3 us, and SENSE and OUT settle with a time constant near 0.5 us in the 10 uA range. In the 100 uA range the 90 range cells join SENSE only when EN_D rises (3.5 to 5.6 us after EN), so the wake-up takes 6.8 to 17.9 us over the corners. These times are for 20 pF on OUT. With 50 pF the wake-up takes up to 8.8 us in the 10 uA range (fs_hot, 5 kOhm) and 18.6 us in the 100 uA range (fs_hot, 6 kOhm), and with 5 pF up to 5.5 us and 17.6 us (wake_load testbench of the run above). OPEN is held low until EN_D, which rises only after VTH has settled, at most 5.56 us after EN at the five corners without mismatch and later than 6 us in some mismatch samples at fs_hot, so OPEN is read after the wake-up time.

An EN-low pulse of 10 ns or more (width at VDD/2, 5 ns edges through 1 kOhm) restarts the wake-up at every corner, and one of 4 ns or less never does. In between the outcome depends on the corner. A pulse that restarts the wake-up also pulls EN_D low, so OPEN reads 0 until EN_D rises again, and the restarted wake-up takes as long as one from power-down. After a 50 ns pulse at 60 kOhm in the 10 uA range, OUT is back within 0.6 mV 3.2 to 4.6 us after the pulse, and EN_D returns 0.55 to 1.4 us after that, so there OPEN is not valid before OUT has settled again (en_pulse testbench, design notes "EN pulses and the restart of gs_bias" and "Start of V_PR at wake"). With a lower resistance, and in the 100 uA range, OUT can settle after EN_D rises, as in a wake-up from power-down, so a reading should wait for the wake-up time rather than for EN_D. In the 100 uA range a pulse too short to restart the wake-up can pull SENSE down and disturb OUT while EN_D stays high, so after any EN-low pulse OUT is read a wake-up time after EN last rose.

While SENSE rises steeply, about 1 us after EN, the buffer can ring for a few hundred nanoseconds (OUT up to 110 mV from SENSE at roughly 6 MHz at ss_cold, 60 kOhm, wake testbench of the run above), which shows as spikes on OUT in the curve below. It dies out long before OUT settles and while OPEN is still held low (design note "Start of V_PR at wake").

![Wake-up, 10 uA range](plots/wake_10u_60k.png)

![Wake-up, 100 uA range](plots/wake_100u_6k.png)

## Power-down

With EN low every bias line is clamped, the reference input is opened (so the chip's source stops at its own compliance), OUT is held at VSS and OPEN low. The supply current is 0.6 nA typical and at most 62 nA at fs_hot and 1.98 V (pd_current). The next wake-up starts from this clamped state, so there is no separate start-up.

## Limits of use

- RANGE must be static while EN is high. The range cells join SENSE at EN_D, and a range change while enabled is not covered by any testbench.
- With OUT at 0.05 V the output NMOS of the buffer is in triode. The loop gain then falls to 18.6 dB at tt and 7.1 dB at fs_hot, and the loop's crossing to 0.13 MHz at fs_hot (pm testbench at 0.05 V, run by the model testbench), so a 5 kOhm sensor settles more slowly than a 60 kOhm one at that corner.
- The 100 uA range holds its current only up to 0.71 V on SENSE at ss_cold and 1.62 V (0.90 V at tt), because the range cells pass a switch. Beyond that the current falls to the 10 always-on cells. A 6 kOhm sensor at 0.6 V has about 0.1 V to spare at ss_cold.
- As SENSE rises towards the comparator threshold, the comparator's input couples into the bias lines and SENSE overshoots slightly (0.42 mV at 60 kOhm and tt, sense_overshoot_mv of the wake testbench). The wake-up rows include it.
- OUT carries the buffer's own error, up to 12 mV at |mean| + 3 sigma (buffer_error), so a 5 kOhm or 500 Ohm sensor reads a few percent high (model sweep below).

## Buffer figures of merit

The buffer's figures of merit at 20 pF, in the units of Table V of "Power-Efficient Single-Stage Class-AB OTA Based on Non-Linear Nested Current Mirrors" (Section V), come from the fom testbench in the same run (9f4b48d). GBW is the crossing of the open-loop gain at a 0.3 V input, SR the mean of the rising and falling slew, and P the static power of the buffer's own supply pin (12.5 uW at tt, V_PR included), without the shared VBT diode.

| OTA | C_L (pF) | P (uW) | FOM_S = GBW C_L / P (MHz pF/uW) | FOM_L = SR C_L / P ((V/us) pF/uW) |
|---|---|---|---|---|
| gs_buf, tt (simulated, extracted) | 20 | 12.5 | 0.82 | 8.17 |
| gs_buf, range over the five corners | 20 | 9.3 to 15.8 | 0.64 to 1.15 | 4.50 to 11.4 |
| the paper's NL-NCM OTA (measured) | 160 | 2.9 | 7.50 | 4.63 |

FOM_L is above the paper's, because the NL-NCM boosts the output current of a 3.4 uA tail. FOM_S is about nine times lower. The pair runs in moderate inversion, the tail is sized for the wake-up and the buffer error rather than for bandwidth, and V_DS7 sits near 1.6 thermal voltages. The other OTAs of Table V, and the reasons in full, are in the design note "gs_buf figures of merit". The paper's figures are measured on silicon in another process and supply, so the comparison gives a scale, not a ranking.

The supply rejection of the buffer at a 0.3 V input is 55.6 dB at 10 Hz and 49.9 dB at 100 kHz at tt (psrr testbench, same run), and at least 54.6 dB and 49.9 dB over the corners. The testbench drives VDD alone, with the bench reference's own diode on a clean supply and the input driven by a source through 1 kOhm. The path through the excitation current into the sensor is not included, and the channel's own rejection is much lower.

## Model

models/goldcrest_sense.va is a continuous-time Verilog-A model of the whole channel for chip-level simulation. models/goldcrest_sense.spice wraps it as the subcircuit goldcrest_sense with the channel's own pins, and models/gs_channel_tt.spice holds typical cards for both ranges. OpenVAF compiles it (`make` writes build/models/goldcrest_sense.osdi), and ngspice loads it with `osdi`:

```
* .spiceinit:  osdi build/models/goldcrest_sense.osdi
.include models/gs_channel_tt.spice
.include models/goldcrest_sense.spice
xsense VDD VSS IBIAS EN RANGE SENSE OUT OPEN goldcrest_sense
```

The excitation is N IBIAS times a first-order turn-on with a delay, the buffer a transconductor with separate rise and fall slew limits, a bandwidth that depends on the output level and on the time since EN, and an offset line, and the comparator a smooth step at VTH, held low until EN_D. Its equations, its parameters and the runs that fit them are in the design note "Channel model". In CI the model testbench fits every parameter at each corner from the block testbenches on the same netlists and compares the model's wake-up with the extracted transistors' (model_wake above).

| Corner | 10 uA range, 5 / 60 kOhm (us) | 100 uA range, 0.5 / 6 kOhm (us) | wake_err_pct (10 uA, 100 uA) |
|---|---|---|---|
| tt | transistors 3.32 / 3.88, model 3.40 / 4.12 | transistors 8.73 / 11.21, model 8.79 / 11.53 | 6.1 %, 2.9 % |
| ss_cold | 4.50 / 3.62, model 4.51 / 3.97 | 7.49 / 9.33, model 7.55 / 9.60 | 9.5 %, 3.0 % |
| ff_hot | 3.35 / 4.08, model 3.56 / 4.15 | 9.81 / 13.47, model 9.89 / 13.46 | 6.3 %, 0.8 % |
| fs_hot | 4.81 / 4.49, model 4.73 / 4.57 | 12.70 / 17.93, model 13.12 / 18.30 | 1.8 %, 3.3 % |
| sf_cold | 3.54 / 4.18, model 3.56 / 3.71 | 6.85 / 8.41, model 6.90 / 8.82 | 11.2 %, 4.9 % |

The table is from the model testbench of the run above (9f4b48d), with the transistors on the extracted buffer. Since V_PR was added, the model also carries two tables over the time since EN, fitted at the same corner: the buffer offset, from the buf_wake testbench, and the buffer's loop speed as a multiple of its settled speed, from SENSE steps in the buf_speed testbench (design note "Channel model"). The loop runs up to several times faster while V_PR settles. A model wake-up takes under a second of simulation against 14 s or more for the transistors.

Typical parameters (tt, 27 C, `make sweep` on a clean clone of commit 9f4b48d, the fit that models/gs_channel_tt.spice holds together with its offset and loop speed tables):

| Parameter | 10 uA range | 100 uA range | Meaning |
|---|---|---|---|
| t_on, tau_on | 0.60 us, 0.50 us | 1.32 us, 2.03 us | bias turn-on delay and time constant |
| t_ready, tau_range | 4.71 us | 4.71 us, 0.80 us | EN_D, and the settling of the range cells |
| exc_error, exc_slope | 0.20 %, -0.13 %/V | 0.20 %, -0.10 %/V | excitation error at 0 V and its slope |
| k_comp, c_sense | 8.2 /V, 0.55 pF | 1.4 /V, 2.6 pF | comparator coupling into the bias line, SENSE pin capacitance |
| gbw, gbw_low | 0.514 MHz, 0.529 MHz | the same | buffer bandwidth with OUT at 0.3 and 0.05 V |
| sr_rise, sr_fall | 3.05 V/us, 7.14 V/us | the same | slew into 20 pF |
| v_offset, gain_error | 2.63 mV, -0.80 % | the same | buffer error line |
| v_threshold | 0.905 V | the same | open-sensor trip |

The compliance knees, the supply currents and the power-down reset time are typical values and are not refitted per corner. The model has no temperature coefficient of its own: a temperature is represented by a card fitted at that temperature.

### Model sweep

`make sweep` fitted the model at tt and 1.8 V at -40, -10, 27, 55 and 85 C (model testbench at each, clean clone of commit 9f4b48d with gs_buf extracted), and then ran the model wake-up at nine sensor values per range, log-spaced from end to end (tools/model_sweep.py). All 90 points ran, and none failed.

| Temperature | OUT at 5 kOhm / 500 Ohm | Against N I R | OUT at 60 kOhm / 6 kOhm | Against N I R | Slowest wake-up, 10 uA / 100 uA | wake_err_pct, 10 uA / 100 uA |
|---|---|---|---|---|---|---|
| -40 C | 51.7 mV | +3.5 % | 598.3 mV | -0.28 % | 4.16 / 10.1 us | 10.1 / 4.2 % |
| -10 C | 52.0 mV | +3.9 % | 598.4 / 598.5 mV | -0.26 % | 4.34 / 10.7 us | 8.2 / 3.8 % |
| 27 C | 52.3 mV | +4.7 % | 598.6 / 598.7 mV | -0.23 / -0.21 % | 4.55 / 11.5 us | 6.1 / 2.9 % |
| 55 C | 52.7 mV | +5.4 % | 598.8 / 599.0 mV | -0.19 / -0.17 % | 4.71 / 12.1 us | 4.1 / 1.2 % |
| 85 C | 53.1 mV | +6.2 % | 599.1 / 599.3 mV | -0.15 / -0.12 % | 4.87 / 12.9 us | 4.0 / 0.9 % |

The last column is the model testbench's comparison with the transistors at 5 and 60 kOhm (500 Ohm and 6 kOhm in the 100 uA range) at each temperature. Before the loop speed table and the start kick of V_PR (circuits of 9e06893) the sweep read 15.4 % at -10 C and 15.7 % at 85 C in the 10 uA range.

Both ranges read alike, because the buffer's offset line dominates. The +2.3 mV at 50 mV and tt is the buffer's own error at low inputs (buffer_error), which the transistor wake-up shows as well (52.34 mV at 5 kOhm, out_final_mv of the wake testbench at tt in the run above, against 52.34 mV from the model). An integrator who needs better than a few percent at the bottom of a range should calibrate the offset. The sweep uses an ideal sensor resistor with no temperature coefficient, so the temperature curves show the channel alone.

## Curves

Every curve below was drawn by tools/plot_datasheet.py from the runs of `make plots`, except the model sweep (`make sweep`, tools/model_sweep.py) and the layout (layout/plot_layout.py). Each plot names the commit that made it.

![Buffer error against input](plots/buffer_error.png)

![Loop gain and phase](plots/loop_gain.png)

![Excitation against SENSE](plots/excitation_compliance.png)

![Output noise density](plots/output_noise.png)

![Model sweep](plots/model_sweep.png)

![gs_buf layout](plots/gs_buf_layout.png)
