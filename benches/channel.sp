caetia channel: self-trim on the gate-level controller, then a 10 uA, 200 ns pulse
.param rsel=0 dvdd=1.8
.param tcode=0 test_mode=1 rst_release=0.4u clock_on=1 pulse_amp=0
.param clk_high={dvdd*clock_on}
.include macro.inc
.include trim_pins.inc

* offset of 5 LSB at 20k, so the search has work to do
ioffset 0 apd dc 250n

* test mode, rst_n released at 0.4 us, eight rising clk edges. The operating
* point already has the tester's 2 us of settling behind it. The clock runs at
* 4 MHz, twice the rated 2 MHz, to halve the run, so the amplifier and the
* comparator get half the settling time that a tester gives them.
vtest test_en_drive 0 dc {dvdd*test_mode}
vpd pd_drive 0 dc 0
vrst rst_n_drive 0 pwl(0 0 {rst_release} 0 {rst_release+2n} {dvdd})
vclk clk_drive 0 pwl(0 0 0.650u 0 0.652u {clk_high} 0.775u {clk_high} 0.777u 0
+ 0.900u 0 0.902u {clk_high} 1.025u {clk_high} 1.027u 0 1.150u 0 1.152u {clk_high} 1.275u {clk_high} 1.277u 0
+ 1.400u 0 1.402u {clk_high} 1.525u {clk_high} 1.527u 0 1.650u 0 1.652u {clk_high} 1.775u {clk_high} 1.777u 0
+ 1.900u 0 1.902u {clk_high} 2.025u {clk_high} 2.027u 0 2.150u 0 2.152u {clk_high} 2.275u {clk_high} 2.277u 0
+ 2.400u 0 2.402u {clk_high} 2.525u {clk_high} 2.527u 0)

* photocurrent pulse, 10 uA for 200 ns at 1 us
iph 0 apd pulse(0 {pulse_amp} 1u 2n 2n 200n 10u)

.option klu

.control
save v(vod) v(dvdd) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_done)

* self-trim: with the default step control the flip-flops' internal nodes
* can switch inside one step and lose a clock edge, so the search runs with
* Gear integration and a tight truncation-error factor
option method=gear trtol=1
tran 0.5n 2.9u 0 0.5n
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
tran 1n 1.5u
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
