// caetia_model is the real-number view of the caetia macro for system studies. Each range
// is a midband transimpedance times a second-order low-pass and a third real pole, stepped
// every 0.5 ns by the bilinear transform prewarped at that range's -3 dB frequency. Seeded
// input-referred noise, the trim DAC's offset and the power-down wake-up are added around
// it, and the same caetia_ctrl RTL as on silicon runs the trim search on a comparator that
// reads the model's own Vod. Parameters come from a file named by +caetia_params=FILE.
`timescale 1ns / 1ps

module caetia_model (
    input  real        inp,        // photocurrent into inp (A)
    input  real        inn,        // current into inn (A)
    output real        outp,
    output real        outn,
    input  real        avdd,
    input  real        avss,
    input  real        dvdd,       // pin compatibility
    input  real        dvss,       // pin compatibility
    input  logic       pd,
    input  logic [2:0] range,
    input  logic [4:0] trim,
    input  logic       test_en,
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] trim_code,
    output logic       trim_done
);

    localparam real STEP_NS = 0.5;
    localparam real T = STEP_NS * 1e-9;
    localparam real PI = 3.14159265358979;
    localparam int RANGES = 6;
    localparam int PINK_POLES = 9;
    localparam int PINK_HOLD = 64;  // pink generators update every 32 ns

    // parameters, from the file
    real gain [RANGES];      // midband transimpedance (Ohm)
    real fn [RANGES];        // natural frequency (Hz)
    real zeta [RANGES];
    real fp [RANGES];        // third pole (Hz)
    real f3db [RANGES];      // prewarp frequency (Hz)
    real white [RANGES];     // input-referred white density (A^2/Hz)
    real corner [RANGES];    // 1/f corner (Hz)
    real slope [RANGES];     // input-referred density rising as (2 pi f slope)^2
    real offset;             // Vod at code 0 (V)
    real step;               // Vod change a code (V)
    real half_shift;         // Vod change with the half-LSB cell on (V)
    real vocm;               // output common mode (V)
    real dead;               // wake-up dead time (s)
    real tau;                // wake-up time constant (s)
    bit  noise_on;

    // read the file
    initial begin
        string path, line;
        int fd, index;
        reg [8*24:1] name;
        real value;

        noise_on = !$test$plusargs("caetia_quiet");
        if (!$value$plusargs("caetia_params=%s", path)) $fatal(1, "caetia_model: no +caetia_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "caetia_model: cannot open %s", path);
        for (index = 0; index < RANGES; index++) gain[index] = 0;
        offset = 0; step = 0; half_shift = 0; vocm = 0; dead = -1; tau = 0;

        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "caetia_model: unreadable line in %s: %s", path, line);
            case (name)
                "offset": offset = value;
                "step":   step = value;
                "half":   half_shift = value;
                "vocm":   vocm = value;
                "dead":   dead = value;
                "tau":    tau = value;
                default: begin
                    index = name[8:1] - "0";
                    if (index < 0 || index >= RANGES) $fatal(1, "caetia_model: unknown parameter %0s in %s", name, path);
                    case (name >> 8)
                        "gain":   gain[index] = value;
                        "fn":     fn[index] = value;
                        "zeta":   zeta[index] = value;
                        "fp":     fp[index] = value;
                        "f3db":   f3db[index] = value;
                        "white":  white[index] = value;
                        "corner": corner[index] = value;
                        "slope":  slope[index] = value;
                        default:  $fatal(1, "caetia_model: unknown parameter %0s in %s", name, path);
                    endcase
                end
            endcase
        end
        $fclose(fd);
        for (index = 0; index < RANGES; index++)
            if (gain[index] <= 0) $fatal(1, "caetia_model: %s has no gain for range %0d", path, index);
        if (step == 0 || vocm == 0 || dead < 0 || tau <= 0) $fatal(1, "caetia_model: %s lacks offset, wake or vocm", path);
        design_filters();
    end

    // bilinear sections, prewarped at the -3 dB frequency
    real b0 [RANGES], b1 [RANGES], b2 [RANGES], a1 [RANGES], a2 [RANGES];
    real c0 [RANGES], d1 [RANGES];

    function automatic void design_filters();
        for (int r = 0; r < RANGES; r++) begin
            real wn, wp, warp, k, norm;

            wn = 2 * PI * fn[r];
            wp = 2 * PI * fp[r];
            warp = 2 * PI * f3db[r];
            k = warp / $tan(warp * T / 2);

            // wn^2 / (s^2 + 2 zeta wn s + wn^2)
            norm = k * k + 2 * zeta[r] * wn * k + wn * wn;
            b0[r] = wn * wn / norm;
            b1[r] = 2 * wn * wn / norm;
            b2[r] = wn * wn / norm;
            a1[r] = (2 * wn * wn - 2 * k * k) / norm;
            a2[r] = (k * k - 2 * zeta[r] * wn * k + wn * wn) / norm;

            // wp / (s + wp)
            c0[r] = wp / (k + wp);
            d1[r] = (wp - k) / (k + wp);
        end
    endfunction

    // controller and comparator
    logic [5:0] sel;
    logic [4:0] code;
    logic       half, cmp_clk, cmp_q = 0;
    real        vod;

    caetia_ctrl ctrl (
        .clk, .rst_n, .pd, .test_en, .range, .trim, .cmp_q,
        .sel, .code, .half, .cmp_clk, .trim_code, .trim_done
    );

    always @(posedge cmp_clk) cmp_q <= vod > 0;

    int active;
    always_comb begin
        active = 0;
        for (int r = 0; r < RANGES; r++) if (sel[r]) active = r;
    end

    // noise generators, each with its own seed
    integer seed_white = 11;
    integer seed_slope = 23;
    integer seed_pink [PINK_POLES];
    real    pink_state [PINK_POLES];
    real    last_slope_draw = 0;

    initial
        for (int p = 0; p < PINK_POLES; p++) begin
            seed_pink[p] = 101 + 17 * p;
            pink_state[p] = 0;
        end

    // Icarus draws integers and returns 0 for a deviation below 1, so we draw with a
    // deviation of 1e6 and scale down
    task automatic draw(inout integer seed, output real value);
        value = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endtask

    // 1/f as Lorentzians two a decade from 316 Hz, each white at D_p = 2 S f_c ln(r) / (pi f_p)
    // below its pole, which sums to S f_c / f between the poles
    task automatic pink_sample(input int r, output real sum);
        real hold_t, ratio;
        hold_t = PINK_HOLD * T;
        ratio = $sqrt(10.0);
        sum = 0;
        for (int p = 0; p < PINK_POLES; p++) begin
            real pole, density, a, g;
            integer seed;
            pole = 316.0 * ratio ** p;
            density = 2 * white[r] * corner[r] * $ln(ratio) / (PI * pole);
            a = $exp(-2 * PI * pole * hold_t);
            // vvp crashes on an array word passed to an inout, so the seed goes through a scalar
            seed = seed_pink[p];
            draw(seed, g);
            seed_pink[p] = seed;
            pink_state[p] = a * pink_state[p] + (1 - a) * $sqrt(density / (2 * hold_t)) * g;
            sum += pink_state[p];
        end
    endtask

    // sample loop
    real x1 = 0, x2 = 0, y1 = 0, y2 = 0, z1 = 0;
    real pink = 0, noise = 0, filtered = 0;
    real release_ns = -1.0e30, wake_share = 1;
    int  count = 0;

    always @(negedge pd) release_ns = $realtime;

    always #(STEP_NS) begin
        real x, w, g, slope_draw;
        int r;

        r = active;
        if (noise_on) begin
            if (count % PINK_HOLD == 0) pink_sample(r, pink);
            draw(seed_slope, g);
            slope_draw = g / $sqrt(2 * T);
            draw(seed_white, g);
            noise = $sqrt(white[r] / (2 * T)) * g + pink + slope[r] * (slope_draw - last_slope_draw) / T;
            last_slope_draw = slope_draw;
        end
        count++;

        // second-order section, then the third pole
        x = inp - inn + noise;
        w = b0[r] * x + b1[r] * x1 + b2[r] * x2 - a1[r] * y1 - a2[r] * y2;
        x2 = x1; x1 = x;
        y2 = y1; y1 = w;
        filtered = c0[r] * (w + z1) - d1[r] * filtered;
        z1 = w;

        vod = gain[r] * filtered + offset - code * step + (half ? half_shift : 0);

        // parked at avdd, then a dead time and an exponential approach
        if (pd)
            wake_share = 1;
        else if (($realtime - release_ns) * 1e-9 < dead)
            wake_share = 1;
        else
            wake_share = $exp(-(($realtime - release_ns) * 1e-9 - dead) / tau);

        outp = avss + vocm + vod / 2 + wake_share * (avdd - avss - vocm - vod / 2);
        outn = avss + vocm - vod / 2 + wake_share * (avdd - avss - vocm + vod / 2);
    end

endmodule
