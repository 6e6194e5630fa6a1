// Trim logic bench: the tester's search on caetia_model against a reference SAR
`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD = 250.0;  // 2 MHz

    real inp = 0, inn = 0, outp, outn;
    real avdd = 1.8, avss = 0, dvdd = 1.8, dvss = 0;
    logic pd = 0, test_en = 0, clk = 0, rst_n = 1;
    logic [2:0] range = 0;
    logic [4:0] trim = 0, trim_code;
    logic trim_done;

    caetia_model dut (.*);

    real gain, offset, step, half_shift, margin;
    int checks = 0, failures = 0, pulses = 0;

    always @(posedge dut.cmp_clk) pulses++;

    task automatic check(input string name, input logic ok, input string detail);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s at %0t ns", name, detail, $time);
        end
    endtask

    // reference SAR, which keeps a trial bit when the search Vod with it is positive
    function automatic real vod_at(input real current, input int code, input bit half);
        return gain * current + offset - code * step + (half ? half_shift : 0.0);
    endfunction

    function automatic int reference_code(input real current);
        int code;
        code = 0;
        for (int index = 4; index >= 0; index--)
            if (vod_at(current, code | (1 << index), 1) > 0) code = code | (1 << index);
        return code;
    endfunction

    // input current that puts the search's Vod at a level for a code
    function automatic real current_for(input real level, input int code);
        return (level - offset + code * step - half_shift) / gain;
    endfunction

    function automatic logic [5:0] decode(input int value);
        return value > 5 ? 6'b100000 : 6'b000001 << value;
    endfunction

    task automatic tick(input int edges);
        repeat (edges) begin
            #(HALF_PERIOD) clk = 1;
            #(HALF_PERIOD) clk = 0;
        end
    endtask

    // tester: test mode, 2 us of reset, then the release
    task automatic release_reset();
        pd = 0;
        test_en = 1;
        rst_n = 0;
        #2000 rst_n = 1;
    endtask

    // eight edges after a release, read as the tester does
    task automatic run_edges(input string name, input int expected);
        pulses = 0;
        tick(2);
        check(name, pulses == 0, $sformatf("%0d compares before edge 3", pulses));
        tick(1);
        check(name, dut.code === 5'b10000, $sformatf("code %b after edge 3, bit 4 alone expected", dut.code));
        tick(4);
        check(name, trim_done === 1'b0, "trim_done high after edge 7");
        tick(1);
        check(name, trim_done === 1'b1, "trim_done low after edge 8");
        check(name, pulses == 5, $sformatf("%0d compares, 5 expected", pulses));
        check(name, trim_code === expected, $sformatf("trim_code %0d, %0d expected", trim_code, expected));
    endtask

    // normal mode at 20k with the search result on trim, then the residual Vod
    task automatic apply(input string name, input bit in_range);
        logic [4:0] code;
        real residual;
        code = trim_code;
        test_en = 0;
        range = 0;
        trim = code;
        #2000;
        check(name, dut.code === code && dut.half === 1'b0 && dut.sel === 6'b000001,
              $sformatf("normal mode shows code %0d half %b sel %b for trim %0d", dut.code, dut.half, dut.sel, code));
        check(name, trim_done === 1'b1 && trim_code === code, "result lost in normal mode");
        if (in_range) begin
            residual = outp - outn;
            check(name, residual <= step && residual >= -step,
                  $sformatf("residual Vod %.3f mV, step %.3f mV", residual * 1e3, step * 1e3));
        end
    endtask

    task automatic search(input string name, input real current, input bit in_range);
        inp = current;
        release_reset();
        run_edges(name, reference_code(current));
        apply(name, in_range);
    endtask

    // a search started and cut after some edges must give no result and stay idle
    task automatic check_aborted(input string name);
        pulses = 0;
        tick(12);
        check(name, trim_done === 1'b0, "trim_done high after an abort");
        check(name, trim_code === 5'b00000, $sformatf("trim_code %0d after an abort", trim_code));
        check(name, pulses == 0, $sformatf("%0d compares after an abort", pulses));
    endtask

    task automatic check_held(input string name, input int expected);
        check(name, trim_done === 1'b1 && trim_code === expected,
              $sformatf("trim_done %b trim_code %0d, %0d expected", trim_done, trim_code, expected));
        check(name, pulses == 0, $sformatf("%0d compares without a fresh release", pulses));
    endtask

    // a cut that the controller may or may not take as an abort, but never a wrong result
    task automatic check_either(input string name, input int expected);
        tick(12);
        if (trim_done === 1'b1)
            check(name, trim_code === expected, $sformatf("trim_code %0d, %0d expected", trim_code, expected));
        else
            check(name, trim_code === 5'b00000, $sformatf("trim_code %0d with trim_done low", trim_code));
    endtask

    // noise-free cases
    task automatic quiet_cases();
        real current, other;
        int expected;

        // every code, mid-step, and both ends
        for (int code = 0; code < 32; code++) begin
            current = current_for(step / 2, code);
            check($sformatf("code %0d", code), reference_code(current) == code, "reference disagrees with the sweep");
            search($sformatf("code %0d", code), current, 1);
        end
        search("below the range", current_for(-5 * step, 0), 0);
        search("above the range", current_for(5 * step, 31), 0);

        // both sides of every decision, where the search Vod at the code crosses zero
        for (int code = 0; code < 32; code++) begin
            current = current_for(margin, code);
            check($sformatf("above boundary %0d", code), reference_code(current) == code,
                  "reference disagrees with the boundary");
            search($sformatf("above boundary %0d", code), current, 1);
            current = current_for(-margin, code);
            check($sformatf("below boundary %0d", code), reference_code(current) == (code > 0 ? code - 1 : 0),
                  "reference disagrees with the boundary");
            search($sformatf("below boundary %0d", code), current, 1);
        end

        current = current_for(step / 2, 13);
        other = current_for(step / 2, 22);
        expected = reference_code(current);

        // no second search without a fresh release, and the result held through pd and test_en
        inp = current;
        release_reset();
        run_edges("held", expected);
        inp = other;
        pulses = 0;
        tick(16);
        check_held("held, free clock", expected);
        pd = 1;
        tick(3);
        pd = 0;
        test_en = 0;
        tick(3);
        test_en = 1;
        pulses = 0;
        tick(16);
        check_held("held through pd and test_en", expected);
        inp = current;
        apply("held", 1);
        inp = other;
        test_en = 1;

        // rst_n after a search clears the result, and its release starts a new search
        rst_n = 0;
        #10 check("rst_n after search", trim_done === 1'b0 && trim_code === 5'b00000 && dut.cmp_clk === 1'b0,
                  "result not cleared by rst_n");
        #2000 rst_n = 1;
        run_edges("rst_n after search", reference_code(other));
        apply("rst_n after search", 1);

        // rst_n low with the clock running
        inp = current;
        test_en = 1;
        rst_n = 0;
        pulses = 0;
        tick(10);
        check("rst_n held", pulses == 0 && trim_done === 1'b0, $sformatf("%0d compares while in reset", pulses));
        rst_n = 1;
        run_edges("rst_n held", expected);
        apply("rst_n held", 1);

        // abort after each edge of a search
        for (int edges = 1; edges < 8; edges++) begin
            string name;

            name = $sformatf("pd after edge %0d", edges);
            inp = current;
            release_reset();
            tick(edges);
            #100 pd = 1;
            #10 check(name, dut.cmp_clk === 1'b0 && dut.half === 1'b0, "cmp_clk or half high in power-down");
            #100 pd = 0;
            check_aborted(name);
            search({name, ", fresh release"}, other, 1);

            name = $sformatf("test_en low after edge %0d", edges);
            inp = current;
            trim = 5'd21;
            range = 3;
            release_reset();
            tick(edges);
            #100 test_en = 0;
            #10 check(name, dut.code === 5'd21 && dut.half === 1'b0 && dut.cmp_clk === 1'b0 && dut.sel === decode(3),
                      $sformatf("normal mode shows code %0d half %b cmp_clk %b sel %b", dut.code, dut.half, dut.cmp_clk, dut.sel));
            tick(2);
            test_en = 1;
            check_aborted(name);
            search({name, ", fresh release"}, other, 1);

            name = $sformatf("rst_n after edge %0d", edges);
            inp = current;
            release_reset();
            tick(edges);
            inp = other;
            #100 rst_n = 0;
            #10 check(name, trim_done === 1'b0 && trim_code === 5'b00000 && dut.cmp_clk === 1'b0,
                      "search not cleared by rst_n");
            #2000 rst_n = 1;
            run_edges(name, reference_code(other));
            apply(name, 1);
        end

        // short cuts between edges
        inp = current;
        release_reset();
        #100 pd = 1;
        #100 pd = 0;
        check_either("pd pulse before edge 1", expected);
        release_reset();
        tick(5);
        #50 test_en = 0;
        #100 test_en = 1;
        check_either("test_en pulse between edges", expected);

        // range decode, codes 6 and 7 select 800k
        test_en = 0;
        for (int value = 0; value < 8; value++) begin
            range = value;
            #10 check($sformatf("range %0d", value), dut.sel === decode(value), $sformatf("sel %b", dut.sel));
        end
        test_en = 1;
        for (int value = 0; value < 8; value++) begin
            range = value;
            #10 check($sformatf("range %0d in test", value), dut.sel === 6'b000001, $sformatf("sel %b", dut.sel));
        end

        // search with range 6 and 7 on the pins, then the code at 800k
        for (int value = 6; value < 8; value++) begin
            string name;
            real expected_vod;
            name = $sformatf("range %0d", value);
            inp = current_for(step / 2, 9);
            range = value;
            release_reset();
            run_edges(name, reference_code(inp));
            trim = trim_code;
            test_en = 0;
            #10000;
            expected_vod = dut.gain[5] * inp + offset - trim * step;
            check(name, dut.sel === 6'b100000 && dut.code === trim && dut.half === 1'b0,
                  $sformatf("sel %b code %0d half %b", dut.sel, dut.code, dut.half));
            check(name, outp - outn - expected_vod < 1e-3 * step && expected_vod - (outp - outn) < 1e-3 * step,
                  $sformatf("Vod %.4f mV at 800k, %.4f mV expected", (outp - outn) * 1e3, expected_vod * 1e3));
        end
    endtask

    // one search with the model's noise on, mid-step
    task automatic noisy_case();
        real current, sum;
        int expected, samples;

        check("noise", dut.noise_on === 1'b1, "model noise is off");
        current = current_for(step / 2, 13);
        expected = reference_code(current);
        inp = current;
        release_reset();
        tick(8);
        check("noise", trim_done === 1'b1, "trim_done low after edge 8");
        check("noise", trim_code + 1 >= expected && trim_code <= expected + 1,
              $sformatf("trim_code %0d, %0d within one expected", trim_code, expected));

        // mean over 2 us, because the Vod is noisy
        trim = trim_code;
        test_en = 0;
        #2000;
        sum = 0;
        samples = 0;
        repeat (4000) begin
            #0.5;
            sum += outp - outn;
            samples++;
        end
        check("noise", sum / samples <= 1.5 * step && sum / samples >= -1.5 * step,
              $sformatf("mean residual Vod %.3f mV, step %.3f mV", sum / samples * 1e3, step * 1e3));
    endtask

    initial begin
        #1;
        gain = dut.gain[0];
        offset = dut.offset;
        step = dut.step;
        half_shift = dut.half_shift;
        margin = 1e-3 * step;

        if ($test$plusargs("noisy"))
            noisy_case();
        else
            quiet_cases();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
