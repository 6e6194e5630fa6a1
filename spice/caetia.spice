* caetia: bias, core, comparator and trim controller

.subckt caetia inp inn outp outn avdd avss dvdd dvss pd range0 range1 range2 trim0 trim1 trim2 trim3 trim4
+ test_en clk rst_n trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done

xbias avdd avss pd ib_fda ib_dac vocm caetia_bias

* The feedback joins: drvp to outp and drvn to outn. They are drawn in the
* macro's layout once it exists; until then this line makes them.
xcore avdd avss inp inn outp outn outp outn ib_fda ib_dac vocm pd s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half caetia_core

* sign of Vod for the search
xcmp dvdd dvss cmp_clk outp outn cmp_q caetia_cmp

xctrl dvdd dvss clk rst_n pd test_en range0 range1 range2 trim0 trim1 trim2 trim3 trim4 cmp_q
+ s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half cmp_clk trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done
+ caetia_ctrl

.ends caetia
