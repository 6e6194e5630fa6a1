// OTDR study testbench: plays a photocurrent trace into caetia_model and records Vod
`timescale 1ns / 1ps

module otdr_tb;

    real inp = 0, inn = 0, outp, outn;
    real avdd = 1.8, avss = 0, dvdd = 1.8, dvss = 0;
    logic pd = 0, test_en = 0, clk = 0, rst_n = 0;
    logic [2:0] range = 0;
    logic [4:0] trim = 16, trim_code;
    logic trim_done;

    caetia_model dut (.*);

    localparam real STEP_NS = 0.5;
    localparam real DARK = 1e-9;

    initial begin
        string trace_path, out_path;
        int trace, out, value, every, count;
        real settle, span, sample;

        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "otdr_tb: no +trace=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "otdr_tb: no +out=FILE");
        if ($value$plusargs("range=%d", value)) range = value;
        if ($value$plusargs("trim=%d", value)) trim = value;
        if (!$value$plusargs("every=%d", every)) every = 4;
        if (!$value$plusargs("settle=%f", settle)) settle = 2000;
        if (!$value$plusargs("span=%f", span)) span = 1e30;

        trace = $fopen(trace_path, "r");
        if (trace == 0) $fatal(1, "otdr_tb: cannot open %s", trace_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "otdr_tb: cannot write %s", out_path);
        $fdisplay(out, "# time_s vod_v");

        // dark current only while the model settles
        inp = DARK;
        #(settle - STEP_NS / 2);

        // Each sample goes in half a step ahead of the model's own step, so that sample k
        // is what the model reads at trace time k * 0.5 ns, as the PWL source gives it.
        count = 0;
        while (count * STEP_NS <= span && $fscanf(trace, "%f", sample) == 1) begin
            inp = DARK + sample;
            #(STEP_NS);
            if (count % every == 0) $fdisplay(out, "%.6e %.6e", count * STEP_NS * 1e-9, outp - outn);
            count++;
        end

        if (count == 0) $fatal(1, "otdr_tb: %s holds no samples", trace_path);
        $fclose(trace);
        $fclose(out);
        $finish;
    end

endmodule
