//------------------------------------------------------------------
// tone_tb.sv  held samples of a coherent full-scale tone
//------------------------------------------------------------------
`timescale 1ns/1ps

module tone_tb;

    // The model's updates are exact over any step, and 50 ps reads the
    // slow_cold SFDR within 0.01 dB of 20 ps in less than half the time.
    localparam real STEP_NS   = 0.05;
    localparam real PERIOD_NS = 100.0;
    localparam real AMPLITUDE = 0.5;
    localparam int  WARM_UP   = 8;
    localparam real PI        = 3.14159265358979;

    logic  clk = 1'b0;
    real   inp, inn, outp, outn;
    string params_file, out_file, cm_text;
    int    samples    = 1024;
    int    cycles     = 195;
    int    seed       = 1;
    real   source_ohm = 200.0;
    real   cm_offset  = 0.0;
    real   fin;
    int    out;

    sylhold #(.PARAMS(""), .STEP_NS(STEP_NS)) dut (
        .inp(inp), .inn(inn), .clk(clk), .outp(outp), .outn(outn));

    //-- settings ------------------------------------------------------
    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "tone_tb: +params=FILE is required");
        if (!$value$plusargs("out=%s", out_file))       $fatal(1, "tone_tb: +out=FILE is required");
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("source_ohm=%f", source_ohm));
        if ($value$plusargs("cm_offset=%s", cm_text)) begin
            if (!dut.is_number(cm_text)) $fatal(1, "tone_tb: +cm_offset='%s' is not a number", cm_text);
            cm_offset = cm_text.atoreal();
        end
        if (samples < 2 || cycles < 1 || 2 * cycles >= samples)
            $fatal(1, "tone_tb: need 0 < cycles < samples / 2, got %0d cycles in %0d samples", cycles, samples);

        dut.setup(params_file, source_ohm, seed);
        fin = cycles * 1.0e9 / (samples * PERIOD_NS);
        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "tone_tb: cannot write %s", out_file);
        $display("tone_tb: fin %.6f MHz, %0d cycles in %0d samples, source %.1f ohm, seed %0d, input centre %+.4f V from vdd/2",
                 fin * 1.0e-6, cycles, samples, source_ohm, seed, cm_offset);

        fork
            drive_input();
        join_none
        drive_clock();
        $fclose(out);
        $finish;
    end

    //-- input ---------------------------------------------------------
    // Updates fall halfway between model steps to keep the two apart.
    task automatic drive_input;
        real middle, omega;
        middle = dut.vdd / 2.0 + cm_offset;
        omega  = 2.0 * PI * fin * 1.0e-9;
        inp    = middle;
        inn    = middle;
        #(STEP_NS / 2.0);
        forever begin
            inp = middle + AMPLITUDE / 2.0 * $sin(omega * $realtime);
            inn = 2.0 * middle - inp;
            #(STEP_NS);
        end
    endtask

    //-- clock and held samples ----------------------------------------
    task automatic drive_clock;
        #(PERIOD_NS / 2.0);
        for (int period = 0; period < WARM_UP + samples; period++) begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0 - 0.1);
            if (period >= WARM_UP) $fwrite(out, "%.9e\n", outp - outn);
            #(0.1);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    endtask

endmodule
