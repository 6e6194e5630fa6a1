// Model bench: drives caetia_model for the sweep, noise, wake and trim readings
`timescale 1ns / 1ps

module model_tb;

    real inp = 0, inn = 0, outp, outn;
    real avdd = 1.8, avss = 0, dvdd = 1.8, dvss = 0;
    logic pd = 0, test_en = 0, clk = 0, rst_n = 1;
    logic [2:0] range = 0;
    logic [4:0] trim = 16, trim_code;
    logic trim_done;

    caetia_model dut (.*);

    localparam real PI = 3.14159265358979;

    real vod;
    always @(outp or outn) vod = outp - outn;

    string mode, path;
    int out;

    // sine at each frequency of the file: settle, then I and Q over whole cycles
    task automatic sweep();
        int fd, cycles;
        real freq, amplitude, period, t0, t, in_phase, quadrature, samples;
        amplitude = 0.01 / dut.gain[range];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
        while ($fscanf(fd, "%f\n", freq) == 1) begin
            period = 1e9 / freq;
            cycles = freq < 1e6 ? 2 : 8;
            t0 = $realtime;
            in_phase = 0; quadrature = 0; samples = 0;
            while ($realtime - t0 < 2 * cycles * period) begin
                t = $realtime - t0;
                inp = amplitude * $sin(2 * PI * t / period);
                #0.5;
                if ($realtime - t0 > cycles * period) begin
                    in_phase += vod * $sin(2 * PI * t / period);
                    quadrature += vod * $cos(2 * PI * t / period);
                    samples += 1;
                end
            end
            $fdisplay(out, "%.6e %.6e", freq, 2 * $sqrt(in_phase ** 2 + quadrature ** 2) / samples / amplitude);
        end
        $fclose(fd);
        inp = 0;
    endtask

    initial begin
        int value, samples;

        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
        if ($value$plusargs("range=%d", value)) range = value;
        if ($value$plusargs("avdd=%f", avdd)) ;
        if ($value$plusargs("dvdd=%f", dvdd)) ;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "model_tb: cannot write %s", path);
        $fdisplay(out, "# %s", mode);
        #100;

        if (mode == "sweep") begin
            if (!$value$plusargs("freqs=%s", path)) $fatal(1, "model_tb: no +freqs=FILE");
            sweep();
        end

        // Vod every step
        else if (mode == "noise") begin
            if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_tb: no +samples");
            #2000;
            repeat (samples) begin
                #0.5;
                $fdisplay(out, "%.6e", vod);
            end
        end

        // 1 us of power-down, then outp and outn every ns, with 10 uA held at 20k
        else if (mode == "wake") begin
            inp = 10e-6;
            pd = 1;
            #1000 pd = 0;
            for (int moment = 1; moment <= 1500; moment++) begin
                #1;
                $fdisplay(out, "%.6e %.6e %.6e", moment * 1e-9, outp, outn);
            end
        end

        // Vod at every trim code, then the tester's search at 2 MHz
        else if (mode == "trim") begin
            for (int code = 0; code < 32; code++) begin
                trim = code;
                #2000;
                $fdisplay(out, "code %0d %.6e", code, vod);
            end
            test_en = 1;
            rst_n = 0;
            #2000 rst_n = 1;
            repeat (8) begin
                #250 clk = 1;
                #250 clk = 0;
            end
            $fdisplay(out, "done %0d", trim_done);
            $fdisplay(out, "search %0d", trim_code);
            test_en = 0;
            trim = trim_code;
            #2000;
            $fdisplay(out, "trimmed %.6e", vod);
        end

        else
            $fatal(1, "model_tb: unknown mode %s", mode);

        $fclose(out);
        $finish;
    end

endmodule
