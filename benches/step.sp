caetia step: photocurrent step sized for 100 mV of Vod at every range
.param rsel=0 tcode=16 dvdd=1.8
.param rf={rsel==0 ? 20k : rsel==1 ? 50k : rsel==2 ? 100k : rsel==3 ? 200k : rsel==4 ? 400k : 800k}
.param istep={0.1/rf}
.param tstep=0.3u
* fine steps only where the 20k overshoot is measured, and each range run for
* about ten of its own rise times
.param tmax={rsel==0 ? 0.5n : 2n}
.param tstop={rsel==0 ? 0.8u : rsel<3 ? 1.2u : 1.8u}
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 dc 0

* the step, and a copy in volts for the measure
iph 0 apd pulse(0 {istep} {tstep} 2n 2n 10u 20u)
vstep_copy step_copy 0 pulse(0 {istep} {tstep} 2n 2n 10u 20u)
vrf_copy rf_copy 0 dc {rf}

.option klu
.tran {tmax} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(vod) v(step_copy) v(rf_copy)
.endc
.end
