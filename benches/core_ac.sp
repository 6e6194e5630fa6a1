caetia core ac: closed-loop transimpedance Vod / Iph of the drawn core at 20k
.param dvdd=1.8
.include ../build/xschem/caetia_bias.spice

* supply, bias and core
vavdd avdd 0 dc {vdd}
xbias avdd 0 pd ib_fda ib_dac vocm caetia_bias
* the feedback joins drvp-outp and drvn-outn, made here as in the macro
xcore avdd 0 inp inn outp outn outp outn ib_fda ib_dac vocm pd s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half caetia_core

* detector: 0.35 pF, 20 Ohm series, 1 nA dark current into the anode
cdet apd 0 0.35p
rdet apd inp 20
idark 0 apd dc 1n
iph 0 apd dc 0 ac 1

* next stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* pins through 50 Ohm: 20k range, trim code 16, normal mode
vhigh high 0 dc {dvdd}
rpd pd 0 50
rs0 s0 high 50
rs1 s1 0 50
rs2 s2 0 50
rs3 s3 0 50
rs4 s4 0 50
rs5 s5 0 50
rc0 c0 0 50
rc1 c1 0 50
rc2 c2 0 50
rc3 c3 0 50
rc4 c4 high 50
rhalf half 0 50

bvod vod 0 v=v(outp)-v(outn)

* nodesets of the macro bench; o1p and o1n keep their own names in both extractions
.nodeset v(outp)=0.95 v(outn)=0.95 v(inp)=0.95 v(inn)=0.95
.nodeset v(xcore.o1p)={vdd-0.65} v(xcore.o1n)={vdd-0.65}
.nodeset v(vocm)=1.0

.control
set num_threads=1
ac dec 50 10k 2g
meas ac zmid_db find vdb(vod) at=100k
let target = zmid_db-3
meas ac bw when vdb(vod)=$&target fall=1
let bw_mhz = bw/1e6
let zmid_kohm = 10^(zmid_db/20)/1e3
print bw_mhz zmid_kohm
.endc
.end
