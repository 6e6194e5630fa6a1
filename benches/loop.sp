caetia loop: differential and common-mode loop gain by Tian's probe, GBW, closed-loop bandwidth
* The core is built here from its leaves, so that the probe can sit between the
* amplifier's output stage and everything it drives: the ladders, the CM sense,
* the comparator and the next stage. Keep it wired as caetia_core is.
.param rsel=0 tcode=16 dvdd=1.8
.param dm_voltage=0 dm_current=0 cm_voltage=0 cm_current=0 photo=0
.param s0_level={dvdd*(rsel==0)} s1_level={dvdd*(rsel==1)} s2_level={dvdd*(rsel==2)}
.param s3_level={dvdd*(rsel==3)} s4_level={dvdd*(rsel==4)} s5_level={dvdd*(rsel==5)}
.param c0_level={dvdd*(tcode-2*floor(tcode/2))} c1_level={dvdd*(floor(tcode/2)-2*floor(tcode/4))}
.param c2_level={dvdd*(floor(tcode/4)-2*floor(tcode/8))} c3_level={dvdd*(floor(tcode/8)-2*floor(tcode/16))}
.param c4_level={dvdd*floor(tcode/16)}
.include ../build/xschem/caetia_fda.spice
.include ../build/xschem/caetia_trim_dac.spice
.include ../build/xschem/caetia_ladder.spice

vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}

* detector, next stage and comparator
cdet apd 0 0.35p
rdet apd inp 20
idark 0 apd dc 1n
iph 0 apd dc 0 ac {photo}
cloadp outp 0 0.5p
cloadn outn 0 0.5p
rclk cmp_clk 0 50
xcmp dvdd 0 cmp_clk outp outn cmp_q caetia_cmp
xload cmp_q 0 0 dvdd dvdd cmp_qb sky130_fd_sc_hd__inv_1

* controller outputs through 50 Ohm
vs0 s0_drive 0 dc {s0_level}
vs1 s1_drive 0 dc {s1_level}
vs2 s2_drive 0 dc {s2_level}
vs3 s3_drive 0 dc {s3_level}
vs4 s4_drive 0 dc {s4_level}
vs5 s5_drive 0 dc {s5_level}
rs0 s0_drive s0 50
rs1 s1_drive s1 50
rs2 s2_drive s2 50
rs3 s3_drive s3 50
rs4 s4_drive s4 50
rs5 s5_drive s5 50
vc0 c0_drive 0 dc {c0_level}
vc1 c1_drive 0 dc {c1_level}
vc2 c2_drive 0 dc {c2_level}
vc3 c3_drive 0 dc {c3_level}
vc4 c4_drive 0 dc {c4_level}
rc0 c0_drive c0 50
rc1 c1_drive c1 50
rc2 c2_drive c2 50
rc3 c3_drive c3 50
rc4 c4_drive c4 50
rhalf half 0 50
rpd pd 0 50

* the core, opened at the amplifier outputs
xbias avdd 0 pd ib_fda ib_dac vocm caetia_bias
xfda avdd 0 inp inn amp_outp amp_outn o1p o1n vocm ib_fda pd outp outn caetia_fda
xdac avdd 0 o1p o1n ib_dac c0 c1 c2 c3 c4 half pd caetia_trim_dac
xladder_p avdd 0 inp outn s0 s1 s2 s3 s4 s5 caetia_ladder
xladder_n avdd 0 inn outp s0 s1 s2 s3 s4 s5 caetia_ladder
xdummy inn 0 sky130_fd_pr__cap_mim_m3_1 W=13.07 L=13.07 MF=1

* Tian's probe on each side: loaded minus driving node, and a current into the loaded node
vprobe_p outp amp_outp dc 0 ac {dm_voltage+cm_voltage}
vprobe_n outn amp_outn dc 0 ac {cm_voltage-dm_voltage}
iprobe_p 0 outp dc 0 ac {dm_current+cm_current}
iprobe_n 0 outn dc 0 ac {cm_current-dm_current}
bvod vod 0 v=v(outp)-v(outn)

.control
set wr_singlescale
set wr_vecnames
alterparam dm_voltage=1
reset
ac dec 40 10k 5g
wrdata loop_dm_voltage.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(amp_outp) v(amp_outn) v(inp) v(inn)
alterparam dm_voltage=0
alterparam dm_current=1
reset
ac dec 40 10k 5g
wrdata loop_dm_current.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(amp_outp) v(amp_outn) v(inp) v(inn)
alterparam dm_current=0
alterparam cm_voltage=1
reset
ac dec 40 10k 5g
wrdata loop_cm_voltage.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)
alterparam cm_voltage=0
alterparam cm_current=1
reset
ac dec 40 10k 5g
wrdata loop_cm_current.txt v(outp) v(outn) i(vprobe_p) i(vprobe_n)
alterparam cm_current=0
alterparam photo=1
reset
ac dec 40 10k 5g
wrdata loop_closed.txt v(vod)
.endc
.end
