// Self-checking testbench for caetia_ctrl (RTL, Icarus -g2012)
`timescale 1ns / 1ps

module tb_caetia_ctrl;

    localparam real PERIOD = 500.0;  // 2 MHz
    localparam real LSB = 1.0;       // mV at the output

    logic       clk = 0, rst_n, pd = 0, test_en = 0, cmp_q = 0;
    logic [2:0] range = 0;
    logic [4:0] trim = 0;
    logic [5:0] sel;
    logic [4:0] code, trim_code;
    logic       half, cmp_clk, trim_done;

    caetia_ctrl dut (.*);

    // comparator model, decision latched at the rising edge of cmp_clk
    real vos = 0.0;
    always @(posedge cmp_clk)
        cmp_q <= vos + (15.5 - code) * LSB + half * LSB / 2 > 0;

    int passed = 0, failed = 0, pulses = 0;

    task automatic check(input string name, input logic ok);
        if (ok === 1'b1) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t ns: sel=%b code=%0d half=%b cmp_clk=%b trim_code=%0d trim_done=%b",
                     name, $time, sel, code, half, cmp_clk, trim_code, trim_done);
        end
    endtask

    // no unknown output once reset has been applied
    logic checking = 0;
    wire [18:0] outputs = {sel, code, half, cmp_clk, trim_code, trim_done};
    always @(clk or outputs)
        if (checking && $isunknown(outputs)) check("unknown output", 1'b0);

    // comparator clock only while clk is low
    always @(posedge cmp_clk) begin
        pulses++;
        if (clk) check("cmp_clk rose with clk high", 1'b0);
    end
    always @(posedge clk) #1 if (cmp_clk) check("cmp_clk high after clk rose", 1'b0);

    task automatic tick(input int edges);
        repeat (edges) begin
            #(PERIOD / 2) clk = 1;
            #(PERIOD / 2) clk = 0;
        end
    endtask

    // tester sequence up to the release of rst_n
    task automatic arm();
        pd = 0;
        test_en = 1;
        rst_n = 0;
        #2000 rst_n = 1;
    endtask

    function automatic int expected_code(input real offset);
        for (int c = 31; c >= 0; c--)
            if (offset + (16 - c) * LSB > 0) return c;
        return 0;
    endfunction

    task automatic search(input string name, input real offset);
        vos = offset;
        arm();
        pulses = 0;
        tick(8);
        check({name, ": done"}, trim_done);
        check({name, ": five compares"}, pulses == 5);
        check({name, ": code"}, trim_code == expected_code(offset));
    endtask

    // rst_n starts unknown, so its fall is an edge for the reset flops
    initial begin
        #1 rst_n = 0;
        #10 checking = 1;
        tick(2);

        // normal mode decode, codes 6 and 7 select 800k
        for (int r = 0; r < 8; r++) begin
            range = r;
            #10 check($sformatf("range %0d", r), sel == (r > 5 ? 6'b100000 : 6'b1 << r));
        end
        trim = 5'd21;
        #10 check("normal mode", code == 21 && !half && !cmp_clk);
        test_en = 1;
        #10 check("test forces 20k", sel == 6'b000001 && half);

        // known decisions 1 0 0 1 1
        vos = 3.2;
        arm();
        pulses = 0;
        tick(3);
        check("bit 4 on trial after edge 3", code == 5'b10000 && trim_code == 5'b10000);
        tick(5);
        check("known: done", trim_done && pulses == 5);
        check("known: code 19", trim_code == 19 && code == 19);

        // result held through pd and test_en low
        pd = 1;
        #10 check("pd after done: half low", !half && !cmp_clk);
        tick(3);
        pd = 0;
        test_en = 0;
        tick(3);
        check("result held", trim_code == 19 && trim_done && code == 21);

        // code boundary, Vos = (c - 16) LSB
        search("just above boundary", -2.0 + 0.01);
        check("just above boundary: 14", trim_code == 14);
        search("just below boundary", -2.0 - 0.01);
        check("just below boundary: 13", trim_code == 13);

        // pd pulse during a search
        vos = 5.3;
        arm();
        tick(5);
        pd = 1;
        #10 check("pd: cmp_clk and half drop", !cmp_clk && !half);
        #100 pd = 0;
        pulses = 0;
        tick(12);
        check("pd: no restart", !trim_done && pulses == 0 && trim_code == 0);
        search("after pd, fresh reset", 5.3);

        // pd pulse between the rst_n release and the first trial
        arm();
        tick(1);
        pd = 1;
        #100 pd = 0;
        pulses = 0;
        tick(12);
        check("pd before start: no search", !trim_done && pulses == 0);

        // rst_n during a search
        vos = -7.6;
        arm();
        tick(5);
        rst_n = 0;
        #10 check("rst_n: cleared", !cmp_clk && !trim_done && trim_code == 0);
        pulses = 0;
        tick(3);
        check("rst_n: idle while low", pulses == 0);
        rst_n = 1;
        tick(8);
        check("rst_n: search after release", trim_done && trim_code == expected_code(-7.6));

        // test_en falling during a search
        vos = 1.4;
        range = 2;
        arm();
        tick(6);
        test_en = 0;
        #10 check("test_en low: normal mode", !cmp_clk && !half && code == trim && sel == 6'b000100);
        pulses = 0;
        tick(4);
        test_en = 1;
        tick(8);
        check("test_en low: aborted", !trim_done && pulses == 0 && trim_code == 0);

        // every code, and both ends of the range
        for (int c = 0; c < 32; c++)
            search($sformatf("sweep %0d", c), (c - 15.5) * LSB);
        search("vos +20", 20.0);
        search("vos -20", -20.0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
