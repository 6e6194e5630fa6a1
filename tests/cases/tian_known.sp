Tian's probe on a fully differential loop of known gain
* DM gain 1000, CM gain 300, a pole at 1 MHz, 100 Ohm out, 1 kOhm || 1 pF in
.param dm_voltage=0 dm_current=0 cm_voltage=0 cm_current=0
.param kd=1000 kc=300 ro=100 ri=1k ci=1p

* driving side
bdrive_p ip 0 v=-(kd*(v(outp_l)-v(outn_l))/2+kc*(v(outp_l)+v(outn_l))/2)
bdrive_n in 0 v=-(-kd*(v(outp_l)-v(outn_l))/2+kc*(v(outp_l)+v(outn_l))/2)
rpole_p ip fp 1k
rpole_n in fn 1k
cpole_p fp 0 {1/(6.283185307*1e3*1e6)}
cpole_n fn 0 {1/(6.283185307*1e3*1e6)}
bbuffer_p bp 0 v=v(fp)
bbuffer_n bn 0 v=v(fn)
rout_p bp drvp_l {ro}
rout_n bn drvn_l {ro}

* loaded side
rin_p outp_l 0 {ri}
rin_n outn_l 0 {ri}
cin_p outp_l 0 {ci}
cin_n outn_l 0 {ci}

* the amplifier's input is the loaded node, copied under the macro's names
binp_l inp_l 0 v=v(outp_l)
binn_l inn_l 0 v=v(outn_l)

vprobe_p outp_l drvp_l dc 0 ac {dm_voltage+cm_voltage}
vprobe_n outn_l drvn_l dc 0 ac {cm_voltage-dm_voltage}
iprobe_p 0 outp_l dc 0 ac {dm_current+cm_current}
iprobe_n 0 outn_l dc 0 ac {cm_current-dm_current}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam dm_voltage=1
reset
ac dec 20 10k 10g
wrdata loop_dm_voltage.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n) v(drvp_l) v(drvn_l) v(inp_l) v(inn_l)
alterparam dm_voltage=0
alterparam dm_current=1
reset
ac dec 20 10k 10g
wrdata loop_dm_current.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n) v(drvp_l) v(drvn_l) v(inp_l) v(inn_l)
alterparam dm_current=0
alterparam cm_voltage=1
reset
ac dec 20 10k 10g
wrdata loop_cm_voltage.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n)
alterparam cm_voltage=0
alterparam cm_current=1
reset
ac dec 20 10k 10g
wrdata loop_cm_current.txt v(outp_l) v(outn_l) i(vprobe_p) i(vprobe_n)
.endc
.end
