Design review
=============

The plan was read before any design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported the faults below, DR1 to DR17, each with its failing case. A second reading of the revised plan added DR18 and DR19, and each was simulated here before it was fixed. Every fix is in the circuits as they stand. No limit was eased.

A later reading of the first landing, against its netlists and its signed-off runs, found DR20 to DR25. They are fixed in the circuits and testbenches as they stand, and the architecture's revisions follow them.

The signed-off first release and the plan of the second release were read once more, the release as a designer reads a finished block and the plan by a reviewer who had only the specification, the plan and the as-built project. That reading found DR26 to DR31, each fixed or recorded as below. DR40 was found later, by a wake into 5 pF.

The result column gives the state of the covering rows in the whole ``signoff run`` of signoff/goldcrest.toml and signoff/gs_buf.toml started by .ci/run on a clean clone of commit 9f4b48d, and names the rows that are still open. gs_buf is simulated from its extracted layout in every testbench, and the other blocks from their schematics. Results of DR1 to DR25 that name figures give those of the first release (commit 872e243) where the rows have not moved past them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - DR1
     - A series PMOS switch between the reference diode and IBIAS never conducts at 1.62 V, -40 C and slow PMOS, so the channel is unbiased at ss_cold and sf_cold.
     - blocks every row at two corners
     - IBIAS enters an NMOS diode, clamped to VSS in power-down, with no series switch.
     - wake, exc_10u, exc_100u and function at ss_cold and sf_cold
     - met at both corners
   * - DR2
     - A 1 uA PMOS diode matched to 0.7 % puts about 28 pF on VBP, and the wake-up misses both ranges.
     - blocks wake_100u and wake_10u
     - A 1:5 NMOS copy feeds a 5U PMOS diode, with five times the gm and slew current on VBP.
     - exc_10u, exc_100u and wake_100u at every corner
     - met (exc worst 2.47 %, wake_100u worst 18.6 us at fs_hot)
   * - DR3
     - Near V_DS7 = Vt the paper's eqs. (6) and (12) give A_I near 7 and a node-A pole near 0.55 gm7/C_A, about 33 degrees at 5 pF for a node A sized by the old rule.
     - blocks phase_margin
     - Budget from eqs. (6), (12) and (13) with short NMOS channels, then K1 and x set by the pm testbench. The hand calculation and its comparison with the simulation are in the buffer notes.
     - phase_margin at 5, 20 and 50 pF, 0.05 and 0.6 V, every corner
     - met on the extracted buffer (worst 67.0 degrees at ff_hot)
   * - DR4
     - M11A puts M9A at the triode edge of M7, so M9A sinks about 0.73 of M9B's current and V_DS7 falls to about 15 mV.
     - risks phase_margin and buffer_error
     - x solved with both triode factors (x = 4).
     - vds7 at every corner, against the hand calculation in the buffer notes
     - reported: 33.5 to 52.0 mV, one to two thermal voltages
   * - DR5
     - Node A cannot rise above the pair's common source, so the fall slew at ff_hot is about 0.65 V/us with an M5 sized at ss_cold.
     - blocks slew_fall
     - M5 and M6 are wide, short devices sized at the fs_hot ceiling, and the pair is long with its n-well at VDD.
     - slew_fall at every corner
     - met on the extracted buffer (worst 2.61 V/us at fs_hot)
   * - DR6
     - The kit's sf is fast NMOS with slow PMOS, so the plan's sf_cold was the best case for pair headroom; the worst is the kit's fs at 85 C and 1.62 V.
     - risks buffer_error and slew_fall
     - Corners tt, ss_cold, ff_hot, fs_hot and sf_cold.
     - every row at the five corners; buffer_error at 0.05 V at fs_hot
     - met (buffer_error worst 11.1 mV at fs_hot and 0.6 V)
   * - DR7
     - The separate cascode bias diode conducts 1.2 to 4 uA in power-down with its gate clamped to VSS.
     - blocks pd_current
     - No separate cascode bias line. Each U cell has a self-biased cascode on VBP.
     - pd_current at every corner, 1.62 and 1.98 V, both ranges
     - met (worst 57.2 nA at fs_hot)
   * - DR8
     - At wake the cascode line lags the VBP diode, VBP undershoots and the excitation overshoots.
     - risks wake_100u and model_wake
     - One VBP line with self-biased cascodes, so there is no start-up order.
     - wake rows at every corner; SENSE overshoot printed by the wake testbench
     - met; the SENSE overshoot is now a gated row (DR25)
   * - DR9
     - In the 100 uA range SENSE reaches I R before VTH rises, and OPEN reports an open sensor at every wake.
     - minor, functional
     - OPEN is held low until EN_D. Since DR25 the comparator's own clamps release with EN_I, and EN_D gates OPEN.
     - function at every corner (OPEN below 0.3 VDD through every wake)
     - met
   * - DR10
     - A 100 MOhm shunt across the bench reference adds 0.9 to 1.3 % to the diode current.
     - risks exc_10u and exc_100u
     - 1 GOhm across the bench reference, and err_pct against the current measured into IBIAS.
     - exc_10u, exc_100u
     - met
   * - DR11
     - At 0.6 V and sf_cold the tail biased at 0.45 V overdrive has only 0.36 V across it.
     - risks buffer_error at 0.6 V
     - A low-overdrive tail line VBT.
     - buffer_error at 0.6 V at sf_cold
     - met (10.0 mV at sf_cold and 0.6 V)
   * - DR12
     - model_wake has only a max, so a signed error of -40 % would meet it.
     - minor
     - wake_err_pct is the absolute difference in percent of the transistor figure, the larger of the two sensors of each range.
     - the tests of the model fitting code (a model 15 % above and 15 % below the transistors both read 15 %, and the worst of two differences is picked in either order); model_wake at every corner
     - met (worst 8.6 % at ss_cold, 10 uA range)
   * - DR13
     - A same-length cascode makes each U cell about 390 fF, and the 100 uA wake reaches about 27 us at sf_cold.
     - blocks wake_100u
     - Short cascode at least ten times wider (W=30 L=0.35 on a W=3 L=12 main device).
     - wake_100u at every corner
     - met (sf_cold 9.2 us, worst fs_hot 18.6 us)
   * - DR14
     - At sf_cold a 1:5 copy near its saturation edge adds 0.2 to 0.6 % and takes the excitation to about 3.2 %.
     - risks exc_10u and exc_100u
     - The copy has its own cascode and keeps at least 0.3 V of margin, printed by the exc testbench.
     - exc_10u, exc_100u at sf_cold; copy_margin_mv
     - met (2.47 % at sf_cold)
   * - DR15
     - With the tail off, lvt leakage pulls the comparator output to VDD at fs_hot and drives OPEN into its clamp with microamps.
     - blocks pd_current and function
     - Output clamped to VSS and mirror gate to VDD in power-down, before the inverter (released by EN_D at first, by EN_I since DR25).
     - pd_current at fs_hot and 1.98 V; function at every corner
     - met
   * - DR16
     - The wide cascode passes the main device's leakage, so M4 and MT dominate at about 55 nA at fs_hot and 1.98 V.
     - minor
     - Budget corrected. The buffer tail also has a series switch, and the idle range cells an NMOS switch to SENSE.
     - pd_current at every corner
     - met (57.2 nA at fs_hot, 1.98 V)
   * - DR17
     - The first corner set paired VTH extremes with the wrong resistor corners.
     - minor
     - fs_hot takes high R and C, sf_cold low R and C.
     - open_threshold at every corner
     - met (0.857 to 0.952 V)
   * - DR18
     - With an open sensor SENSE stays near VDD through power-down. At the next wake A2 floats high and M6 draws its full drive through M3 for as long as EN is high. A scratch run at tt showed 516 uA in the buffer.
     - blocks power_enabled with an open sensor
     - Equal bleed sinks of about 36 nA on A1 and A2, derived from VBT inside gs_buf.
     - power_open_sensor and function at every corner (two wakes with the sensor open)
     - met (worst 22.2 uW at ff_hot)
   * - DR19
     - EN_D released the comparator about 1 us after EN while VTH settles in about 3 us, and the function testbench woke only at 0.3 V on SENSE, where the race could not show. With the early release patched into a copy, EN_D came 1.2 to 1.9 us before VTH had settled, although OPEN did not pulse with the present sizes.
     - minor, functional
     - EN_D trips on a ramp charged into three times (now five times) the VTH filter by the same kind of current. The function testbench wakes at 60 kOhm and 6 kOhm too.
     - open_valid, open_valid_time and function at every corner
     - met (EN_D 0.52 us after VTH at sf_cold)
   * - DR20
     - In power-down the IBIAS clamp sank the chip's 1 uA reference, so the channel took about 1.05 uA between samples, counted as the power row counts the reference.
     - blocks pd_current under the channel's own power accounting
     - IBIAS reaches the reference diode through an NMOS switch on EN_I (W=100 L=0.5, weak inversion at ss_cold), and the clamp sits on the inner node. Every testbench that passes through power-down takes the reference from a kit PMOS mirror on VDD. A W=10 switch first dropped 516 mV at ss_cold and starved the reference by 9 %.
     - pd_current and function at every corner; the wake rows with the reconnection; ibias_compliance (reported)
     - met (pd_current worst 57.2 nA at fs_hot, 1.98 V; function met at every corner; pin at 0.81 to 0.87 V)
   * - DR21
     - The split pair ran in moderate inversion (gm/ID 11.8 at tt) although the specification names weak inversion, and the README called it weak-inversion. A 24/1 pair (gm/ID 20.8) read -35 mV at fs_hot and 0.05 V.
     - the specification's circuit description is not met
     - The pair moved to 2.2/4.45 units, as far as the falling slew at fs_hot allows (2.8/3.5 gave 1.70 V/us). Four sizes are recorded in "gs_buf input pair inversion level". The documents state the level as measured, and weak_inversion stays on the pending list.
     - pair_gmid_m1a and pair_gmid_m2b (reported, every corner, 0.05, 0.3 and 0.6 V); buffer_error, phase_margin, slew_fall
     - reported: gm/ID 13.2 to 13.5 at tt, 8.5 to 11.0 at fs_hot, 16.4 to 17.2 cold; weak_inversion pending
   * - DR22
     - With OUT at 0.05 V the output NMOS is in triode, the loop gain falls to about 9 dB at fs_hot, and the error between the three points of buffer_error is not sampled.
     - risks buffer_error
     - One DC sweep of 0.05 to 0.6 V for each mismatch sample. The most positive and the most negative error of each sample are judged apart, because the signed worst point changes sign between samples and its sigma measures that split, not the mismatch.
     - buffer_error_sweep_high and buffer_error_sweep_low (30 samples, tt and fs_hot); loop_gain_low_input (reported)
     - met (most negative -11.6 mV at fs_hot, most positive 8.5 mV at tt); loop gain at 0.05 V 7.1 dB at fs_hot, 18.6 dB at tt
   * - DR23
     - The wake testbench measured OUT against its own final value only, so an OUT 20 mV away from SENSE passed and an OUT that never moved gave a negative time.
     - risks wake_10u and wake_100u
     - The testbench prints no wake time when OUT settles more than 12 mV from SENSE or never leaves its starting level. A patch that swaps the buffer's enables in the channel is a planted fault.
     - wake rows; the fault buffer_enable_swapped
     - met (wake_10u worst 5.57 us at fs_hot); the fault is caught
   * - DR24
     - A 0.1 to 0.6 V step into 5 pF overshot by 150 to 340 mV, and the slew testbench ran at 20 pF only.
     - risks phase_margin and function
     - Two MIM capacitors from OUT into D2 (88 fF) and C1 (167 fF) turn node A before OUT reaches its target. The A1 ceiling diode was removed. Sixteen variants are recorded in "gs_buf overshoot on large steps at light load".
     - overshoot_rise_5p and overshoot_fall_5p (at most 100 mV), step_settling at 5 and 50 pF, every corner
     - met (worst 68 mV rising at fs_hot, 78 mV falling at sf_cold, at 5 pF; slew_rise 2.35 V/us at ss_cold, slew_fall 2.61 V/us at fs_hot)
   * - DR25
     - In the 100 uA range SENSE overshot its final value at wake by 75 to 145 mV at 500 Ohm.
     - minor
     - Traced to the idle range cells' common drain, charged to VDD in power-down and dumped into SENSE when the range switch closed. The switch now closes on EN_D with that node clamped to VSS until then. A smaller overshoot at 60 kOhm came from the comparator's release at EN_D kicking VBN, and its clamps now release with EN_I.
     - wake_overshoot_100u (at most 5 mV), wake_exc_peak_10u and wake_exc_peak_100u (reported)
     - met (0 mV at every corner; peak current 152 uA at fs_hot, 500 Ohm, while SENSE is still rising)
   * - DR26
     - An EN-low pulse of a few ns collapsed VTH, VBN and SENSE and restarted the wake (OUT out of band for 4.6 us at tt), while EN_D stayed high because its ramp fell only to 1.44 V, so OPEN was reported on a channel that was restarting.
     - minor, functional
     - EN enters through a node with a fast pull-up and a slow release and a Schmitt trigger, so any pulse that moves a clamp holds EN_N high long enough to empty the EN_D ramp and the start timer, and the same node pulls EN_D low first. The EN_D ramp went to five times the VTH filter, which exposed a break-before-make range select in gs_exc (now make-before-break), and the start of V_PR was sped up by a kick from EN_I. An EN-low pulse of 10 ns or more restarts the wake at every corner, and 4 ns or less never does (datasheet).
     - en_pulse_restart (project row, 10 uA range, 5 and 50 ns pulses at every corner); open_valid, open_valid_time; wake_overshoot_100u
     - en_pulse_restart met (0 at every corner for 5 and 50 ns, EN_D 0.56 us after OUT at the closest, sf_cold, 50 ns), after a start kick of V_PR with a model that follows it; it had missed at the cold corners without the kick (0.89 us at sf_cold, CI run of eb594a3); open_valid (1.72 us at sf_cold), open_valid_time (5.56 us at fs_hot) and wake_overshoot_100u (0 mV) met
   * - DR27
     - The left and right NL-NCM halves had a row each, so M7 and M8, M9 and M10, and M11 and M12 shared no centroid and a gradient across the rows became offset.
     - minor
     - Two cross-coupled rows, each holding half of both halves with the sides swapped in the second row (design note "gs_buf layout"). The pull copies of V_PR are drawn the same way.
     - buffer_error and buffer_error_sweep on the redrawn, extracted buffer
     - met on the redrawn buffer (buffer_error -9.87 mV at fs_hot, 0.6 V; sweeps 7.78 and -10.8 mV)
   * - DR28
     - A flat V_DS7 in millivolts fails the phase margin hot or the rise slew cold with the present buffer (ideal V_PR at x = 4: 56.3 deg at ff_hot with 37.1 mV, 1.80 V/us at ss_cold with 45.1 mV).
     - blocks phase_margin or slew_rise if built as first planned
     - V_PR is 0.8 PTAT and 0.2 constant, which holds V_DS7 near 1.63 thermal voltages with x = 2. Three recorded attempts with a larger constant part lost the phase margin at ff_hot (62.2, 45.7 and 31.0 deg) and left the resistor corners outside a 10 % band (design note "gs_buf floating source V_PR"). The start of the loop without V_PR was checked, and a planted fault without the PTAT part is caught by vds7_vt.
     - vds7_flat (project row, pending), vds7_vt (project row, one to two thermal voltages, every corner); phase_margin and slew_rise at every corner; the fault vpr_ptat_missing
     - vds7_vt met (1.62 to 1.66); vds7_flat missed (32.5 to 51.2 mV) and pending; phase_margin 66.6 deg and slew_rise 2.34 V/us met; the fault is caught at every corner
   * - DR29
     - A filter on VBN with a fast-start bypass leaves a tail with the filter's own time constant, and the wake testbench, which took its final value from the last microsecond and allowed 0.2 mV of drift, would pass about 5 mV of it.
     - risks wake_10u and wake_100u; a testbench blind spot
     - The wake testbench checks its final OUT and SENSE against the enabled operating point and prints no wake time beyond 0.1 mV. No noise filter was built, and the noise stretch row keeps this analysis as its pending reason. The fast start of gs_bias was checked to leave VBN within 0.001 mV of its old value.
     - wake_10u and wake_100u at every corner (out_op_mv and sense_op_mv printed)
     - met (wake_10u worst 4.81 us, wake_100u worst 17.9 us, both differences under 0.001 mV)
   * - DR30
     - Moving buferr to an operating point would hide the limit cycles that only its transient from power-down caught.
     - risks buffer_error
     - buferr keeps its transient from power-down in every sample, shortened to 16 us with a ripple check. exc and comp, which hold no state, take their mismatch rows from the enabled operating point and a DC sweep, and their wake-up figures moved to the single-run testbenches exc_wake and comp_wake.
     - buffer_error with 30 samples at every corner; the CI time
     - met (buffer_error at every corner); CI took 15.1 minutes on 8 cores with the wake_load rows of DR40, against 11.8 minutes for the commit before on the same machine, above the 12 minutes aimed at for step 1 (design note "CI time")
   * - DR31
     - The V_PR budgets were low: R_PR near 150 kOhm adds about 15 uVrms at OUT, a weak push copy 14 to 25 uVrms more, and the two halves draw about 0.76 uA.
     - minor
     - R_PR is 115 kOhm, the push and pull copies are long devices in strong inversion (0.42/20 and 0.42/15), and the extra current is budgeted at 1.5 uA.
     - noise (reported); power_enabled
     - noise 122 uVrms at ff_hot (121 before V_PR); power_enabled 30.5 uW, about 1.0 uA more than the first release
   * - DR40
     - After a wake into 5 pF with 60 kOhm OUT never settled at tt and ss_cold, because V_PR lagged through R_PR.
     - blocks the 5 pF load
     - 0.3 pF MIM across each R_PR; CD2 6.4 um.
     - wake_load_10u, wake_load_100u
     - met (worst 77 uV)
