`timescale 1ps / 1fs

module pll_model (
    input  logic        ref_clk,
    input  logic [3:0]  band,
    input  logic [4:0]  n,
    input  logic [3:0]  coarse,
    input  logic [5:0]  fine,
    input  logic        pump_en,
    input  logic        pump_low,
    input  logic        preset,
    input  logic        inj_en,
    input  logic        pd,
    output logic        fb,
    output logic        near,
    output logic        miss,
    output logic        late,
    output real         vctrl,
    output real         ring_hz,
    output real         phase_error_ps,
    output real         timing_error_ps
);

    localparam int  MAX_POINTS = 16;
    localparam real TICK_MIN = 1e-9;
    localparam real TICK_MAX = 500e-9;
    localparam real TICK_VOLTS = 2e-3;
    // a filter this close to its rest point is taken as at rest, which its exponentials never quite reach
    localparam real REST_VOLTS = 1e-12;
    localparam real DUE = 1e-15;
    localparam real SECANT_VOLTS = 1e-6;
    localparam real NEVER = 1e9;

    // fitted parameters
    real vdd, r_ohm, c1_f, c2_f;
    real icp_up, icp_dn, icp_low_ratio, preset_v, preset_r, vctrl_min, vctrl_max;
    real pfd_reset, pfd_offset, near_early, near_late, overlap_current;
    real divider_delay, null_to_out, null_period, null_slope, detector_offset_v;
    real line_base, line_coarse_end, line_fine_end;
    real f_mid [0:15];
    real f_low [0:15];
    real f_high [0:15];
    real f_bottom [0:15];
    real f_top [0:15];
    bit  measured_mid [0:15];
    bit  measured_shape [0:15];
    int  shape_points [0:15];
    real shape_swing, shape_mid, shape_bottom, shape_top, ring_pole;
    int  inject_count;
    real inject_error [0:MAX_POINTS-1];
    real inject_correction [0:MAX_POINTS-1];

    // ring band model
    real period_base, period_bit [0:3], period_bend;
    real shape_slope [0:15], shape_curve [0:15], shape_low_curve [0:15], shape_high_curve [0:15];

    // state
    real now_s, theta, v_c1, v_c2, v_ring;
    real target, fb_rise_at, fb_fall_at, reset_at, pulse_at;
    real up_at, dn_at;
    logic up, dn, miss_first;
    int  held;

    // equations

    function automatic real band_period(input int code);
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (code[bit_index]) sum += period_bit[bit_index];
        return period_base + sum + period_bend * sum * sum;
    endfunction

    // f(band, vctrl) = shape(vctrl - VDD/2) / period(band): a quadratic within the swing, an outer
    // quadratic on each side out to the end points, and flat beyond them, where the ring has no gain
    real shape_value, shape_gain;

    function automatic bit beyond_span(input real v);
        return v < shape_bottom || v > shape_top;
    endfunction

    function automatic void shape_at(input int code, input real v);
        real x, u, edge_slope;
        x = ((v < shape_bottom) ? shape_bottom : ((v > shape_top) ? shape_top : v)) - shape_mid;
        if (x < -shape_swing) begin
            u = x + shape_swing;
            edge_slope = shape_slope[code] - 2.0 * shape_curve[code] * shape_swing;
            shape_value = 1.0 - shape_slope[code] * shape_swing + shape_curve[code] * shape_swing * shape_swing
                          + edge_slope * u + shape_low_curve[code] * u * u;
            shape_gain = edge_slope + 2.0 * shape_low_curve[code] * u;
        end else if (x > shape_swing) begin
            u = x - shape_swing;
            edge_slope = shape_slope[code] + 2.0 * shape_curve[code] * shape_swing;
            shape_value = 1.0 + shape_slope[code] * shape_swing + shape_curve[code] * shape_swing * shape_swing
                          + edge_slope * u + shape_high_curve[code] * u * u;
            shape_gain = edge_slope + 2.0 * shape_high_curve[code] * u;
        end else begin
            shape_value = 1.0 + shape_slope[code] * x + shape_curve[code] * x * x;
            shape_gain = shape_slope[code] + 2.0 * shape_curve[code] * x;
        end
        if (beyond_span(v)) shape_gain = 0.0;
    endfunction

    // every real a function reads costs Icarus a lookup, so f and Kvco are kept for the last vctrl
    real  known_v, known_f, known_kvco;
    logic [3:0] known_band;
    logic known_pd;

    function automatic void ring_at(input real v);
        real period;
        if (v == known_v && band === known_band && pd === known_pd) return;
        known_v = v;
        known_band = band;
        known_pd = pd;
        if (pd) begin
            known_f = 0.0;
            known_kvco = 0.0;
            return;
        end
        period = band_period(band);
        shape_at(band, v);
        known_f = shape_value / period;
        known_kvco = shape_gain / period;
    endfunction

    function automatic real ring_frequency(input real v);
        ring_at(v);
        return known_f;
    endfunction

    function automatic real ring_kvco(input real v);
        ring_at(v);
        return known_kvco;
    endfunction

    // while UP and DN overlap the pump nets the charge that puts its balance at the fitted offset
    function automatic real pump_current();
        real current;
        if (!pump_en || pd) return 0.0;
        if (up && dn) current = overlap_current;
        else current = (up ? icp_up : 0.0) - (dn ? icp_dn : 0.0);
        return current * (pump_low ? icp_low_ratio : 1.0);
    endfunction

    function automatic real line_delay(input int coarse_code, input int fine_code);
        return line_base + coarse_code * (line_coarse_end - line_base) / 15.0
               + fine_code * (line_fine_end - line_base) / 63.0;
    endfunction

    // correction of one pulse at a timing error, from the fitted table; it falls
    // linearly to zero at half a ring period outside the table
    function automatic real injection(input real error, input real period);
        real low_e, high_e;
        if (inject_count < 2) return 0.0;
        if (error <= inject_error[0]) begin
            low_e = -0.5 * period;
            if (error <= low_e) return 0.0;
            return inject_correction[0] * (error - low_e) / (inject_error[0] - low_e);
        end
        if (error >= inject_error[inject_count-1]) begin
            high_e = 0.5 * period;
            if (error >= high_e) return 0.0;
            return inject_correction[inject_count-1] * (high_e - error) / (high_e - inject_error[inject_count-1]);
        end
        for (int k = 0; k < inject_count - 1; k++)
            if (error < inject_error[k+1])
                return inject_correction[k] + (inject_correction[k+1] - inject_correction[k])
                       * (error - inject_error[k]) / (inject_error[k+1] - inject_error[k]);
        return 0.0;
    endfunction

    // pump and filter: exact solution of R, C1 and C2 (and the preset divider when it is on)
    // under a constant current over tau, left in solved_c1, solved_c2 and solved_area
    real solved_c1, solved_c2, solved_area;
    // and vctrl over the step as solved_base + solved_ramp t + the sum of solved_amp[k] exp(-t / solved_tc[k])
    real solved_base, solved_ramp, solved_amp [0:1], solved_tc [0:1];
    int  solved_terms;

    function automatic void filter_step(input real tau, input real current, input logic tied,
                                        input real c1_v, input real c2_v);
        real area;
        real ctotal, cseries, tf, q, d, d_end, e, a11, a12, a21, a22, b1, g;
        real lambda [0:1], u1 [0:1], u2 [0:1], coeff [0:1], vfinal, det, trace, root, x1, x2;
        if (held != 0) begin : at_limit
            // the pump supplies only what keeps vctrl at its limit, and C1 follows through R
            c2_v = (held > 0) ? vctrl_max : vctrl_min;
            area = c2_v * tau;
            solved_base = c2_v;
            solved_ramp = 0.0;
            solved_terms = 0;
            c1_v = c2_v + (c1_v - c2_v) * $exp(-tau / (r_ohm * c1_f));
        end else if (current == 0.0 && $abs(c1_v - c2_v) < REST_VOLTS
                     && (!tied || $abs(c2_v - preset_v) < REST_VOLTS)) begin : at_rest
            if (tied) c2_v = preset_v;
            c1_v = c2_v;
            area = c2_v * tau;
            solved_base = c2_v;
            solved_ramp = 0.0;
            solved_terms = 0;
        end else if (!tied) begin
            ctotal = c1_f + c2_f;
            cseries = c1_f * c2_f / ctotal;
            tf = r_ohm * cseries;
            q = c1_f * c1_v + c2_f * c2_v;
            d = c2_v - c1_v;
            d_end = current * r_ohm * cseries / c2_f;
            e = $exp(-tau / tf);
            solved_base = (q + c1_f * d_end) / ctotal;
            solved_ramp = current / ctotal;
            solved_amp[0] = c1_f * (d - d_end) / ctotal;
            solved_tc[0] = tf;
            solved_terms = 1;
            area = (q * tau + 0.5 * current * tau * tau
                    + c1_f * (d_end * tau + (d - d_end) * tf * (1.0 - e))) / ctotal;
            q = q + current * tau;
            d = d_end + (d - d_end) * e;
            c2_v = (q + c1_f * d) / ctotal;
            c1_v = (q - c2_f * d) / ctotal;
        end else begin : preset_divider
            g = 1.0 / preset_r;
            a11 = -(g + 1.0 / r_ohm) / c2_f;
            a12 = 1.0 / (r_ohm * c2_f);
            a21 = 1.0 / (r_ohm * c1_f);
            a22 = -1.0 / (r_ohm * c1_f);
            b1 = (current + g * preset_v) / c2_f;
            vfinal = preset_v + current / g;
            trace = a11 + a22;
            det = a11 * a22 - a12 * a21;
            root = $sqrt(trace * trace / 4.0 - det);
            lambda[0] = trace / 2.0 + root;
            lambda[1] = trace / 2.0 - root;
            for (int k = 0; k < 2; k++) begin
                u1[k] = a12;
                u2[k] = lambda[k] - a11;
            end
            x1 = c2_v - vfinal;
            x2 = c1_v - vfinal;
            det = u1[0] * u2[1] - u1[1] * u2[0];
            coeff[0] = (x1 * u2[1] - x2 * u1[1]) / det;
            coeff[1] = (u1[0] * x2 - u2[0] * x1) / det;
            area = vfinal * tau;
            solved_base = vfinal;
            solved_ramp = 0.0;
            solved_terms = 2;
            for (int k = 0; k < 2; k++) begin
                solved_amp[k] = coeff[k] * u1[k];
                solved_tc[k] = -1.0 / lambda[k];
            end
            c2_v = vfinal;
            c1_v = vfinal;
            for (int k = 0; k < 2; k++) begin
                e = $exp(lambda[k] * tau);
                area += coeff[k] * u1[k] * (e - 1.0) / lambda[k];
                c2_v += coeff[k] * u1[k] * e;
                c1_v += coeff[k] * u2[k] * e;
            end
        end
        solved_c1 = c1_v;
        solved_c2 = c2_v;
        solved_area = area;
    endfunction

    // the ring follows vctrl through its control pole, solved exactly for each term of vctrl,
    // left in solved_ring and solved_ring_area
    real solved_ring, solved_ring_area;

    function automatic void ring_step(input real tau);
        real ep, ef, gain;
        if (solved_terms == 0 && solved_ramp == 0.0 && $abs(v_ring - solved_base) < REST_VOLTS) begin
            solved_ring = solved_base;
            solved_ring_area = solved_base * tau;
            return;
        end
        if (ring_pole <= 0.0) begin
            solved_ring = solved_c2;
            solved_ring_area = solved_area;
            return;
        end
        ep = $exp(-tau / ring_pole);
        solved_ring = v_ring * ep + solved_base * (1.0 - ep) + solved_ramp * (tau - ring_pole * (1.0 - ep));
        solved_ring_area = v_ring * ring_pole * (1.0 - ep) + solved_base * (tau - ring_pole * (1.0 - ep))
                           + solved_ramp * (0.5 * tau * tau - ring_pole * tau + ring_pole * ring_pole * (1.0 - ep));
        for (int k = 0; k < solved_terms; k++) begin
            if ($abs(solved_tc[k] - ring_pole) > 1e-3 * ring_pole) begin
                gain = solved_amp[k] * solved_tc[k] / (solved_tc[k] - ring_pole);
                ef = $exp(-tau / solved_tc[k]);
                solved_ring += gain * (ef - ep);
                solved_ring_area += gain * (solved_tc[k] * (1.0 - ef) - ring_pole * (1.0 - ep));
            end else begin
                solved_ring += solved_amp[k] * tau / ring_pole * ep;
                solved_ring_area += solved_amp[k] * (ring_pole * (1.0 - ep) - tau * ep);
            end
        end
    endfunction

    // ring phase after tau with the frequency linearised at the start of the step. A step that starts
    // or ends beyond a fitted end point takes the secant between its ends instead, because the tangent
    // on the flat side would miss the ring's return into the span when vctrl jumps back.
    function automatic real phase_after(input real tau);
        real f0, gain;
        filter_step(tau, pump_current(), preset && !pd, v_c1, v_c2);
        ring_step(tau);
        if ((beyond_span(v_ring) || beyond_span(solved_ring)) && $abs(solved_ring - v_ring) > SECANT_VOLTS) begin
            gain = ring_frequency(solved_ring);
            f0 = ring_frequency(v_ring);
            gain = (gain - f0) / (solved_ring - v_ring);
        end else begin
            f0 = ring_frequency(v_ring);
            gain = ring_kvco(v_ring);
        end
        return theta + f0 * tau + gain * (solved_ring_area - v_ring * tau);
    endfunction

    task automatic advance(input real moment);
        real tau;
        tau = moment - now_s;
        if (tau > 0.0) begin
            theta = phase_after(tau);
            v_c1 = solved_c1;
            v_c2 = solved_c2;
            v_ring = solved_ring;
        end
        now_s = moment;
        vctrl = v_c2;
        ring_hz = ring_frequency(v_ring);
    endtask

    // the ring phase runs straight while vctrl and the ring stand still
    function automatic bit steady();
        if ($abs(v_ring - v_c2) >= REST_VOLTS) return 1'b0;
        if (held != 0) return 1'b1;
        return pump_current() == 0.0 && $abs(v_c1 - v_c2) < REST_VOLTS
               && (!(preset && !pd) || $abs(v_c2 - preset_v) < REST_VOLTS);
    endfunction

    // time at which the ring phase reaches target, if it does within horizon
    function automatic real crossing_time(input real horizon);
        real tau, f0, step, low, high, value;
        f0 = ring_frequency(v_ring);
        if (f0 <= 0.0) return NEVER;
        if (target - theta > 1.5 * f0 * horizon) return NEVER;
        if (steady()) begin
            tau = (target - theta) / f0;
            return (tau > horizon) ? NEVER : now_s + tau + 2e-15;
        end
        low = 0.0;
        high = horizon;
        if (phase_after(high) < target) return NEVER;
        tau = (target - theta) / f0;
        if (tau <= low || tau >= high) tau = 0.5 * (low + high);
        for (int iteration = 0; iteration < 60; iteration++) begin
            value = phase_after(tau) - target;
            if (value < 0.0) low = tau; else high = tau;
            step = value / f0;
            if (step < 1e-17 && step > -1e-17) break;
            tau = tau - step;
            if (tau <= low || tau >= high) tau = 0.5 * (low + high);
        end

        // round up past the simulator's 1 fs grid, or the wait rounds to zero and the phase stops short
        return now_s + tau + 2e-15;
    endfunction

    // the ring frequency is linearised over each step, so steps end before vctrl moves far
    function automatic real tick();
        real rate;
        if (held != 0) return TICK_MAX;
        rate = pump_current() / c2_f - (v_c2 - v_c1) / (r_ohm * c2_f);
        if (preset && !pd) rate += (preset_v - v_c2) / (preset_r * c2_f);
        if (rate < 0.0) rate = -rate;
        if (rate * TICK_MAX < TICK_VOLTS) return TICK_MAX;
        if (rate * TICK_MIN > TICK_VOLTS) return TICK_MIN;
        return TICK_VOLTS / rate;
    endfunction

    // vctrl at the ends of the pump's range: the step ends where vctrl reaches a limit, and vctrl is
    // held there for as long as the pump drives it outward
    function automatic real voltage_at(input real tau);
        real value;
        value = solved_base + solved_ramp * tau;
        for (int k = 0; k < solved_terms; k++) value += solved_amp[k] * $exp(-tau / solved_tc[k]);
        return value;
    endfunction

    function automatic bit outside(input real value);
        return value > vctrl_max || value < vctrl_min;
    endfunction

    function automatic real limit_time(input real horizon);
        real low, high, middle, reach;
        if (held != 0 || horizon <= 0.0) return NEVER;
        reach = $abs(v_c2 - v_c1) + $abs(pump_current()) * (horizon / (c1_f + c2_f) + r_ohm);
        if (preset && !pd) reach += $abs(preset_v - v_c2);
        if (v_c2 + reach < vctrl_max && v_c2 - reach > vctrl_min) return NEVER;
        filter_step(horizon, pump_current(), preset && !pd, v_c1, v_c2);
        if (!outside(solved_c2)) return NEVER;
        low = 0.0;
        high = horizon;
        for (int iteration = 0; iteration < 50; iteration++) begin
            middle = 0.5 * (low + high);
            if (outside(voltage_at(middle))) high = middle; else low = middle;
        end
        return now_s + high + 2e-15;
    endfunction

    // current into C2 with vctrl at value
    function automatic real inflow(input real value);
        real current;
        current = pump_current() + (v_c1 - value) / r_ohm;
        if (preset && !pd) current += (preset_v - value) / preset_r;
        return current;
    endfunction

    task automatic update_hold();
        if (v_c2 > vctrl_max) v_c2 = vctrl_max;
        if (v_c2 < vctrl_min) v_c2 = vctrl_min;
        held = 0;
        if (v_c2 >= vctrl_max - 1e-9 && inflow(vctrl_max) > 0.0) begin
            held = 1;
            v_c2 = vctrl_max;
        end else if (v_c2 <= vctrl_min + 1e-9 && inflow(vctrl_min) < 0.0) begin
            held = -1;
            v_c2 = vctrl_min;
        end
        vctrl = v_c2;
    endtask

    // events

    task automatic pfd_compare();
        real error;
        if (up && dn && reset_at >= NEVER) begin
            error = dn_at - up_at;
            near = (error > -near_early) && (error < near_late);
            phase_error_ps = error * 1e12;
            reset_at = now_s + pfd_reset;
        end
    endtask

    task automatic on_ref();
        int fine_code;
        if (!up && reset_at >= NEVER) begin
            up = 1'b1;
            up_at = now_s;
        end
        pfd_compare();
        fine_code = fine;
        if (!pd) pulse_at = now_s + line_delay(coarse, fine_code);
    endtask

    task automatic on_fb_rise();
        logic sampled;
        fb = 1'b1;

        // lost reference: dn and not up at two successive fb edges
        sampled = dn && !up;
        miss = miss_first && sampled;
        miss_first = sampled;

        if (!dn && reset_at >= NEVER) begin
            dn = 1'b1;
            dn_at = now_s;
        end
        pfd_compare();
    endtask

    task automatic on_pulse();
        real null_phase, offset, period, error, correction, residual, f0;
        f0 = ring_frequency(v_ring);
        if (f0 <= 0.0) return;
        period = 1.0 / f0;
        null_phase = -null_to_out / null_period;
        offset = theta - null_phase;
        offset = offset - $floor(offset + 0.5);
        error = offset * period;
        correction = inj_en ? injection(error, period) : 0.0;
        if (inj_en) theta = theta - correction * f0;
        residual = error - correction;
        timing_error_ps = error * 1e12;
        late = (-null_slope * residual) > detector_offset_v;
    endtask

    // parameter file

    string seen [$];

    function automatic bit listed(input string name);
        foreach (seen[k])
            if (seen[k] == name) return 1'b1;
        return 1'b0;
    endfunction

    task automatic read_params();
        string file_name, line, name, text, rest;
        real value;
        int handle, index, code;
        string required [$];
        if (!$value$plusargs("params=%s", file_name)) $fatal(1, "pll_model: no +params=FILE");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "pll_model: cannot open %s", file_name);
        inject_count = 0;
        for (int k = 0; k < 16; k++) begin
            measured_mid[k] = 1'b0;
            measured_shape[k] = 1'b0;
            shape_points[k] = 0;
        end
        while (!$feof(handle)) begin
            line = "";
            code = $fgets(line, handle);
            if (code == 0 || line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            text = "";
            rest = "";
            if ($sscanf(line, "%s = %s %s", name, text, rest) != 2 || $sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "pll_model: unreadable line in %s: %s", file_name, line);
            seen.push_back(name);
            if (name == "vdd") vdd = value;
            else if (name == "filter_r_ohm") r_ohm = value;
            else if (name == "filter_c1_f") c1_f = value;
            else if (name == "filter_c2_f") c2_f = value;
            else if (name == "icp_up_a") icp_up = value;
            else if (name == "icp_dn_a") icp_dn = value;
            else if (name == "icp_low_ratio") icp_low_ratio = value;
            else if (name == "preset_v") preset_v = value;
            else if (name == "preset_r_ohm") preset_r = value;
            else if (name == "vctrl_min_v") vctrl_min = value;
            else if (name == "vctrl_max_v") vctrl_max = value;
            else if (name == "pfd_reset_s") pfd_reset = value;
            else if (name == "pfd_offset_s") pfd_offset = value;
            else if (name == "near_early_s") near_early = value;
            else if (name == "near_late_s") near_late = value;
            else if (name == "divider_delay_s") divider_delay = value;
            else if (name == "null_to_out_s") null_to_out = value;
            else if (name == "null_period_s") null_period = value;
            else if (name == "null_slope_v_per_s") null_slope = value;
            else if (name == "detector_offset_v") detector_offset_v = value;
            else if (name == "line_c00_f00_s") line_base = value;
            else if (name == "line_c15_f00_s") line_coarse_end = value;
            else if (name == "line_c00_f63_s") line_fine_end = value;
            else if (name == "ring_shape_swing_v") shape_swing = value;
            else if (name == "ring_mid_v") shape_mid = value;
            else if (name == "ring_bottom_v") shape_bottom = value;
            else if (name == "ring_top_v") shape_top = value;
            else if (name == "ring_pole_s") ring_pole = value;
            else if ($sscanf(name, "ring_f_b%d_mid_hz", index) == 1 && name == $sformatf("ring_f_b%02d_mid_hz", index)) begin
                f_mid[index] = value;
                measured_mid[index] = 1'b1;
            end else if ($sscanf(name, "ring_f_b%d_low_hz", index) == 1 && name == $sformatf("ring_f_b%02d_low_hz", index)) begin
                f_low[index] = value;
                measured_shape[index] = 1'b1;
                shape_points[index]++;
            end else if ($sscanf(name, "ring_f_b%d_high_hz", index) == 1 && name == $sformatf("ring_f_b%02d_high_hz", index)) begin
                f_high[index] = value;
                measured_shape[index] = 1'b1;
                shape_points[index]++;
            end else if ($sscanf(name, "ring_f_b%d_bottom_hz", index) == 1 && name == $sformatf("ring_f_b%02d_bottom_hz", index)) begin
                f_bottom[index] = value;
                measured_shape[index] = 1'b1;
                shape_points[index]++;
            end else if ($sscanf(name, "ring_f_b%d_top_hz", index) == 1 && name == $sformatf("ring_f_b%02d_top_hz", index)) begin
                f_top[index] = value;
                measured_shape[index] = 1'b1;
                shape_points[index]++;
            end else if ($sscanf(name, "inject_e%d_s", index) == 1 && name == $sformatf("inject_e%0d_s", index)) begin
                if (index >= MAX_POINTS) $fatal(1, "pll_model: more than %0d injection points", MAX_POINTS);
                inject_error[index] = value;
                if (index + 1 > inject_count) inject_count = index + 1;
            end else if ($sscanf(name, "inject_c%d_s", index) == 1 && name == $sformatf("inject_c%0d_s", index)) begin
                if (index >= MAX_POINTS) $fatal(1, "pll_model: more than %0d injection points", MAX_POINTS);
                inject_correction[index] = value;
            end
        end
        $fclose(handle);
        required = '{"vdd", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "icp_up_a", "icp_dn_a", "icp_low_ratio",
                     "preset_v", "preset_r_ohm", "vctrl_min_v", "vctrl_max_v",
                     "pfd_reset_s", "pfd_offset_s", "near_early_s", "near_late_s",
                     "divider_delay_s", "null_to_out_s", "null_period_s", "null_slope_v_per_s",
                     "detector_offset_v", "line_c00_f00_s", "line_c15_f00_s", "line_c00_f63_s",
                     "ring_shape_swing_v", "ring_mid_v", "ring_bottom_v", "ring_top_v", "ring_pole_s",
                     "ring_f_b00_mid_hz", "ring_f_b01_mid_hz", "ring_f_b02_mid_hz",
                     "ring_f_b04_mid_hz", "ring_f_b08_mid_hz", "ring_f_b15_mid_hz",
                     "ring_f_b00_bottom_hz", "ring_f_b00_low_hz", "ring_f_b00_high_hz", "ring_f_b00_top_hz",
                     "ring_f_b15_bottom_hz", "ring_f_b15_low_hz", "ring_f_b15_high_hz", "ring_f_b15_top_hz"};
        foreach (required[k])
            if (!listed(required[k])) $fatal(1, "pll_model: %s lacks %s", file_name, required[k]);
        if (!(0.0 < shape_bottom && shape_bottom < shape_mid - shape_swing && shape_swing > 0.0
              && shape_mid + shape_swing < shape_top && shape_top < vdd))
            $fatal(1, "pll_model: the ring's fit points %g, %g, %g, %g and %g V do not rise inside the supply",
                   shape_bottom, shape_mid - shape_swing, shape_mid, shape_mid + shape_swing, shape_top);
        for (int k = 0; k < 16; k++)
            if (measured_shape[k] && shape_points[k] != 4)
                $fatal(1, "pll_model: band %0d has %0d of the four shape points", k, shape_points[k]);
        if (!(icp_low_ratio > 0.0 && icp_low_ratio <= 1.0))
            $fatal(1, "pll_model: icp_low_ratio %g is not a cut of the pump current", icp_low_ratio);
        if (!(vctrl_min >= 0.0 && vctrl_min < preset_v && preset_v < vctrl_max && vctrl_max <= vdd))
            $fatal(1, "pll_model: the pump's range %g to %g V does not hold the preset %g V inside the supply",
                   vctrl_min, vctrl_max, preset_v);
        if (pfd_offset != 0.0 && !(pfd_reset > 0.0))
            $fatal(1, "pll_model: a pfd offset needs a reset width to carry its charge");
        overlap_current = (pfd_reset > 0.0) ? -pfd_offset * ((pfd_offset < 0.0) ? icp_dn : icp_up) / pfd_reset : 0.0;
        for (int k = 0; k < inject_count; k++)
            if (!listed($sformatf("inject_e%0d_s", k)) || !listed($sformatf("inject_c%0d_s", k)))
                $fatal(1, "pll_model: injection point %0d is incomplete", k);
    endtask

    // period(band) = base + sum of the bits' steps, bent by the band 15 point
    task automatic build_ring();
        real sum, weight, low, high, below, above, low_slope, high_slope, bottom_slope, top_slope;
        int lower, upper;
        period_base = 1.0 / f_mid[0];
        for (int bit_index = 0; bit_index < 4; bit_index++)
            period_bit[bit_index] = 1.0 / f_mid[1 << bit_index] - period_base;
        sum = period_bit[0] + period_bit[1] + period_bit[2] + period_bit[3];
        period_bend = (1.0 / f_mid[15] - period_base - sum) / (sum * sum);

        // each outer piece meets the inner quadratic with its value and slope and passes through the
        // end point; the coefficients, fitted at the measured bands, go linearly between them
        below = shape_mid - shape_swing - shape_bottom;
        above = shape_top - shape_mid - shape_swing;
        for (int code = 0; code < 16; code++)
            if (measured_shape[code]) begin
                if (!measured_mid[code]) $fatal(1, "pll_model: band %0d has a shape but no mid point", code);
                low = f_low[code] / f_mid[code];
                high = f_high[code] / f_mid[code];
                shape_slope[code] = (high - low) / (2.0 * shape_swing);
                shape_curve[code] = (high + low - 2.0) / (2.0 * shape_swing * shape_swing);
                low_slope = shape_slope[code] - 2.0 * shape_curve[code] * shape_swing;
                high_slope = shape_slope[code] + 2.0 * shape_curve[code] * shape_swing;
                shape_low_curve[code] = (f_bottom[code] / f_mid[code] - low + low_slope * below) / (below * below);
                shape_high_curve[code] = (f_top[code] / f_mid[code] - high - high_slope * above) / (above * above);
                bottom_slope = low_slope - 2.0 * shape_low_curve[code] * below;
                top_slope = high_slope + 2.0 * shape_high_curve[code] * above;
                if (!(f_bottom[code] > 0.0 && low_slope > 0.0 && high_slope > 0.0 && bottom_slope > 0.0 && top_slope > 0.0))
                    $fatal(1, "pll_model: band %0d's fitted frequencies do not rise with vctrl from %g to %g V",
                           code, shape_bottom, shape_top);
            end
        for (int code = 0; code < 16; code++)
            if (!measured_shape[code]) begin
                lower = code;
                while (!measured_shape[lower]) lower--;
                upper = code;
                while (!measured_shape[upper]) upper++;
                weight = real'(code - lower) / real'(upper - lower);
                shape_slope[code] = (1.0 - weight) * shape_slope[lower] + weight * shape_slope[upper];
                shape_curve[code] = (1.0 - weight) * shape_curve[lower] + weight * shape_curve[upper];
                shape_low_curve[code] = (1.0 - weight) * shape_low_curve[lower] + weight * shape_low_curve[upper];
                shape_high_curve[code] = (1.0 - weight) * shape_high_curve[lower] + weight * shape_high_curve[upper];
            end
    endtask

    // main loop

    real start_vctrl, start_phase, next_at, horizon;
    logic ref_level, input_seen;

    initial begin
        read_params();
        build_ring();
        if (!$value$plusargs("vctrl0=%f", start_vctrl)) start_vctrl = preset_v;
        if (!$value$plusargs("phase0=%f", start_phase)) start_phase = 0.0;
        if (start_vctrl < vctrl_min || start_vctrl > vctrl_max)
            $fatal(1, "pll_model: vctrl0 %g V lies outside the pump's range", start_vctrl);
        now_s = $realtime * 1e-12;
        v_c1 = start_vctrl;
        v_c2 = start_vctrl;
        v_ring = start_vctrl;
        theta = start_phase;
        target = NEVER;
        fb = 1'b0;
        near = 1'b0;
        miss = 1'b0;
        late = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        miss_first = 1'b0;
        fb_rise_at = NEVER;
        fb_fall_at = NEVER;
        reset_at = NEVER;
        pulse_at = NEVER;
        ref_level = ref_clk;
        phase_error_ps = 0.0;
        timing_error_ps = 0.0;
        held = 0;
        vctrl = v_c2;

        forever begin
            if (target >= NEVER && !$isunknown(n) && n >= 2) target = n;
            update_hold();
            horizon = tick();
            next_at = now_s + horizon;
            if (fb_rise_at < next_at) next_at = fb_rise_at;
            if (fb_fall_at < next_at) next_at = fb_fall_at;
            if (reset_at < next_at) next_at = reset_at;
            if (pulse_at < next_at) next_at = pulse_at;
            begin : limit
                real at;
                at = limit_time(next_at - now_s);
                if (at < next_at) next_at = at;
            end
            begin : crossing
                real at;
                at = crossing_time(next_at - now_s);
                if (at < next_at) next_at = at;
            end
            // a reference edge in the same time step as a timed event may come before this
            // wait is set up, so edges are found by comparing levels, and the waits only wake
            input_seen = 1'b0;
            if (ref_clk === ref_level) begin
                fork
                    #((next_at - now_s) * 1e12);
                    @(ref_clk);
                    begin @(band or n or pump_en or pump_low or preset or inj_en or pd); input_seen = 1'b1; end
                join_any
                disable fork;
            end
            advance($realtime * 1e-12);

            if (reset_at <= now_s + DUE) begin
                up = 1'b0;
                dn = 1'b0;
                reset_at = NEVER;
            end
            if (fb_fall_at <= now_s + DUE) begin
                fb = 1'b0;
                fb_fall_at = NEVER;
            end
            if (fb_rise_at <= now_s + DUE) begin
                fb_rise_at = NEVER;
                on_fb_rise();
            end
            if (theta >= target - 1e-12) begin : divider
                real f0;
                f0 = ring_frequency(v_ring);
                fb_rise_at = now_s + divider_delay;
                fb_fall_at = fb_rise_at + 0.5 * n / ((f0 > 0.0) ? f0 : 1e9);
                target = target + ((n >= 2) ? n : 2);
            end
            if (pulse_at <= now_s + DUE) begin
                pulse_at = NEVER;
                on_pulse();
            end
            if (ref_clk === 1'b1 && ref_level !== 1'b1) on_ref();
            ref_level = ref_clk;
        end
    end

endmodule
