caetia cmp: comparator trip point on a slow differential ramp
.param dvdd=1.8 vcm=0.95 span=8m tramp=50u

* inputs: +-4 mV over 100 clocks at 2 MHz, through the amplifier's output resistance
vinp inp_drive 0 pwl(0 {vcm-span/2} 0.25u {vcm-span/2} {0.25u+tramp} {vcm+span/2})
vinn inn_drive 0 dc {vcm}
rinp inp_drive inp 200
rinn inn_drive inn 200
cinp inp 0 0.5p
cinn inn 0 0.5p
bvid vid 0 v=v(inp_drive)-v(inn_drive)

* clock, high half evaluates
vclk clk_drive 0 pulse(0 {dvdd} 0.5u 2n 2n 248n 500n)
rclk clk_drive clk 50

vdvdd dvdd 0 dc {dvdd}
vavdd avdd 0 dc {vdd}
xdut dvdd 0 clk inp inn q caetia_cmp

* next stage: one kit inverter, as in the controller
xload q 0 0 dvdd dvdd qb sky130_fd_sc_hd__inv_1

* With the default truncation control a 2 ns step across the precharge edge
* flipped the output latch at ff_cold, so the step control is tightened.
.option trtol=1

.control
tran 2n 51u
let threshold = v(dvdd)[0]/2
meas tran t_trip when v(q)=$&threshold rise=1 from=0.6u
meas tran vid_trip find v(vid) at=$&t_trip
let vos_mv = vid_trip*1e3
print vos_mv
.endc
.end
