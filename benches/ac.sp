caetia ac: closed-loop transimpedance Vod / Iph
.param rsel=0 tcode=16 dvdd=1.8
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 dc 0
iph 0 apd dc 0 ac 1

.control
ac dec 50 10k 2g
meas ac zmid_db find vdb(vod) at=100k
meas ac peak_db max vdb(vod)
let target = zmid_db-3
meas ac bw when vdb(vod)=$&target fall=1
let bw_mhz = bw/1e6
let zmid_kohm = 10^(zmid_db/20)/1e3
let peaking_db = peak_db-zmid_db
print bw_mhz zmid_kohm peaking_db
.endc
.end
