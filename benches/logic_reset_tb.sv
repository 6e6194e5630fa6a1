// Reset test: controller output bits left unknown once reset has been applied
`timescale 1ns / 1ps

module logic_reset_tb;

    real inp = 0, inn = 0, outp, outn;
    real avdd = 1.8, avss = 0, dvdd = 1.8, dvss = 0;
    logic pd = 0, test_en = 0, clk = 0, rst_n = 1;
    logic [2:0] range = 0;
    logic [4:0] trim = 5'd9, trim_code;
    logic trim_done;

    caetia_model dut (.*);

    // Each of the 19 output bits counts once, however often it is seen unknown.
    wire [18:0] outputs = {dut.sel, dut.code, dut.half, dut.cmp_clk, dut.trim_code, dut.trim_done};
    logic [18:0] unknown = '0;
    int samples = 0;

    task automatic sample();
        for (int index = 0; index < 19; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
        samples++;
    endtask

    task automatic tick(input int edges);
        repeat (edges) begin
            #250 clk = 1;
            #10 sample();
            #240 clk = 0;
            #10 sample();
        end
    endtask

    // The flops start unknown, and every input is driven from time 0, so the only edge
    // that can clear them is the fall of rst_n.
    initial begin
        #100 rst_n = 0;
        #100 sample();

        // in reset, with the clock and mode pins moving
        tick(2);
        test_en = 1;
        #10 sample();
        tick(2);
        pd = 1;
        #10 sample();
        pd = 0;
        range = 7;
        #10 sample();

        // a search after the release, then normal mode
        inp = 5e-7;
        #2000 rst_n = 1;
        #10 sample();
        tick(10);
        test_en = 0;
        #10 sample();
        tick(2);

        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0)
            $display("FAIL unknown after reset (sel, code, half, cmp_clk, trim_code, trim_done): %b", unknown);
        $finish;
    end

endmodule
