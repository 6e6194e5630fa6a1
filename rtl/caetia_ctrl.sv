// caetia_ctrl decodes range into one-hot tap selects and feeds the trim DAC either the
// trim pins or a five-step SAR register, chosen by test_en together with the 20k tap,
// the half-LSB cell and the comparator clock. A fresh rst_n release, seen through a
// two-flop synchronizer, arms one search: edge 3 sets bit 4 on trial, edges 4 to 8 keep
// the trial bit when cmp_q is high and set the next one, and edge 8 raises trim_done.
// pd high or test_en low during a search aborts it, clears the SAR register, leaves
// trim_done low and disarms the search until rst_n is pulsed again, while a finished
// code stays in trim_code through pd and test_en changes until rst_n falls.

module caetia_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test_en,
    input  logic [2:0] range,
    input  logic [4:0] trim,
    input  logic       cmp_q,
    output logic [5:0] sel,
    output logic [4:0] code,
    output logic       half,
    output logic       cmp_clk,
    output logic [4:0] trim_code,
    output logic       trim_done
);

    // range decoder
    always_comb begin
        sel = 6'b000000;
        if (test_en)
            sel[0] = 1'b1;
        else if (range > 3'd5)
            sel[5] = 1'b1;
        else
            sel[range] = 1'b1;
    end

    // reset and power-down synchronizers
    logic [1:0] rst_sync;
    logic [1:0] pd_sync;
    logic       pd_clear_n;

    assign pd_clear_n = rst_n & ~pd & test_en;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    always_ff @(posedge clk or negedge pd_clear_n)
        if (!pd_clear_n) pd_sync <= 2'b00;
        else             pd_sync <= {pd_sync[0], 1'b1};

    // Arm on the edge where rst_sync goes from 01 to 11. Any pd pulse or test_en low
    // clears pd_sync at once, so the next edge disarms however short the pulse was, and
    // cmp_clk cannot fire a second compare in the same low phase of clk.
    logic release_edge;
    logic abort;

    assign release_edge = rst_sync == 2'b01;
    assign abort        = !pd_sync[0] || !test_en;

    // search
    logic       armed;
    logic [4:0] trial;
    logic [4:0] sar;
    logic       done;
    logic       compare;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            armed   <= 1'b0;
            trial   <= 5'b00000;
            sar     <= 5'b00000;
            done    <= 1'b0;
            compare <= 1'b0;
        end else if (abort) begin
            armed   <= 1'b0;
            trial   <= 5'b00000;
            compare <= 1'b0;
            if (trial != 5'b00000)
                sar <= 5'b00000;
        end else if (release_edge) begin
            armed <= 1'b1;
        end else if (armed && trial == 5'b00000) begin
            trial   <= 5'b10000;
            sar     <= 5'b10000;
            compare <= 1'b1;
        end else if (trial != 5'b00000) begin
            sar   <= (cmp_q ? sar : sar & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial == 5'b00001) begin
                armed   <= 1'b0;
                done    <= 1'b1;
                compare <= 1'b0;
            end
        end

    // Comparator clock: compare only changes while clk is high, so the gate cannot
    // glitch. pd and test_en drop it at once, which can only cut the last pulse of an
    // aborted search short.
    assign cmp_clk = ~clk & compare & pd_sync[1] & test_en;

    assign half      = test_en & ~pd;
    assign code      = test_en ? sar : trim;
    assign trim_code = sar;
    assign trim_done = done;

endmodule
