caetia channel: self-trim on the gate-level controller, then a 10 uA, 200 ns pulse
.param rsel=0 dvdd=1.8
.param tcode=0 test_mode=1 rst_release=0.4u clock_on=1 pulse_amp=0
.param clk_high={dvdd*clock_on}
.include macro.inc
.include trim_pins.inc

* offset of 5 LSB at 20k, so the search has work to do
ioffset 0 apd dc 250n

* test mode, rst_n released at 0.4 us, eight rising clk edges at 2 MHz. The
* operating point already has the tester's 2 us of settling behind it.
vtest test_en_drive 0 dc {dvdd*test_mode}
vpd pd_drive 0 dc 0
vrst rst_n_drive 0 pwl(0 0 {rst_release} 0 {rst_release+2n} {dvdd})
vclk clk_drive 0 pwl(0 0 0.65u 0 0.652u {clk_high} 0.9u {clk_high} 0.902u 0
+ 1.15u 0 1.152u {clk_high} 1.4u {clk_high} 1.402u 0 1.65u 0 1.652u {clk_high} 1.9u {clk_high} 1.902u 0
+ 2.15u 0 2.152u {clk_high} 2.4u {clk_high} 2.402u 0 2.65u 0 2.652u {clk_high} 2.9u {clk_high} 2.902u 0
+ 3.15u 0 3.152u {clk_high} 3.4u {clk_high} 3.402u 0 3.65u 0 3.652u {clk_high} 3.9u {clk_high} 3.902u 0
+ 4.15u 0 4.152u {clk_high} 4.4u {clk_high} 4.402u 0)

* photocurrent pulse, 10 uA for 200 ns at 1 us
iph 0 apd pulse(0 {pulse_amp} 1u 2n 2n 200n 10u)

.control
save v(vod) v(dvdd) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_done)

* self-trim: with the default step control the flip-flops' internal nodes
* can switch inside one step and lose a clock edge, so the search runs with
* Gear integration and a tight truncation-error factor
option method=gear trtol=1
tran 0.5n 4.9u 0 0.5n
let last = length(time)-1
let threshold = v(dvdd)[last]/2
let code = (v(trim_code0)[last] gt threshold) + 2*(v(trim_code1)[last] gt threshold) + 4*(v(trim_code2)[last] gt threshold)
let code = code + 8*(v(trim_code3)[last] gt threshold) + 16*(v(trim_code4)[last] gt threshold)
let done = (v(trim_done)[last] gt threshold)
set code = "$&code"
set done = "$&done"
echo "trim_code = $code"
echo "trim_done = $done"

* the tester applies the code at trim in normal mode, then the pulse
alterparam tcode=$code
alterparam test_mode=0
alterparam rst_release=1
alterparam clock_on=0
alterparam pulse_amp=10u
reset
tran 0.5n 1.5u
meas tran vod_base avg v(vod) from=0.7u to=0.98u
meas tran vod_pulse avg v(vod) from=1.1u to=1.2u
let vod_trimmed_mv = abs(vod_base)*1e3
print vod_trimmed_mv
if $done gt 0.5
  if vod_trimmed_mv le 5
    let pulse_kohm = (vod_pulse-vod_base)/10u/1e3
    print pulse_kohm
  else
    echo "no pulse figure: the offset after self-trim exceeds 5 mV"
  end
else
  echo "no pulse figure: trim_done is low after eight clock edges"
end
.endc
.end
