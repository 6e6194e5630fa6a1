caetia idd: supply currents in operation and in power-down
.param rsel=0 tcode=16 dvdd=1.8
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 pwl(0 0 3u 0 3.002u {dvdd})
iph 0 apd dc 0

.tran 1n 8u
.meas tran iavdd avg i(vavdd) from=2u to=3u
.meas tran iavdd_ma param='-iavdd*1e3'
.meas tran ipd_avdd avg i(vavdd) from=7u to=8u
.meas tran ipd_dvdd avg i(vdvdd) from=7u to=8u
.meas tran ipd_ua param='-(ipd_avdd+ipd_dvdd)*1e6'
.end
