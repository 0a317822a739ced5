//------------------------------------------------------------------
// sylhold.sv  real-number model of the track-and-hold
//------------------------------------------------------------------
`timescale 1ns/1ps

module sylhold #(
    parameter string PARAMS     = "sylhold.params",
    parameter real   SOURCE_OHM = 0.0,
    parameter int    SEED       = 1,
    parameter real   STEP_NS    = 0.02
) (
    input  real  inp, inn,
    input  logic clk,
    output real  outp, outn
);

    localparam real BOLTZMANN  = 1.380649e-23;
    localparam real KELVIN     = 273.15;
    localparam real PI         = 3.14159265358979;
    localparam int  KEY_COUNT  = 16;
    localparam int  MAX_LEVELS = 64;
    localparam int  MAX_MODES  = 8;
    localparam int  MAX_TOKENS = 8;
    localparam int  LINE_CHARS = 1024;

    //-- corner parameters ---------------------------------------------
    real vdd, temp, cs, c_hold, beta, loop_ugf;
    real slew_rise, slew_fall, offset, vocm;
    real t_sample, t_hold, t_track;
    real gain_a1, gain_a2, gain_a3;

    real mode_pole_re    [0:MAX_MODES-1];
    real mode_pole_im    [0:MAX_MODES-1];
    real mode_residue_re [0:MAX_MODES-1];
    real mode_residue_im [0:MAX_MODES-1];
    real mode_weight     [0:MAX_MODES-1];
    int  mode_count;

    real track_level [0:MAX_LEVELS-1];
    real track_ohm   [0:MAX_LEVELS-1];
    real track_cj    [0:MAX_LEVELS-1];
    int  track_count;

    real loop_gain, noise_sigma, half_vdd;
    real step_cached;
    real decay_re [0:MAX_MODES-1];
    real decay_im [0:MAX_MODES-1];
    real drive_re [0:MAX_MODES-1];
    real drive_im [0:MAX_MODES-1];
    real segment_ohm       [0:MAX_LEVELS];
    real segment_ohm_slope [0:MAX_LEVELS];
    real segment_cap       [0:MAX_LEVELS];
    real segment_cap_slope [0:MAX_LEVELS];
    real source_ohm;
    int  noise_seed;
    bit  loaded;

    //-- state ---------------------------------------------------------
    real  state_time;
    real  inp_last, inn_last;
    real  vb_p, vb_n;
    int   segment_p, segment_n;
    real  below_p, above_p, below_n, above_n;
    real  vheld;
    real  vo, integrator;
    real  mode_re [0:MAX_MODES-1];
    real  mode_im [0:MAX_MODES-1];
    bit   tracking, holding;
    logic clk_last;

    //==================================================================
    // parameter file
    //==================================================================
    real   setting [0:KEY_COUNT-1];
    bit    seen    [0:KEY_COUNT-1];
    string tokens  [0:MAX_TOKENS-1];
    int    token_count;

    function automatic string key_name(input int index);
        case (index)
            0:       return "vdd";
            1:       return "temp";
            2:       return "cs";
            3:       return "c_hold";
            4:       return "beta";
            5:       return "loop_ugf";
            6:       return "slew_rise";
            7:       return "slew_fall";
            8:       return "offset";
            9:       return "vocm";
            10:      return "t_sample";
            11:      return "t_hold";
            12:      return "t_track";
            13:      return "gain_a1";
            14:      return "gain_a2";
            15:      return "gain_a3";
            default: return "";
        endcase
    endfunction

    function automatic int key_index(input string key);
        int found;
        found = -1;
        for (int index = 0; index < KEY_COUNT; index++)
            if (key == key_name(index)) found = index;
        return found;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], at least one mantissa digit
    function automatic bit is_number(input string text);
        int position, digits, exponent_digits;
        position = 0;
        digits = 0;
        exponent_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    // fields of one line up to its comment
    task automatic split_line(input string path, input int line_number, input string line);
        int  start, stop;
        bit  gap;
        stop = 0;
        while (stop < line.len() && line[stop] != "#") stop++;
        token_count = 0;
        start = -1;
        for (int position = 0; position <= stop; position++) begin
            gap = position == stop || line[position] == " " || line[position] == 8'd9
               || line[position] == 8'd10 || line[position] == 8'd13;
            if (gap && start >= 0) begin
                if (token_count == MAX_TOKENS)
                    $fatal(1, "sylhold: %s:%0d: too many fields", path, line_number);
                tokens[token_count] = line.substr(start, position - 1);
                token_count++;
                start = -1;
            end
            if (!gap && start < 0) start = position;
        end
    endtask

    function automatic real number(input string path, input int line_number, input string text);
        if (!is_number(text))
            $fatal(1, "sylhold: %s:%0d: '%s' is not a number", path, line_number, text);
        return text.atoreal();
    endfunction

    task automatic read_params(input string path);
        reg [8*LINE_CHARS-1:0] buffer;
        string line, summary;
        int    file, line_number, index;
        real   level;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sylhold: cannot open parameter file '%s'", path);
        for (index = 0; index < KEY_COUNT; index++) seen[index] = 0;
        track_count = 0;
        mode_count  = 0;
        line_number = 0;

        buffer = 0;
        while ($fgets(buffer, file) != 0) begin
            line_number++;
            line = string'(buffer);
            buffer = 0;
            if (line.len() >= LINE_CHARS - 1 && line[line.len() - 1] != 8'd10)
                $fatal(1, "sylhold: %s:%0d: line longer than %0d characters", path, line_number, LINE_CHARS - 2);
            split_line(path, line_number, line);

            if (token_count > 0 && tokens[0] == "track") begin
                if (token_count != 4)
                    $fatal(1, "sylhold: %s:%0d: track needs level, resistance and capacitance", path, line_number);
                if (track_count == MAX_LEVELS)
                    $fatal(1, "sylhold: %s:%0d: more than %0d track levels", path, line_number, MAX_LEVELS);
                level = number(path, line_number, tokens[1]);
                if (track_count > 0 && level <= track_level[track_count - 1])
                    $fatal(1, "sylhold: %s:%0d: track levels must ascend", path, line_number);
                track_level[track_count] = level;
                track_ohm[track_count]   = number(path, line_number, tokens[2]);
                track_cj[track_count]    = number(path, line_number, tokens[3]);
                if (track_ohm[track_count] <= 0.0)
                    $fatal(1, "sylhold: %s:%0d: track resistance must be positive", path, line_number);
                track_count++;
            end else if (token_count > 0 && tokens[0] == "loop_mode") begin
                if (token_count != 5)
                    $fatal(1, "sylhold: %s:%0d: loop_mode needs a pole and a residue, real and imaginary", path, line_number);
                if (mode_count == MAX_MODES)
                    $fatal(1, "sylhold: %s:%0d: more than %0d loop modes", path, line_number, MAX_MODES);
                mode_pole_re[mode_count]    = number(path, line_number, tokens[1]);
                mode_pole_im[mode_count]    = number(path, line_number, tokens[2]);
                mode_residue_re[mode_count] = number(path, line_number, tokens[3]);
                mode_residue_im[mode_count] = number(path, line_number, tokens[4]);
                if (mode_pole_re[mode_count] >= 0.0 || mode_pole_im[mode_count] < 0.0)
                    $fatal(1, "sylhold: %s:%0d: a loop pole must lie in the left half plane, upper pole of a pair", path, line_number);
                mode_count++;
            end else if (token_count > 0) begin
                index = key_index(tokens[0]);
                if (index < 0)
                    $fatal(1, "sylhold: %s:%0d: unknown key '%s'", path, line_number, tokens[0]);
                if (token_count != 2)
                    $fatal(1, "sylhold: %s:%0d: %s takes exactly one value", path, line_number, tokens[0]);
                if (seen[index])
                    $fatal(1, "sylhold: %s:%0d: %s given twice", path, line_number, tokens[0]);
                setting[index] = number(path, line_number, tokens[1]);
                seen[index] = 1;
            end
        end
        $fclose(file);

        for (index = 0; index < KEY_COUNT; index++)
            if (!seen[index]) $fatal(1, "sylhold: %s: missing key %s", path, key_name(index));
        if (track_count < 3)
            $fatal(1, "sylhold: %s: %0d track lines, at least 3 needed", path, track_count);

        // A gate too slow for the extraction's ramp reads less than its
        // junction capacitance, down to below zero, but cs + Cj stays
        // positive in any real measurement.
        for (index = 0; index < track_count; index++)
            if (setting[2] + track_cj[index] <= 0.0)
                $fatal(1, "sylhold: %s: cs plus the junction capacitance at %.3g V is not positive", path, track_level[index]);
        if (mode_count < 1)
            $fatal(1, "sylhold: %s: no loop_mode line", path);

        vdd          = setting[0];
        temp         = setting[1];
        cs           = setting[2];
        c_hold       = setting[3];
        beta         = setting[4];
        loop_ugf     = setting[5];
        slew_rise    = setting[6];
        slew_fall    = setting[7];
        offset       = setting[8];
        vocm         = setting[9];
        t_sample     = setting[10];
        t_hold       = setting[11];
        t_track      = setting[12];
        gain_a1      = setting[13];
        gain_a2      = setting[14];
        gain_a3      = setting[15];

        if (vdd <= 0.0 || cs <= 0.0 || c_hold <= 0.0 || loop_ugf <= 0.0 || temp <= -KELVIN)
            $fatal(1, "sylhold: %s: vdd, cs, c_hold, loop_ugf and absolute temperature must be positive", path);
        if (beta <= 0.0 || beta > 1.0)
            $fatal(1, "sylhold: %s: beta must lie in (0, 1]", path);
        if (slew_rise <= 0.0 || slew_fall <= 0.0)
            $fatal(1, "sylhold: %s: slew_rise and slew_fall must be positive", path);
        if (t_sample < 0.0 || t_hold <= t_sample || t_track < 0.0)
            $fatal(1, "sylhold: %s: need 0 <= t_sample < t_hold and t_track >= 0", path);

        // One line of the values as read, for the run's log
        summary = {$sformatf("vdd=%.9g temp=%.9g cs=%.9g c_hold=%.9g beta=%.9g loop_ugf=%.9g",
                             vdd, temp, cs, c_hold, beta, loop_ugf),
                   $sformatf(" slew_rise=%.9g slew_fall=%.9g offset=%.9g vocm=%.9g",
                             slew_rise, slew_fall, offset, vocm),
                   $sformatf(" t_sample=%.9g t_hold=%.9g t_track=%.9g gain_a1=%.9g gain_a2=%.9g gain_a3=%.9g",
                             t_sample, t_hold, t_track, gain_a1, gain_a2, gain_a3)};
        for (index = 0; index < mode_count; index++)
            summary = {summary, $sformatf(" loop_mode=%.9g,%.9g,%.9g,%.9g", mode_pole_re[index],
                                          mode_pole_im[index], mode_residue_re[index], mode_residue_im[index])};
        for (index = 0; index < track_count; index++)
            summary = {summary, $sformatf(" track=%.9g,%.9g,%.9g", track_level[index], track_ohm[index], track_cj[index])};
        $display("sylhold: %s: %s", path, summary);
    endtask

    //-- start-up ------------------------------------------------------
    task automatic setup(input string path, input real source, input int seed);
        if (loaded) $fatal(1, "sylhold: parameters already loaded");
        if ($realtime > 0) $fatal(1, "sylhold: setup after time zero");
        if (source < 0.0) $fatal(1, "sylhold: negative source resistance");
        read_params(path);
        source_ohm = source;
        noise_seed = seed;

        loop_gain   = 2.0 * PI * loop_ugf;
        noise_sigma = noise_rms();
        half_vdd    = vdd / 2.0;
        step_cached = -1.0;

        // a pole with an imaginary part stands for its conjugate pair
        for (int index = 0; index < mode_count; index++)
            mode_weight[index] = (mode_pole_im[index] > 0.0) ? 2.0 : 1.0;

        // Segment k lies between table levels k-1 and k, stored as base +
        // slope * level, source resistance and cs included.
        for (int index = 1; index < track_count; index++) begin
            segment_ohm_slope[index] = (track_ohm[index] - track_ohm[index - 1])
                                     / (track_level[index] - track_level[index - 1]);
            segment_cap_slope[index] = (track_cj[index] - track_cj[index - 1])
                                     / (track_level[index] - track_level[index - 1]);
            segment_ohm[index]       = source_ohm + track_ohm[index - 1] - segment_ohm_slope[index] * track_level[index - 1];
            segment_cap[index]       = cs + track_cj[index - 1] - segment_cap_slope[index] * track_level[index - 1];
        end

        state_time = $realtime;
        inp_last   = inp;
        inn_last   = inn;
        vb_p       = vdd / 2.0;
        vb_n       = vdd / 2.0;
        find_segment(0.0, segment_p, below_p, above_p);
        find_segment(0.0, segment_n, below_n, above_n);
        vheld      = 0.0;
        clear_loop();
        tracking   = 1;
        holding    = 0;
        loaded     = 1;
    endtask

    // An empty PARAMS leaves loading to a setup() call from the
    // testbench at time zero, so that the file can come from a plusarg.
    initial if (PARAMS != "") setup(PARAMS, SOURCE_OHM, SEED);

    //==================================================================
    // track
    //==================================================================
    // R and Cj are linear in the plate's level between table levels.
    // Each plate keeps its segment and the segment's bounds, and the
    // table is searched only when the level leaves them, because every
    // variable read is slow in Icarus. A level beyond the table stops the
    // run, because holding the end values would hide a gate that the
    // extraction never measured there.
    task automatic find_segment(input real level, output int index, output real below, output real above);
        if (level < track_level[0] || level > track_level[track_count - 1])
            $fatal(1, "sylhold: plate %+.4f V from vdd/2 at %.3f ns lies outside the tracking table (%+.3f to %+.3f V)",
                   level, $realtime, track_level[0], track_level[track_count - 1]);
        index = 1;
        while (index < track_count - 1 && level > track_level[index]) index++;
        below = track_level[index - 1];
        above = track_level[index];
    endtask

    // dvb/dt = (vin - vb) / tau, tau = (Rsource + R) (cs + Cj), per plate,
    // with the input taken as a ramp over the step, so the update is
    // exact for any tau
    task automatic track_step(input real step);
        real level, tau, lag;

        level = vb_p - half_vdd;
        if (level <= below_p || level > above_p) find_segment(level, segment_p, below_p, above_p);
        tau  = (segment_ohm[segment_p] + level * segment_ohm_slope[segment_p])
             * (segment_cap[segment_p] + level * segment_cap_slope[segment_p]);
        lag  = (inp - inp_last) / step * tau;
        vb_p = inp - lag + (vb_p - inp_last + lag) * $exp(-step / tau);

        level = vb_n - half_vdd;
        if (level <= below_n || level > above_n) find_segment(level, segment_n, below_n, above_n);
        tau  = (segment_ohm[segment_n] + level * segment_ohm_slope[segment_n])
             * (segment_cap[segment_n] + level * segment_cap_slope[segment_n]);
        lag  = (inn - inn_last) / step * tau;
        vb_n = inn - lag + (vb_n - inn_last + lag) * $exp(-step / tau);
    endtask

    // The bottom plates were flipped onto the outputs in hold, so they
    // resume tracking from the output levels.
    task automatic start_track;
        advance($realtime);
        vb_p     = vocm + vo / 2.0;
        vb_n     = vocm - vo / 2.0;
        clear_loop();
        holding  = 0;
        tracking = 1;
    endtask

    //==================================================================
    // hold
    //==================================================================
    // vt     = vheld - g(vo)/beta + offset, g(vo) = a1 vo + a2 vo^2 + a3 vo^3
    // dw/dt  = 2 pi loop_ugf (vt - vo), held within [-slew_fall, slew_rise]
    // vo     = R(s) w, R(s) = sum of r_k / (s - p_k), R(0) = 1
    //
    // The loop gain in hold is 2 pi loop_ugf R(s) / s. Each mode takes
    // the exact update for w held over the step, so the fast poles need
    // no small step.
    task automatic clear_loop;
        vo         = 0.0;
        integrator = 0.0;
        for (int index = 0; index < mode_count; index++) begin
            mode_re[index] = 0.0;
            mode_im[index] = 0.0;
        end
    endtask

    // exp(p h) and r (exp(p h) - 1) / p of every mode, kept for the step
    task automatic mode_factors(input real step);
        real magnitude, angle, step_re, step_im, norm;
        for (int index = 0; index < mode_count; index++) begin
            magnitude = $exp(mode_pole_re[index] * step);
            angle     = mode_pole_im[index] * step;
            decay_re[index] = magnitude * $cos(angle);
            decay_im[index] = magnitude * $sin(angle);

            // (exp(p h) - 1) / p
            norm    = mode_pole_re[index] * mode_pole_re[index] + mode_pole_im[index] * mode_pole_im[index];
            step_re = ((decay_re[index] - 1.0) * mode_pole_re[index] + decay_im[index] * mode_pole_im[index]) / norm;
            step_im = (decay_im[index] * mode_pole_re[index] - (decay_re[index] - 1.0) * mode_pole_im[index]) / norm;
            drive_re[index] = mode_residue_re[index] * step_re - mode_residue_im[index] * step_im;
            drive_im[index] = mode_residue_re[index] * step_im + mode_residue_im[index] * step_re;
        end
        step_cached = step;
    endtask

    task automatic hold_step(input real step);
        real target, rate, previous_re, output_sum;
        if (step != step_cached) mode_factors(step);

        target = vheld - vo * (gain_a1 + vo * (gain_a2 + vo * gain_a3)) / beta + offset;
        rate   = loop_gain * (target - vo);
        if (rate >  slew_rise) rate =  slew_rise;
        if (rate < -slew_fall) rate = -slew_fall;
        integrator = integrator + rate * step;

        output_sum = 0.0;
        for (int index = 0; index < mode_count; index++) begin
            previous_re    = mode_re[index];
            mode_re[index] = decay_re[index] * previous_re - decay_im[index] * mode_im[index]
                           + drive_re[index] * integrator;
            mode_im[index] = decay_re[index] * mode_im[index] + decay_im[index] * previous_re
                           + drive_im[index] * integrator;
            output_sum     = output_sum + mode_weight[index] * mode_re[index];
        end
        vo = output_sum;
    endtask

    //==================================================================
    // integration
    //==================================================================
    task automatic advance(input real now_ns);
        real step;
        step = (now_ns - state_time) * 1.0e-9;
        if (step > 0.0) begin
            if (tracking) track_step(step);
            if (holding)  hold_step(step);
        end
        inp_last   = inp;
        inn_last   = inn;
        state_time = now_ns;
    endtask

    // A testbench can set the inputs after setup() at time zero, so the
    // first step holds them instead of ramping from the earlier levels.
    initial begin
        #(STEP_NS);
        if (!loaded) $fatal(1, "sylhold: no parameter file loaded at time zero");
        inp_last = inp;
        inn_last = inn;
        forever begin
            advance($realtime);
            #(STEP_NS);
        end
    end

    //==================================================================
    // sampling
    //==================================================================
    task automatic sample;
        advance($realtime);
        tracking = 0;
        vheld    = vb_p - vb_n + noise_draw();
    endtask

    task automatic start_hold;
        advance($realtime);
        holding = 1;
    endtask

    //==================================================================
    // noise
    //==================================================================
    // kT/C of both sampling capacitors, then of the hold loop on both
    // loads. The charge sampled on Cs and the summing node reaches the
    // output through Cs alone, so both terms carry 1/beta.
    function automatic real noise_rms;
        return $sqrt(2.0 * BOLTZMANN * (temp + KELVIN) / beta * (1.0 / cs + 1.0 / c_hold));
    endfunction

    function automatic real noise_draw;
        return noise_sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    //==================================================================
    // outputs
    //==================================================================
    assign outp = vocm + vo / 2.0;
    assign outn = vocm - vo / 2.0;

    //-- clock edges ---------------------------------------------------
    // The model starts in track, so levels set at time zero are no edges.
    always @(clk) begin
        if ($realtime > 0) begin
            if ($isunknown(clk))
                $fatal(1, "sylhold: clk unknown at %0t", $realtime);
            if (clk === 1'b1 && clk_last !== 1'b1) begin
                fork
                    #(t_sample * 1.0e9) sample();
                    #(t_hold * 1.0e9)   start_hold();
                join_none
            end
            if (clk === 1'b0 && clk_last !== 1'b0) begin
                fork
                    #(t_track * 1.0e9)  start_track();
                join_none
            end
        end
        clk_last = clk;
    end

endmodule
