* normal mode, search held in reset
vtest test_en_drive 0 dc 0
vclk clk_drive 0 dc 0
vrst rst_n_drive 0 dc 0
