caetia otdr: the first 10 us of the 20k fibre trace on the whole macro
.param rsel=0 tcode=16 dvdd=1.8
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 dc 0

* fibre trace, one PWL point every 0.5 ns, written by make otdr before this deck runs
.include $ROOT/build/otdr/iph_20k.inc

.option klu
.tran 1n 10u 0 1n

* The measures stay inside .control, because with .meas cards ngspice -b runs
* the whole transient a second time.
.control
set wr_singlescale
set wr_vecnames
save v(vod)
run
wrdata otdr.txt v(vod)
meas tran vod_near avg v(vod) from=1u to=2u
meas tran vod_far avg v(vod) from=6u to=7u
rusage trantime
.endc
.end
