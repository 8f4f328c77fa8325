// Behavioural model of the goldcrest-sense channel, for chip-level simulation.

`include "constants.vams"
`include "disciplines.vams"

module gs_channel(VDD, VSS, IBIAS, EN, RANGE, SENSE, OUT, OPEN);
    inout VDD, VSS, IBIAS, EN, RANGE, SENSE, OUT, OPEN;
    electrical VDD, VSS, IBIAS, EN, RANGE, SENSE, OUT, OPEN;
    electrical clock, bias, cells;       // time since EN in us, bias and range-cell turn-on

    // REFERENCE INPUT
    parameter real v_ibias = 0.84;       // IBIAS pin while enabled (V)
    parameter real r_ibias = 20e3;       // reference diode slope (Ohm)

    // EXCITATION
    parameter real n_base = 10;          // cells on in both ranges
    parameter real n_range = 100;        // cells on in the 100 uA range
    parameter real exc_error = 0;        // current error with SENSE at 0 V
    parameter real exc_slope = 0;        // current error per volt on SENSE (1/V)
    parameter real v_headroom = 0.12;    // VDD minus SENSE where the always-on cells lose half (V)
    parameter real v_knee = 0.15;        // width of their compliance knee (V)
    parameter real v_headroom_range = 0.85;  // the same for the range cells and their switch (V)
    parameter real v_knee_range = 0.02;  // width of the range cells' knee (V)
    parameter real k_comp = 0;           // bias-line share moved per volt of SENSE above v_comp (1/V)
    parameter real v_comp = 0.9;         // the comparator's trip, above which its input channel is formed (V)
    parameter real v_comp_width = 0.1;   // exponential slope of that channel below the trip (V)
    parameter real c_sense = 0;          // SENSE pin capacitance (F)

    // TURN-ON
    parameter real t_on = 1.3;           // EN to bias turn-on (us)
    parameter real tau_on = 0.5;         // bias settling (us)
    parameter real sr_on = 5;            // fastest bias turn-on (1/us)
    parameter real t_ready = 4.0;        // EN to EN_D: range cells join SENSE, OPEN valid (us)
    parameter real tau_range = 1.0;      // settling after the range cells join (us)
    parameter real tau_off = 0.05;       // power-down reset of every state (us)

    // BUFFER
    parameter real gbw = 0.5e6;          // unity-gain bandwidth into c_fit, OUT at 0.3 V (Hz)
    parameter real gbw_low = 0.45e6;     // the same with OUT at 0.05 V, output NMOS in triode (Hz)
    parameter real sr_rise = 3e6;        // rising slew into c_fit (V/s)
    parameter real sr_fall = 6e6;        // falling slew into c_fit (V/s)
    parameter real c_fit = 20e-12;       // load at which gbw and both slews were taken (F)
    parameter real v_offset = 0;         // OUT minus SENSE at 0 V (V)
    parameter real gain_error = 0;       // OUT minus SENSE per volt of SENSE
    parameter real r_clamp = 1e3;        // OUT to VSS in power-down (Ohm)

    // BUFFER OFFSET DURING THE WAKE
    // The floating source of gs_buf charges its gates for microseconds after EN, and the
    // offset follows. A table of knots from the buf_wake testbench carries it, because
    // OpenVAF has no array parameters.
    parameter real off_t1 = 1;         // knot times of the offset table, after EN (us)
    parameter real off_t2 = 2;
    parameter real off_t3 = 3;
    parameter real off_t4 = 4;
    parameter real off_t5 = 5;
    parameter real off_t6 = 6;
    parameter real off_t7 = 7;
    parameter real off_t8 = 8;
    parameter real off_t9 = 9;
    parameter real off_t10 = 10;
    parameter real off_t11 = 11;
    parameter real off_t12 = 12;
    parameter real off_t13 = 13;
    parameter real off_t14 = 14;
    parameter real off_t15 = 15;
    parameter real off_t16 = 16;
    parameter real off_t17 = 17;
    parameter real off_t18 = 18;
    parameter real off_t19 = 19;
    parameter real off_t20 = 20;
    parameter real off_t21 = 21;
    parameter real off_t22 = 22;
    parameter real off_t23 = 23;
    parameter real off_t24 = 24;
    parameter real off_low1 = 0;        // OUT minus SENSE less v_offset at 0.05 V, at each knot (V)
    parameter real off_low2 = 0;
    parameter real off_low3 = 0;
    parameter real off_low4 = 0;
    parameter real off_low5 = 0;
    parameter real off_low6 = 0;
    parameter real off_low7 = 0;
    parameter real off_low8 = 0;
    parameter real off_low9 = 0;
    parameter real off_low10 = 0;
    parameter real off_low11 = 0;
    parameter real off_low12 = 0;
    parameter real off_low13 = 0;
    parameter real off_low14 = 0;
    parameter real off_low15 = 0;
    parameter real off_low16 = 0;
    parameter real off_low17 = 0;
    parameter real off_low18 = 0;
    parameter real off_low19 = 0;
    parameter real off_low20 = 0;
    parameter real off_low21 = 0;
    parameter real off_low22 = 0;
    parameter real off_low23 = 0;
    parameter real off_low24 = 0;
    parameter real off_high1 = 0;       // the same at 0.6 V (V)
    parameter real off_high2 = 0;
    parameter real off_high3 = 0;
    parameter real off_high4 = 0;
    parameter real off_high5 = 0;
    parameter real off_high6 = 0;
    parameter real off_high7 = 0;
    parameter real off_high8 = 0;
    parameter real off_high9 = 0;
    parameter real off_high10 = 0;
    parameter real off_high11 = 0;
    parameter real off_high12 = 0;
    parameter real off_high13 = 0;
    parameter real off_high14 = 0;
    parameter real off_high15 = 0;
    parameter real off_high16 = 0;
    parameter real off_high17 = 0;
    parameter real off_high18 = 0;
    parameter real off_high19 = 0;
    parameter real off_high20 = 0;
    parameter real off_high21 = 0;
    parameter real off_high22 = 0;
    parameter real off_high23 = 0;
    parameter real off_high24 = 0;

    // Loop speed of the buffer over the time since EN, as a multiple of its settled speed, at
    // knots 0.75, 1.25, ... 10.25 us after EN, with SENSE at 0.05 V (low) and 0.6 V (high).
    parameter real spd_low1 = 1;
    parameter real spd_low2 = 1;
    parameter real spd_low3 = 1;
    parameter real spd_low4 = 1;
    parameter real spd_low5 = 1;
    parameter real spd_low6 = 1;
    parameter real spd_low7 = 1;
    parameter real spd_low8 = 1;
    parameter real spd_low9 = 1;
    parameter real spd_low10 = 1;
    parameter real spd_low11 = 1;
    parameter real spd_low12 = 1;
    parameter real spd_low13 = 1;
    parameter real spd_low14 = 1;
    parameter real spd_low15 = 1;
    parameter real spd_low16 = 1;
    parameter real spd_low17 = 1;
    parameter real spd_low18 = 1;
    parameter real spd_low19 = 1;
    parameter real spd_low20 = 1;
    parameter real spd_high1 = 1;
    parameter real spd_high2 = 1;
    parameter real spd_high3 = 1;
    parameter real spd_high4 = 1;
    parameter real spd_high5 = 1;
    parameter real spd_high6 = 1;
    parameter real spd_high7 = 1;
    parameter real spd_high8 = 1;
    parameter real spd_high9 = 1;
    parameter real spd_high10 = 1;
    parameter real spd_high11 = 1;
    parameter real spd_high12 = 1;
    parameter real spd_high13 = 1;
    parameter real spd_high14 = 1;
    parameter real spd_high15 = 1;
    parameter real spd_high16 = 1;
    parameter real spd_high17 = 1;
    parameter real spd_high18 = 1;
    parameter real spd_high19 = 1;
    parameter real spd_high20 = 1;

    // COMPARATOR
    parameter real v_threshold = 0.9;    // SENSE level that asserts OPEN (V)
    parameter real v_step = 5e-3;        // width of the comparator step (V)
    parameter real r_open = 1e3;         // OPEN output resistance (Ohm)

    // SUPPLY
    parameter real i_quiescent = 16e-6;  // enabled supply current less the sensor's (A)
    parameter real i_powerdown = 1e-9;   // power-down supply current (A)

    real vdd, en, high, on_target, range_target, tau_bias, tau_cells;
    real i_ref, cells_on, i_exc, drive;
    real v_target, error, share, gm, i_limit, i_out, ready, v_open;
    real since, weight, dev_low, dev_high, level, speed_low, speed_high, speed;

    analog function real step;
        input x, width;
        real x, width;
        begin
            step = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 40 * width)
                softplus = x;
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    // weight of the knot at here in a piecewise-linear table
    analog function real hat;
        input x, before, here, after;
        real x, before, here, after;
        begin
            if (x <= before || x >= after)
                hat = 0;
            else if (x <= here)
                hat = (x - before) / (here - before);
            else
                hat = (after - x) / (after - here);
        end
    endfunction

