caetia overload: 10 uA into the 800k range, then recovery
.param rsel=5 tcode=16 dvdd=1.8
.param trelease=2.5u
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 dc 0

* 2 us of overload, released at trelease
iph 0 apd pwl(0 0 0.5u 0 0.502u 10u {trelease} 10u {trelease+2n} 0)
vphoto_copy photo_copy 0 pwl(0 0 0.5u 0 0.502u 10u {trelease} 10u {trelease+2n} 0)

.option klu

.control
set wr_singlescale
set wr_vecnames
tran 5n 9u
wrdata overload.txt v(vod) v(photo_copy)
.endc
.end
