caetia wake: power-down release at 20k with 10 uA of photocurrent held
.param rsel=0 tcode=16 dvdd=1.8
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc

* 0.5 us of power-down first, then pd falls
vpd pd_drive 0 pwl(0 {dvdd} 0.5u {dvdd} 0.502u 0)
vpd_copy pd_copy 0 pwl(0 {dvdd} 0.5u {dvdd} 0.502u 0)
iph 0 apd dc 10u

.option klu

.control
set wr_singlescale
set wr_vecnames
tran 2n 3u
wrdata wake.txt v(outp) v(outn) v(pd_copy)
.endc
.end