// adds the knot at here to the running sums sum_low and sum_high of a table
`define KNOT(sum_low, sum_high, before, here, after, low, high) \
        weight = hat(since, before, here, after); \
        sum_low = sum_low + weight * low; \
        sum_high = sum_high + weight * high;

    analog begin
        vdd = V(VDD, VSS);
        en = step(V(EN, VSS) - vdd / 2, 0.02);
        high = step(V(RANGE, VSS) - vdd / 2, 0.02);

        // CLOCK
        // The clock counts microseconds while EN is high and drains within tau_off when it falls,
        // so every turn-on below restarts from zero at the next wake.
        I(clock) <+ 1e-6 * ddt(V(clock)) - en + (1 - en) * V(clock) / tau_off;

        // TURN-ON
        on_target = en * step(V(clock) - t_on, 0.02);
        range_target = en * high * step(V(clock) - t_ready, 0.02);
        tau_bias = tau_off + en * (tau_on - tau_off);
        tau_cells = tau_off + en * (tau_range - tau_off);
        // As the comparator's SENSE-side input forms its channel, SENSE lifts the comparator
        // tail, whose cascode gate on VBN moves the bias line.
        drive = k_comp * softplus(V(SENSE, VSS) - v_comp, v_comp_width);
        I(bias) <+ 1e-6 * ddt(V(bias)) - sr_on * tanh((on_target - V(bias)) / (sr_on * tau_bias))
                   - 1e-6 * ddt(drive);
        I(cells) <+ 1e-6 * ddt(V(cells)) - sr_on * tanh((range_target - V(cells)) / (sr_on * tau_cells))
                    - 1e-6 * ddt(drive);

        // REFERENCE INPUT
        // The pin sinks the reference only while enabled, so the chip's source sits at its
        // own compliance in power-down.
        i_ref = en * softplus(V(IBIAS, VSS) - v_ibias, 5e-3) / r_ibias;
        I(IBIAS, VSS) <+ i_ref + 1e-12 * V(IBIAS, VSS);

        // EXCITATION
        // The range cells pass a switch, so they leave the 100 uA range well before the others.
        cells_on = n_base * V(bias) * step(V(VDD, SENSE) - v_headroom, v_knee)
                   + high * (n_range - n_base) * V(cells) * step(V(VDD, SENSE) - v_headroom_range, v_knee_range);
        i_exc = cells_on * i_ref * (1 + exc_error + exc_slope * V(SENSE, VSS));
        I(VDD, SENSE) <+ i_exc;
        I(SENSE, VSS) <+ c_sense * ddt(V(SENSE, VSS));

        // OFFSET TABLE
        // held at its first knot before the table starts and at its last after it ends
        since = V(clock);
        dev_low = 0;
        dev_high = 0;
        `KNOT(dev_low, dev_high, -1e6, off_t1, off_t2, off_low1, off_high1)
        `KNOT(dev_low, dev_high, off_t1, off_t2, off_t3, off_low2, off_high2)
        `KNOT(dev_low, dev_high, off_t2, off_t3, off_t4, off_low3, off_high3)
        `KNOT(dev_low, dev_high, off_t3, off_t4, off_t5, off_low4, off_high4)
        `KNOT(dev_low, dev_high, off_t4, off_t5, off_t6, off_low5, off_high5)
        `KNOT(dev_low, dev_high, off_t5, off_t6, off_t7, off_low6, off_high6)
        `KNOT(dev_low, dev_high, off_t6, off_t7, off_t8, off_low7, off_high7)
        `KNOT(dev_low, dev_high, off_t7, off_t8, off_t9, off_low8, off_high8)
        `KNOT(dev_low, dev_high, off_t8, off_t9, off_t10, off_low9, off_high9)
        `KNOT(dev_low, dev_high, off_t9, off_t10, off_t11, off_low10, off_high10)
        `KNOT(dev_low, dev_high, off_t10, off_t11, off_t12, off_low11, off_high11)
        `KNOT(dev_low, dev_high, off_t11, off_t12, off_t13, off_low12, off_high12)
        `KNOT(dev_low, dev_high, off_t12, off_t13, off_t14, off_low13, off_high13)
        `KNOT(dev_low, dev_high, off_t13, off_t14, off_t15, off_low14, off_high14)
        `KNOT(dev_low, dev_high, off_t14, off_t15, off_t16, off_low15, off_high15)
        `KNOT(dev_low, dev_high, off_t15, off_t16, off_t17, off_low16, off_high16)
        `KNOT(dev_low, dev_high, off_t16, off_t17, off_t18, off_low17, off_high17)
        `KNOT(dev_low, dev_high, off_t17, off_t18, off_t19, off_low18, off_high18)
        `KNOT(dev_low, dev_high, off_t18, off_t19, off_t20, off_low19, off_high19)
        `KNOT(dev_low, dev_high, off_t19, off_t20, off_t21, off_low20, off_high20)
        `KNOT(dev_low, dev_high, off_t20, off_t21, off_t22, off_low21, off_high21)
        `KNOT(dev_low, dev_high, off_t21, off_t22, off_t23, off_low22, off_high22)
        `KNOT(dev_low, dev_high, off_t22, off_t23, off_t24, off_low23, off_high23)
        `KNOT(dev_low, dev_high, off_t23, off_t24, 1e6, off_low24, off_high24)
        level = min(max((V(SENSE, VSS) - 0.05) / 0.55, 0), 1);

        // LOOP SPEED TABLE
        // held at its first knot before 0.75 us and at its last after 10.25 us
        speed_low = 0;
        speed_high = 0;
        `KNOT(speed_low, speed_high, -1e6, 0.75, 1.25, spd_low1, spd_high1)
        `KNOT(speed_low, speed_high, 0.75, 1.25, 1.75, spd_low2, spd_high2)
        `KNOT(speed_low, speed_high, 1.25, 1.75, 2.25, spd_low3, spd_high3)
        `KNOT(speed_low, speed_high, 1.75, 2.25, 2.75, spd_low4, spd_high4)
        `KNOT(speed_low, speed_high, 2.25, 2.75, 3.25, spd_low5, spd_high5)
        `KNOT(speed_low, speed_high, 2.75, 3.25, 3.75, spd_low6, spd_high6)
        `KNOT(speed_low, speed_high, 3.25, 3.75, 4.25, spd_low7, spd_high7)
        `KNOT(speed_low, speed_high, 3.75, 4.25, 4.75, spd_low8, spd_high8)
        `KNOT(speed_low, speed_high, 4.25, 4.75, 5.25, spd_low9, spd_high9)
        `KNOT(speed_low, speed_high, 4.75, 5.25, 5.75, spd_low10, spd_high10)
        `KNOT(speed_low, speed_high, 5.25, 5.75, 6.25, spd_low11, spd_high11)
        `KNOT(speed_low, speed_high, 5.75, 6.25, 6.75, spd_low12, spd_high12)
        `KNOT(speed_low, speed_high, 6.25, 6.75, 7.25, spd_low13, spd_high13)
        `KNOT(speed_low, speed_high, 6.75, 7.25, 7.75, spd_low14, spd_high14)
        `KNOT(speed_low, speed_high, 7.25, 7.75, 8.25, spd_low15, spd_high15)
        `KNOT(speed_low, speed_high, 7.75, 8.25, 8.75, spd_low16, spd_high16)
        `KNOT(speed_low, speed_high, 8.25, 8.75, 9.25, spd_low17, spd_high17)
        `KNOT(speed_low, speed_high, 8.75, 9.25, 9.75, spd_low18, spd_high18)
        `KNOT(speed_low, speed_high, 9.25, 9.75, 10.25, spd_low19, spd_high19)
        `KNOT(speed_low, speed_high, 9.75, 10.25, 1e6, spd_low20, spd_high20)
        speed = speed_low + level * (speed_high - speed_low);

        // BUFFER
        v_target = V(SENSE, VSS) * (1 + gain_error) + v_offset
                   + en * (dev_low + level * (dev_high - dev_low));
        error = v_target - V(OUT, VSS);
        // bandwidth taken linearly from 0.05 to 0.3 V on OUT and held outside
        share = softplus((V(OUT, VSS) - 0.05) / 0.25, 0.05) - softplus((V(OUT, VSS) - 0.3) / 0.25, 0.05);
        gm = `M_TWO_PI * (gbw_low + (gbw - gbw_low) * share) * c_fit * V(bias) * speed;
        if (error > 0)
            i_limit = sr_rise * c_fit * V(bias) + 1e-12;
        else
            i_limit = sr_fall * c_fit * V(bias) + 1e-12;
        i_out = i_limit * tanh(gm * error / i_limit);
        I(VDD, OUT) <+ max(i_out, 0);
        I(OUT, VSS) <+ max(-i_out, 0);
        I(OUT, VSS) <+ (1 - en) * V(OUT, VSS) / r_clamp + 1e-12 * V(OUT, VSS);

        // COMPARATOR
        ready = en * step(V(clock) - t_ready, 0.02);
        v_open = vdd * ready * step(V(SENSE, VSS) - v_threshold, v_step);
        I(OPEN, VSS) <+ (V(OPEN, VSS) - v_open) / r_open;

        // SUPPLY
        I(VDD, VSS) <+ en * i_quiescent + (1 - en) * i_powerdown;
    end
endmodule
