//------------------------------------------------------------------
// sylhold_tb.sv  self-checking testbench of the model
//------------------------------------------------------------------
`timescale 1ns/1ps

module sylhold_tb;

    localparam real STEP_NS       = 0.02;
    localparam real SOURCE_OHM    = 200.0;
    localparam real FULL_SCALE    = 0.5;
    localparam real STEP_LIMIT    = 0.01;
    localparam real SLEW_LIMIT    = 0.03;
    localparam real NOISE_BOUND   = 5.0;
    localparam real SETTLED_LIMIT = 1.0e-6;
    localparam real BOLTZMANN     = 1.380649e-23;
    localparam real PI            = 3.14159265358979;
    localparam int  MAX_POINTS    = 4096;

    logic  clk = 1'b0;
    real   vin_linear, vin_slew, vin_tt;
    real   inp_linear, inn_linear, outp_linear, outn_linear;
    real   inp_slew,   inn_slew,   outp_slew,   outn_slew;
    real   inp_tt,     inn_tt,     outp_tt,     outn_tt;
    string cases = "tests/cases";
    int    failures = 0;

    sylhold #(.PARAMS(""), .STEP_NS(STEP_NS)) dut_linear (
        .inp(inp_linear), .inn(inn_linear), .clk(clk), .outp(outp_linear), .outn(outn_linear));
    sylhold #(.PARAMS(""), .STEP_NS(STEP_NS)) dut_slew (
        .inp(inp_slew), .inn(inn_slew), .clk(clk), .outp(outp_slew), .outn(outn_slew));
    sylhold #(.PARAMS(""), .STEP_NS(STEP_NS)) dut_tt (
        .inp(inp_tt), .inn(inn_tt), .clk(clk), .outp(outp_tt), .outn(outn_tt));

    task automatic fail(input string message);
        $display("FAIL %s", message);
        failures++;
    endtask

    //==================================================================
    // stimulus
    //==================================================================
    always @(vin_linear) begin
        inp_linear = dut_linear.vdd / 2.0 + vin_linear / 2.0;
        inn_linear = dut_linear.vdd / 2.0 - vin_linear / 2.0;
    end

    always @(vin_slew) begin
        inp_slew = dut_slew.vdd / 2.0 + vin_slew / 2.0;
        inn_slew = dut_slew.vdd / 2.0 - vin_slew / 2.0;
    end

    always @(vin_tt) begin
        inp_tt = dut_tt.vdd / 2.0 + vin_tt / 2.0;
        inn_tt = dut_tt.vdd / 2.0 - vin_tt / 2.0;
    end

    // clk rises at 50, 150, 250 and 350 ns and falls 50 ns later. The tt
    // input changes sign every period, and the slew input turns negative
    // for the hold at 250 ns.
    initial begin
        void'($value$plusargs("cases=%s", cases));
        dut_linear.setup({cases, "/model_linear.params"}, SOURCE_OHM, 1);
        dut_slew.setup({cases, "/model_slew.params"}, SOURCE_OHM, 2);
        dut_tt.setup({cases, "/model_tt.params"}, SOURCE_OHM, 3);
        vin_linear = FULL_SCALE;
        vin_slew   = FULL_SCALE;
        vin_tt     = FULL_SCALE;

        repeat (4) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
            vin_tt = -vin_tt;
            if ($realtime > 150.0) vin_slew = -FULL_SCALE;
        end

        if (failures > 0) $fatal(1, "sylhold_tb: %0d failures", failures);
        $display("PASS sylhold_tb");
        $finish;
    end

    //==================================================================
    // expected values
    //==================================================================
    // One real loop mode, R(s) = 1 / (1 + s tau), closes the loop as
    // tau vo'' + vo' + b0 vo = b0 vt, so wn^2 = b0 / tau, 2 zeta wn = 1 / tau.
    function automatic real omega_n(input real loop_ugf, input real pole);
        return $sqrt(2.0 * PI * loop_ugf * -pole);
    endfunction

    function automatic real damping(input real loop_ugf, input real pole);
        return -pole / (2.0 * omega_n(loop_ugf, pole));
    endfunction

    // unit step response of the underdamped second-order loop
    function automatic real unit_step(input real time_s, input real wn, input real zeta);
        real wd;
        wd = wn * $sqrt(1.0 - zeta * zeta);
        return 1.0 - $exp(-zeta * wn * time_s)
                   * ($cos(wd * time_s) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * time_s));
    endfunction

    function automatic real kt_c_sigma(input real temp, input real cs, input real beta, input real c_hold);
        return $sqrt(2.0 * BOLTZMANN * (temp + 273.15) / (beta * cs) + 2.0 * BOLTZMANN * (temp + 273.15) / (beta * c_hold));
    endfunction

    // noise-free held value: vo = vin + offset - g(vo) / beta
    function automatic real held_target(input real vin, input real offset, input real beta,
                                        input real a1, input real a2, input real a3);
        real vo, residual, slope;
        vo = vin + offset;
        repeat (20) begin
            residual = vo - vin - offset + (a1 * vo + a2 * vo * vo + a3 * vo * vo * vo) / beta;
            slope    = 1.0 + (a1 + 2.0 * a2 * vo + 3.0 * a3 * vo * vo) / beta;
            vo       = vo - residual / slope;
        end
        return vo;
    endfunction

    //==================================================================
    // case 1: linear step against the second-order response
    //==================================================================
    initial begin : linear_case
        real wn, zeta, hold_start, elapsed, expected, deviation, worst, target, sigma, final_value;
        int  points;

        #150;
        wn         = omega_n(dut_linear.loop_ugf, dut_linear.mode_pole_re[0]);
        zeta       = damping(dut_linear.loop_ugf, dut_linear.mode_pole_re[0]);
        hold_start = 150.0 + dut_linear.t_hold * 1.0e9;
        if (dut_linear.mode_count != 1 || dut_linear.mode_pole_im[0] != 0.0
            || dut_linear.mode_residue_re[0] != -dut_linear.mode_pole_re[0]) begin
            fail("linear case needs one real loop mode with unity dc gain");
            disable linear_case;
        end
        if (zeta >= 1.0) begin
            fail("linear case needs an underdamped loop");
            disable linear_case;
        end

        // Each check falls between model steps, so the output belongs
        // to the model's own state time.
        worst  = 0.0;
        points = 0;
        #(hold_start - $realtime + STEP_NS / 2.0);
        while ($realtime < hold_start + 20.0) begin
            #(0.5);
            elapsed   = (dut_linear.state_time - hold_start) * 1.0e-9;
            expected  = FULL_SCALE * unit_step(elapsed, wn, zeta);
            deviation = ((outp_linear - outn_linear) - expected) / FULL_SCALE;
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > worst) worst = deviation;
            if (deviation > STEP_LIMIT)
                fail($sformatf("linear step at %.2f ns into hold: %.6f V against %.6f V",
                               elapsed * 1.0e9, outp_linear - outn_linear, expected));
            points++;
        end

        #(199.9 - $realtime);
        final_value = outp_linear - outn_linear;
        target = held_target(FULL_SCALE, dut_linear.offset, dut_linear.beta,
                             dut_linear.gain_a1, dut_linear.gain_a2, dut_linear.gain_a3);
        sigma  = kt_c_sigma(dut_linear.temp, dut_linear.cs, dut_linear.beta, dut_linear.c_hold);
        $display("linear step: worst deviation %.4f %% of the step over %0d points, end of hold %.1f uV from %.6f V (5 sigma %.1f uV)",
                 worst * 100.0, points, (final_value - target) * 1.0e6, target, NOISE_BOUND * sigma * 1.0e6);
        if ((final_value - target) > NOISE_BOUND * sigma || (target - final_value) > NOISE_BOUND * sigma)
            fail($sformatf("linear end of hold %.6f V, target %.6f V, 5 sigma %.1f uV",
                           final_value, target, NOISE_BOUND * sigma * 1.0e6));
    end

    //==================================================================
    // case 2: slew in both directions
    //==================================================================
    real hold_time  [0:MAX_POINTS-1];
    real hold_value [0:MAX_POINTS-1];

    // 20-80 % slope of the hold starting after the rise at rise_ns
    task automatic measure_slope(input real rise_ns, output real slope);
        real hold_start, final_value, low, high, t_low, t_high, fraction;
        int  count;

        hold_start = rise_ns + dut_slew.t_hold * 1.0e9;
        #(hold_start - $realtime + STEP_NS / 2.0);
        count = 0;
        while ($realtime < rise_ns + 49.9 && count < MAX_POINTS) begin
            hold_time[count]  = dut_slew.state_time;
            hold_value[count] = outp_slew - outn_slew;
            count++;
            #(STEP_NS);
        end

        final_value = hold_value[count - 1];
        low    = 0.2 * final_value;
        high   = 0.8 * final_value;
        t_low  = -1.0;
        t_high = -1.0;
        for (int index = 1; index < count; index++) begin
            if (t_low < 0.0 && (hold_value[index] - low) * (hold_value[index - 1] - low) <= 0.0
                && hold_value[index] != hold_value[index - 1]) begin
                fraction = (low - hold_value[index - 1]) / (hold_value[index] - hold_value[index - 1]);
                t_low    = hold_time[index - 1] + fraction * (hold_time[index] - hold_time[index - 1]);
            end
            if (t_high < 0.0 && (hold_value[index] - high) * (hold_value[index - 1] - high) <= 0.0
                && hold_value[index] != hold_value[index - 1]) begin
                fraction = (high - hold_value[index - 1]) / (hold_value[index] - hold_value[index - 1]);
                t_high   = hold_time[index - 1] + fraction * (hold_time[index] - hold_time[index - 1]);
            end
        end

        if (t_low < 0.0 || t_high <= t_low) begin
            fail($sformatf("slew hold at %.1f ns: no 20-80 %% crossing (end of hold %.6f V)", rise_ns, final_value));
            slope = 0.0;
        end else begin
            slope = (high - low) / ((t_high - t_low) * 1.0e-9);
        end
    endtask

    initial begin : slew_case
        real rising, falling, error;

        #150;
        measure_slope(150.0, rising);
        error = rising / dut_slew.slew_rise - 1.0;
        $display("slew rising: %.4e V/s against slew_rise %.4e V/s (%.3f %%)", rising, dut_slew.slew_rise, error * 100.0);
        if (error > SLEW_LIMIT || error < -SLEW_LIMIT)
            fail($sformatf("rising slope %.4e V/s, slew_rise %.4e V/s", rising, dut_slew.slew_rise));

        #(250.0 - $realtime);
        measure_slope(250.0, falling);
        error = -falling / dut_slew.slew_fall - 1.0;
        $display("slew falling: %.4e V/s against slew_fall %.4e V/s (%.3f %%)", falling, dut_slew.slew_fall, error * 100.0);
        if (error > SLEW_LIMIT || error < -SLEW_LIMIT)
            fail($sformatf("falling slope %.4e V/s, slew_fall %.4e V/s", falling, dut_slew.slew_fall));
    end

    //==================================================================
    // case 3: start-up through the first three holds
    //==================================================================
    bit nan_seen, clk_unknown_seen, vocm_missed;

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    always @(outp_tt or outn_tt)
        if (!nan_seen && (is_nan(outp_tt) || is_nan(outn_tt))) begin
            nan_seen = 1;
            fail($sformatf("start-up: output not a number at %.3f ns", $realtime));
        end

    always @(clk)
        if (!clk_unknown_seen && $isunknown(clk)) begin
            clk_unknown_seen = 1;
            fail($sformatf("start-up: clk unknown at %.3f ns", $realtime));
        end

    initial begin : startup_case
        real first_sample;

        first_sample = -1.0;
        while ($realtime < 301.0) begin
            if (!clk_unknown_seen && $isunknown(clk)) begin
                clk_unknown_seen = 1;
                fail($sformatf("start-up: clk unknown at %.3f ns", $realtime));
            end
            if (!nan_seen && (is_nan(outp_tt) || is_nan(outn_tt))) begin
                nan_seen = 1;
                fail($sformatf("start-up: output not a number at %.3f ns", $realtime));
            end
            if ($realtime > 0.0) begin
                if (first_sample < 0.0) first_sample = 50.0 + dut_tt.t_sample * 1.0e9;
                if (!vocm_missed && $realtime < first_sample && (outp_tt != dut_tt.vocm || outn_tt != dut_tt.vocm)) begin
                    vocm_missed = 1;
                    fail($sformatf("start-up: outputs %.6f V and %.6f V before the first sample, vocm %.6f V",
                                   outp_tt, outn_tt, dut_tt.vocm));
                end
            end
            #(STEP_NS / 2.0);
        end
    end

    // The held value is checked twice: against the input within the kT/C
    // bound, and against the model's own noisy sample, where the static
    // error and the offset must be exact.
    initial begin : startup_holds
        real vin, held, target, sigma, deviation, settled, error;

        for (int hold = 0; hold < 3; hold++) begin
            #(99.9 + 100.0 * hold - $realtime);
            vin       = (hold % 2 == 0) ? FULL_SCALE : -FULL_SCALE;
            held      = outp_tt - outn_tt;
            target    = held_target(vin, dut_tt.offset, dut_tt.beta, dut_tt.gain_a1, dut_tt.gain_a2, dut_tt.gain_a3);
            sigma     = kt_c_sigma(dut_tt.temp, dut_tt.cs, dut_tt.beta, dut_tt.c_hold);
            deviation = held - target;
            settled   = held_target(dut_tt.vheld, dut_tt.offset, dut_tt.beta, dut_tt.gain_a1, dut_tt.gain_a2, dut_tt.gain_a3);
            error     = held - settled;
            $display("start-up hold %0d: %.6f V, target %.6f V, %.1f uV off (5 sigma %.1f uV), %.3f uV from the sample's own target",
                     hold + 1, held, target, deviation * 1.0e6, NOISE_BOUND * sigma * 1.0e6, error * 1.0e6);
            if (deviation > NOISE_BOUND * sigma || deviation < -NOISE_BOUND * sigma)
                fail($sformatf("start-up hold %0d: %.6f V, target %.6f V", hold + 1, held, target));
            if (error > SETTLED_LIMIT || error < -SETTLED_LIMIT)
                fail($sformatf("start-up hold %0d: %.9f V, %.9f V from the sampled %.9f V", hold + 1, held, settled, dut_tt.vheld));
        end
    end

endmodule
