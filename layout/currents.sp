caetia core currents: operating point of the drawn core for wire and via sizing
.param dvdd=1.8
.include ../build/xschem/caetia_bias.spice

* supply, bias and core with the feedback joins
vavdd avdd 0 dc {vdd}
xbias avdd 0 pd ib_fda ib_dac vocm caetia_bias
xcore avdd 0 inp inn outp outn outp outn ib_fda ib_dac vocm pd s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half caetia_core

* detector and next stage
cdet apd 0 0.35p
rdet apd inp 20
idark 0 apd dc 1n
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* 20k range, trim code 31 so that every DAC unit is on, normal mode
vhigh high 0 dc {dvdd}
rpd pd 0 50
rs0 s0 high 50
rs1 s1 0 50
rs2 s2 0 50
rs3 s3 0 50
rs4 s4 0 50
rs5 s5 0 50
rc0 c0 high 50
rc1 c1 high 50
rc2 c2 high 50
rc3 c3 high 50
rc4 c4 high 50
rhalf half high 50

.control
set num_threads=1
op
let iavdd_ma = -i(vavdd)*1e3
print iavdd_ma
print @m.xcore.xfda.xm1.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm2.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm3.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm5p.msky130_fd_pr__pfet_01v8[id]
print @m.xcore.xfda.xm5n.msky130_fd_pr__pfet_01v8[id]
print @m.xcore.xfda.xm6p.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xcore.xfda.xm6n.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xcore.xfda.xm7p.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm7n.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm8a.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm8b.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm9.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xm10a.msky130_fd_pr__pfet_01v8[id]
print @m.xcore.xfda.xm10b.msky130_fd_pr__pfet_01v8[id]
print @m.xcore.xfda.xmb0.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xms1.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xms2.msky130_fd_pr__pfet_01v8[id]
print @m.xcore.xfda.xms3.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xfda.xms4.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xdac.xmref.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xdac.xms0.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xdac.xms1.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xdac.xms2.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xdac.xms3.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xdac.xms4.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xdac.xmsh.msky130_fd_pr__nfet_01v8[id]
print @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
