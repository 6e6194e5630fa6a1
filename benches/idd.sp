caetia idd: supply currents in operation and in power-down
.param rsel=0 tcode=16 dvdd=1.8
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 pwl(0 0 1.5u 0 1.502u {dvdd})
iph 0 apd dc 0

* steps of up to 5 ns, because nothing moves but the pd edge
.option klu
.tran 5n 4u
.meas tran iavdd avg i(vavdd) from=1u to=1.5u
.meas tran iavdd_ma param='-iavdd*1e3'
.meas tran ipd_avdd avg i(vavdd) from=3.5u to=4u
.meas tran ipd_dvdd avg i(vdvdd) from=3.5u to=4u
.meas tran ipd_ua param='-(ipd_avdd+ipd_dvdd)*1e6'
.end
