caetia startup: supply ramps of 1 us and 100 us from every node at 0 V
.param rsel=0 tcode=16 dvdd=1.8 tramp=1u
.include ../spice/caetia.spice

* both supplies ramp together
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})

cdet apd 0 0.35p
rdet apd inp 20
idark 0 apd dc 1n
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* pins low through 50 Ohm, so pd is released from the start
rpd pd 0 50
rtest test_en 0 50
rclk clk 0 50
rrst rst_n 0 50
rrange0 range0 0 50
rrange1 range1 0 50
rrange2 range2 0 50
rtrim0 trim0 0 50
rtrim1 trim1 0 50
rtrim2 trim2 0 50
rtrim3 trim3 0 50
rtrim4 trim4 0 50
ccode0 trim_code0 0 50f
ccode1 trim_code1 0 50f
ccode2 trim_code2 0 50f
ccode3 trim_code3 0 50f
ccode4 trim_code4 0 50f
cdone trim_done 0 50f

xdut inp inn outp outn avdd 0 dvdd 0 pd range0 range1 range2 trim0 trim1 trim2 trim3 trim4
+ test_en clk rst_n trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done caetia

.option klu

.control
* the bias current is read from the core's diode at the last time point
save v(outp) v(outn) v(xdut.vocm)

* fast ramp
tran 2n 4u uic
let ibias_ua = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let cm_error_mv = abs((v(outp)[length(time)-1]+v(outn)[length(time)-1])/2-v(xdut.vocm)[length(time)-1])*1e3
print ibias_ua cm_error_mv

* slow ramp
alterparam tramp=100u
reset
tran 100n 103u uic
let ibias_ua = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let cm_error_mv = abs((v(outp)[length(time)-1]+v(outn)[length(time)-1])/2-v(xdut.vocm)[length(time)-1])*1e3
print ibias_ua cm_error_mv
.endc
.end
