Design review
=============

The plan was read before any design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported the faults below, DR1 to DR17, each with its failing case. A second reading of the revised plan added DR18 and DR19, and each was simulated here before it was fixed. Every fix is in the circuits as they stand. No limit was eased.

The result column gives the state of the covering rows in the whole ``signoff run signoff/goldcrest.toml`` on commit 92a3cc1, on the schematic, and names the rows that are still open. Rows judged on extracted transistors run on the schematic until the buffer is drawn.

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
     - met (exc worst 2.36 %, wake_100u worst 18.8 us at fs_hot)
   * - DR3
     - Near V_DS7 = Vt the paper's eqs. (6) and (12) give A_I near 7 and a node-A pole near 0.55 gm7/C_A, about 33 degrees at 5 pF for a node A sized by the old rule.
     - blocks phase_margin
     - Budget from eqs. (6), (12) and (13) with short NMOS channels, then K1 and x set by the pm testbench. The hand calculation and its comparison with the simulation are in the buffer notes.
     - phase_margin at 5, 20 and 50 pF, 0.05 and 0.6 V, every corner
     - met on the schematic (worst 65 degrees at ff_hot); the extracted buffer is not drawn yet
   * - DR4
     - M11A puts M9A at the triode edge of M7, so M9A sinks about 0.73 of M9B's current and V_DS7 falls to about 15 mV.
     - risks phase_margin and buffer_error
     - x solved with both triode factors (x = 4).
     - vds7 at every corner, against the hand calculation in the buffer notes
     - reported: 34 to 52 mV, one to two thermal voltages
   * - DR5
     - Node A cannot rise above the pair's common source, so the fall slew at ff_hot is about 0.65 V/us with an M5 sized at ss_cold.
     - blocks slew_fall
     - M5 and M6 are wide, short devices sized at the fs_hot ceiling, and the pair is long with its n-well at VDD.
     - slew_fall at every corner
     - met on the schematic (worst 3.15 V/us at fs_hot)
   * - DR6
     - The kit's sf is fast NMOS with slow PMOS, so the plan's sf_cold was the best case for pair headroom; the worst is the kit's fs at 85 C and 1.62 V.
     - risks buffer_error and slew_fall
     - Corners tt, ss_cold, ff_hot, fs_hot and sf_cold.
     - every row at the five corners; buffer_error at 0.05 V at fs_hot
     - met (buffer_error worst 10.7 mV at fs_hot and 0.6 V)
   * - DR7
     - The separate cascode bias diode conducts 1.2 to 4 uA in power-down with its gate clamped to VSS.
     - blocks pd_current
     - No separate cascode bias line. Each U cell has a self-biased cascode on VBP.
     - pd_current at every corner, 1.62 and 1.98 V, both ranges
     - met (worst 53.7 nA at fs_hot)
   * - DR8
     - At wake the cascode line lags the VBP diode, VBP undershoots and the excitation overshoots.
     - risks wake_100u and model_wake
     - One VBP line with self-biased cascodes, so there is no start-up order.
     - wake rows at every corner; SENSE overshoot printed by the wake testbench
     - met; overshoot printed
   * - DR9
     - In the 100 uA range SENSE reaches I R before VTH rises, and OPEN reports an open sensor at every wake.
     - minor, functional
     - The comparator output is clamped until EN_D.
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
     - met (8.7 mV at sf_cold and 0.6 V)
   * - DR12
     - model_wake has only a max, so a signed error of -40 % would meet it.
     - minor
     - wake_err_pct is the absolute difference in percent.
     - the model testbench's own test
     - not built yet (listed as model)
   * - DR13
     - A same-length cascode makes each U cell about 390 fF, and the 100 uA wake reaches about 27 us at sf_cold.
     - blocks wake_100u
     - Short cascode at least ten times wider (W=30 L=0.35 on a W=3 L=12 main device).
     - wake_100u at every corner
     - met (sf_cold 9.4 us, worst fs_hot 18.8 us)
   * - DR14
     - At sf_cold a 1:5 copy near its saturation edge adds 0.2 to 0.6 % and takes the excitation to about 3.2 %.
     - risks exc_10u and exc_100u
     - The copy has its own cascode and keeps at least 0.3 V of margin, printed by the exc testbench.
     - exc_10u, exc_100u at sf_cold; copy_margin_mv
     - met (2.36 %, margin 300 mV)
   * - DR15
     - With the tail off, lvt leakage pulls the comparator output to VDD at fs_hot and drives OPEN into its clamp with microamps.
     - blocks pd_current and function
     - Output clamped to VSS and mirror gate to VDD while EN_D is low, before the inverters.
     - pd_current at fs_hot and 1.98 V; function at every corner
     - met
   * - DR16
     - The wide cascode passes the main device's leakage, so M4 and MT dominate at about 55 nA at fs_hot and 1.98 V.
     - minor
     - Budget corrected. The buffer tail also has a series switch, and the idle range cells an NMOS switch to SENSE.
     - pd_current at every corner
     - met (53.7 nA at fs_hot, 1.98 V)
   * - DR17
     - The first corner set paired VTH extremes with the wrong resistor corners.
     - minor
     - fs_hot takes high R and C, sf_cold low R and C.
     - open_threshold at every corner
     - met (0.856 to 0.951 V)
   * - DR18
     - With an open sensor SENSE stays near VDD through power-down. At the next wake A2 floats high and M6 draws its full drive through M3 for as long as EN is high. A scratch run at tt showed 516 uA in the buffer.
     - blocks power_enabled with an open sensor
     - Equal bleed sinks of about 36 nA on A1 and A2, derived from VBT inside gs_buf.
     - power_open_sensor and function at every corner (two wakes with the sensor open)
     - met (worst 22 uW at ff_hot)
   * - DR19
     - EN_D released the comparator about 1 us after EN while VTH settles in about 3 us, and the function testbench woke only at 0.3 V on SENSE, where the race could not show. With the early release patched into a copy, EN_D came 1.2 to 1.9 us before VTH had settled, although OPEN did not pulse with the present sizes.
     - minor, functional
     - EN_D trips on a ramp charged into three times the VTH filter by the same kind of current. The function testbench wakes at 60 kOhm and 6 kOhm too.
     - open_valid, open_valid_time and function at every corner
     - met (EN_D 0.59 us after VTH at sf_cold)
