//------------------------------------------------------------------
// step_tb.sv  full-scale steps and long holds, as the settle bench
//------------------------------------------------------------------
`timescale 1ns/1ps

module step_tb;

    localparam real STEP_NS  = 0.02;
    localparam real WRITE_NS = 0.05;
    localparam real END_NS   = 800.0;
    localparam real SWING    = 0.5;

    logic  clk = 1'b0;
    real   vin = SWING;
    real   inp, inn, outp, outn;
    string params_file, out_file;
    real   source_ohm = 200.0;
    int    out;

    sylhold #(.PARAMS(""), .STEP_NS(STEP_NS)) dut (
        .inp(inp), .inn(inn), .clk(clk), .outp(outp), .outn(outn));

    always @(vin) begin
        inp = dut.vdd / 2.0 + vin / 2.0;
        inn = dut.vdd / 2.0 - vin / 2.0;
    end

    //-- settings ------------------------------------------------------
    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "step_tb: +params=FILE is required");
        if (!$value$plusargs("out=%s", out_file))       $fatal(1, "step_tb: +out=FILE is required");
        void'($value$plusargs("source_ohm=%f", source_ohm));
        dut.setup(params_file, source_ohm, 1);
        inp = dut.vdd / 2.0 + vin / 2.0;
        inn = dut.vdd / 2.0 - vin / 2.0;
        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "step_tb: cannot write %s", out_file);
        $fwrite(out, "# time_s vout_diff\n");

        fork
            drive_clock();
            drive_input();
            write_output();
        join
        $fclose(out);
        $finish;
    end

    //-- clock ---------------------------------------------------------
    // four periods of 100 ns, then a 150 ns hold, then a last hold to
    // the end of the run
    task automatic drive_clock;
        #50  clk = 1'b1;
        #50  clk = 1'b0;
        #50  clk = 1'b1;
        #50  clk = 1'b0;
        #50  clk = 1'b1;
        #50  clk = 1'b0;
        #50  clk = 1'b1;
        #50  clk = 1'b0;
        #50  clk = 1'b1;
        #150 clk = 1'b0;
        #50  clk = 1'b1;
    endtask

    //-- input ---------------------------------------------------------
    // changed as each track starts, so each sample sees its own period's level
    task automatic drive_input;
        #100 vin = -SWING;
        #100 vin =  SWING;
        #100 vin = -SWING;
        #100 vin =  SWING;
        #200 vin = -SWING;
    endtask

    //-- output --------------------------------------------------------
    task automatic write_output;
        for (int index = 0; index * WRITE_NS <= END_NS + 1.0e-6; index++) begin
            #(index * WRITE_NS - $realtime);
            $fwrite(out, "%.5e %.9e\n", $realtime * 1.0e-9, outp - outn);
        end
    endtask

endmodule
