caetia core rc: spread of each supply and output net over the drawn core with wire resistance
.param dvdd=1.8
.include ../build/xschem/caetia_bias.spice
vavdd avdd 0 dc {vdd}
* the core's avss pin is a node of its own, so that its voltage is printed
vavss avss 0 dc 0
xbias avdd 0 pd ib_fda ib_dac vocm caetia_bias
* the feedback joins drvp-outp and drvn-outn, made here as in the macro
xcore avdd avss inp inn outp outn outp outn ib_fda ib_dac vocm pd s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half caetia_core
cdet apd 0 0.35p
rdet apd inp 20
idark 0 apd dc 1n
cloadp outp 0 0.5p
cloadn outn 0 0.5p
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

* nodesets of the macro bench; o1p and o1n keep their own names in the rc extraction
.nodeset v(outp)=0.95 v(outn)=0.95 v(inp)=0.95 v(inn)=0.95
.nodeset v(xcore.o1p)={vdd-0.65} v(xcore.o1n)={vdd-0.65}
.nodeset v(vocm)=1.0

.control
set num_threads=1
op
print all > node_voltages.txt
print i(vavdd)
.endc
.end
