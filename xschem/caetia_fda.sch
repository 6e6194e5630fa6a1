v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias input} -60 -1320 0 0 0.4 0.4 {}
T {mirror unit, 20 uA} -20 -1145 0 0 0.15 0.15 {}
T {First stage} 360 -1320 0 0 0.4 0.4 {}
T {gm1 9 mS, Cgg = APD} 400 -1145 0 0 0.15 0.15 {}
T {twin of M1} 400 -925 0 0 0.15 0.15 {}
T {tail 60 units, 1.2 mA, low Vdsat} 400 -705 0 0 0.15 0.15 {}
T {load, tail/2 + DAC} 820 -1145 0 0 0.15 0.15 {}
T {twin of M5P} 820 -925 0 0 0.15 0.15 {}
T {Second stage} 1200 -1320 0 0 0.4 0.4 {}
T {gm2 over 10 mS, lvt keeps o1 high} 1240 -1145 0 0 0.15 0.15 {}
T {twin of M6P} 1240 -925 0 0 0.15 0.15 {}
T {sink 60 units, 1.2 mA} 1240 -705 0 0 0.15 0.15 {}
T {twin of M7P} 1240 -485 0 0 0.15 0.15 {}
T {Miller compensation} 1620 -1320 0 0 0.4 0.4 {}
T {about 2/gm2, LHP zero for phase lead} 1660 -1145 0 0 0.15 0.15 {}
T {Cc = gm1 / (2 pi GBW)} 1660 -925 0 0 0.15 0.15 {}
T {twin of RZP} 1660 -705 0 0 0.15 0.15 {}
T {twin of CCP} 1660 -485 0 0 0.15 0.15 {}
T {CM sense, 4 x 25k per side} 2040 -1320 0 0 0.4 0.4 {}
T {100k per side, light load} 2080 -1145 0 0 0.15 0.15 {}
T {25k piece} 2080 -985 0 0 0.15 0.15 {}
T {25k piece} 2080 -825 0 0 0.15 0.15 {}
T {25k piece} 2080 -665 0 0 0.15 0.15 {}
T {twin of RSP1} 2280 -1145 0 0 0.15 0.15 {}
T {twin of RSP2} 2280 -985 0 0 0.15 0.15 {}
T {twin of RSP3} 2280 -825 0 0 0.15 0.15 {}
T {twin of RSP4} 2280 -665 0 0 0.15 0.15 {}
T {CM loop zero} 2080 -465 0 0 0.15 0.15 {}
T {twin of CSP} 2280 -465 0 0 0.15 0.15 {}
T {CM error amplifier} 2670 -1320 0 0 0.4 0.4 {}
T {EA pair, wide and short for eatail headroom} 2710 -1145 0 0 0.15 0.15 {}
T {twin of M8A} 2710 -925 0 0 0.15 0.15 {}
T {EA tail 15 units, 0.3 mA} 2710 -705 0 0 0.15 0.15 {}
T {diode, mirrors into M5} 2710 -485 0 0 0.15 0.15 {}
T {twin of M10A} 2710 -265 0 0 0.15 0.15 {}
T {CM start-up} 3090 -1320 0 0 0.4 0.4 {}
T {weak pull-up, under 1 uA} 3130 -1145 0 0 0.15 0.15 {}
T {trips near 0.5 V} 3130 -925 0 0 0.15 0.15 {}
T {outpulls the M5 load} 3130 -705 0 0 0.15 0.15 {}
T {twin of MS3} 3130 -485 0 0 0.15 0.15 {}
T {Power-down} 3510 -1320 0 0 0.4 0.4 {}
T {long, leaks little at pd = avdd - 0.36} 3550 -1145 0 0 0.15 0.15 {}
T {minimum size} 3550 -925 0 0 0.15 0.15 {}
T {NMOS mirror clamp} 3550 -705 0 0 0.15 0.15 {}
T {start-up off} 3550 -485 0 0 0.15 0.15 {}
T {EA diode clamp} 3970 -1145 0 0 0.15 0.15 {}
T {CMFB gate clamp} 3970 -925 0 0 0.15 0.15 {}
T {second stage off} 3970 -705 0 0 0.15 0.15 {}
T {twin of MC5} 3970 -485 0 0 0.15 0.15 {}
T {park at avdd} 3970 -265 0 0 0.15 0.15 {}
T {twin of MC7} 3970 -45 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -1400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -1360 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -400 -1320 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -1280 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -1240 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 -1200 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -1160 0 0 {name=p7 lab=o1p}
C {devices/iopin.sym} -400 -1120 0 0 {name=p8 lab=o1n}
C {devices/iopin.sym} -400 -1080 0 0 {name=p9 lab=vocm}
C {devices/iopin.sym} -400 -1040 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -400 -1000 0 0 {name=p11 lab=pd}
C {devices/iopin.sym} -400 -960 0 0 {name=p12 lab=sensep}
C {devices/iopin.sym} -400 -920 0 0 {name=p13 lab=sensen}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1200 0 0 {name=MB0 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1200 0 0 {name=M1 L=0.25 W=220 nf=44 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -980 0 0 {name=M2 L=0.25 W=220 nf=44 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -760 0 0 {name=M3 L=0.5 W=360 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1200 0 0 {name=M5P L=0.25 W=168 nf=42 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -980 0 0 {name=M5N L=0.25 W=168 nf=42 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -1200 0 0 {name=M6P L=0.35 W=360 nf=72 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -980 0 0 {name=M6N L=0.35 W=360 nf=72 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -760 0 0 {name=M7P L=0.5 W=360 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -540 0 0 {name=M7N L=0.5 W=360 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1680 -1200 0 0 {name=RZP L=2.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -980 0 0 {name=CCP model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1680 -760 0 0 {name=RZN L=2.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -540 0 0 {name=CCN model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -1200 0 0 {name=RSP1 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -1040 0 0 {name=RSP2 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -880 0 0 {name=RSP3 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -720 0 0 {name=RSP4 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -1200 0 0 {name=RSN1 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -1040 0 0 {name=RSN2 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -880 0 0 {name=RSN3 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -720 0 0 {name=RSN4 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -520 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -520 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -1200 0 0 {name=M8A L=0.25 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -980 0 0 {name=M8B L=0.25 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -760 0 0 {name=M9 L=0.5 W=90 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2730 -540 0 0 {name=M10A L=0.25 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2730 -320 0 0 {name=M10B L=0.25 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -1200 0 0 {name=MS2 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -980 0 0 {name=MS1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -760 0 0 {name=MS3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -540 0 0 {name=MS4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3570 -1200 0 0 {name=MI1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3570 -980 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3570 -760 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3570 -540 0 0 {name=MC9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3990 -1200 0 0 {name=MC2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3990 -980 0 0 {name=MC3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3990 -760 0 0 {name=MC5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3990 -540 0 0 {name=MC6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3990 -320 0 0 {name=MC7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3990 -100 0 0 {name=MC8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l2 lab=avss}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l3 lab=avss}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 440 -1230 0 1 {name=l5 lab=o1p}
C {devices/lab_pin.sym} 440 -1170 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 440 -1200 0 1 {name=l7 lab=avss}
C {devices/lab_pin.sym} 400 -1200 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 440 -1010 0 1 {name=l9 lab=o1n}
C {devices/lab_pin.sym} 440 -950 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 440 -980 0 1 {name=l11 lab=avss}
C {devices/lab_pin.sym} 400 -980 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 440 -790 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 440 -730 0 1 {name=l14 lab=avss}
C {devices/lab_pin.sym} 440 -760 0 1 {name=l15 lab=avss}
C {devices/lab_pin.sym} 400 -760 0 0 {name=l16 lab=ibias}
C {devices/lab_pin.sym} 860 -1230 0 1 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 860 -1170 0 1 {name=l18 lab=o1p}
C {devices/lab_pin.sym} 860 -1200 0 1 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 820 -1200 0 0 {name=l20 lab=cmfb}
C {devices/lab_pin.sym} 860 -1010 0 1 {name=l21 lab=avdd}
C {devices/lab_pin.sym} 860 -950 0 1 {name=l22 lab=o1n}
C {devices/lab_pin.sym} 860 -980 0 1 {name=l23 lab=avdd}
C {devices/lab_pin.sym} 820 -980 0 0 {name=l24 lab=cmfb}
C {devices/lab_pin.sym} 1280 -1230 0 1 {name=l25 lab=avdd}
C {devices/lab_pin.sym} 1280 -1170 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 1280 -1200 0 1 {name=l27 lab=avdd}
C {devices/lab_pin.sym} 1240 -1200 0 0 {name=l28 lab=o1p}
C {devices/lab_pin.sym} 1280 -1010 0 1 {name=l29 lab=avdd}
C {devices/lab_pin.sym} 1280 -950 0 1 {name=l30 lab=outn}
C {devices/lab_pin.sym} 1280 -980 0 1 {name=l31 lab=avdd}
C {devices/lab_pin.sym} 1240 -980 0 0 {name=l32 lab=o1n}
C {devices/lab_pin.sym} 1280 -790 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1280 -730 0 1 {name=l34 lab=avss}
C {devices/lab_pin.sym} 1280 -760 0 1 {name=l35 lab=avss}
C {devices/lab_pin.sym} 1240 -760 0 0 {name=l36 lab=ibias}
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 1280 -510 0 1 {name=l38 lab=avss}
C {devices/lab_pin.sym} 1280 -540 0 1 {name=l39 lab=avss}
C {devices/lab_pin.sym} 1240 -540 0 0 {name=l40 lab=ibias}
C {devices/lab_pin.sym} 1680 -1230 0 1 {name=l41 lab=o1p}
C {devices/lab_pin.sym} 1680 -1170 0 1 {name=l42 lab=zp}
C {devices/lab_pin.sym} 1660 -1200 0 0 {name=l43 lab=avss}
C {devices/lab_pin.sym} 1680 -1010 0 1 {name=l44 lab=zp}
C {devices/lab_pin.sym} 1680 -950 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1680 -790 0 1 {name=l46 lab=o1n}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l47 lab=zn}
C {devices/lab_pin.sym} 1660 -760 0 0 {name=l48 lab=avss}
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l49 lab=zn}
C {devices/lab_pin.sym} 1680 -510 0 1 {name=l50 lab=outn}
C {devices/lab_pin.sym} 2100 -1230 0 1 {name=l51 lab=sensep}
C {devices/lab_pin.sym} 2100 -1170 0 1 {name=l52 lab=sp1}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l53 lab=avss}
C {devices/lab_pin.sym} 2100 -1070 0 1 {name=l54 lab=sp1}
C {devices/lab_pin.sym} 2100 -1010 0 1 {name=l55 lab=sp2}
C {devices/lab_pin.sym} 2080 -1040 0 0 {name=l56 lab=avss}
C {devices/lab_pin.sym} 2100 -910 0 1 {name=l57 lab=sp2}
C {devices/lab_pin.sym} 2100 -850 0 1 {name=l58 lab=sp3}
C {devices/lab_pin.sym} 2080 -880 0 0 {name=l59 lab=avss}
C {devices/lab_pin.sym} 2100 -750 0 1 {name=l60 lab=sp3}
C {devices/lab_pin.sym} 2100 -690 0 1 {name=l61 lab=cms}
C {devices/lab_pin.sym} 2080 -720 0 0 {name=l62 lab=avss}
C {devices/lab_pin.sym} 2300 -1230 0 1 {name=l63 lab=sensen}
C {devices/lab_pin.sym} 2300 -1170 0 1 {name=l64 lab=sn1}
C {devices/lab_pin.sym} 2280 -1200 0 0 {name=l65 lab=avss}
C {devices/lab_pin.sym} 2300 -1070 0 1 {name=l66 lab=sn1}
C {devices/lab_pin.sym} 2300 -1010 0 1 {name=l67 lab=sn2}
C {devices/lab_pin.sym} 2280 -1040 0 0 {name=l68 lab=avss}
C {devices/lab_pin.sym} 2300 -910 0 1 {name=l69 lab=sn2}
C {devices/lab_pin.sym} 2300 -850 0 1 {name=l70 lab=sn3}
C {devices/lab_pin.sym} 2280 -880 0 0 {name=l71 lab=avss}
C {devices/lab_pin.sym} 2300 -750 0 1 {name=l72 lab=sn3}
C {devices/lab_pin.sym} 2300 -690 0 1 {name=l73 lab=cms}
C {devices/lab_pin.sym} 2280 -720 0 0 {name=l74 lab=avss}
C {devices/lab_pin.sym} 2100 -550 0 1 {name=l75 lab=cms}
C {devices/lab_pin.sym} 2100 -490 0 1 {name=l76 lab=sensep}
C {devices/lab_pin.sym} 2300 -550 0 1 {name=l77 lab=cms}
C {devices/lab_pin.sym} 2300 -490 0 1 {name=l78 lab=sensen}
C {devices/lab_pin.sym} 2750 -1230 0 1 {name=l79 lab=cmfb}
C {devices/lab_pin.sym} 2750 -1170 0 1 {name=l80 lab=eatail}
C {devices/lab_pin.sym} 2750 -1200 0 1 {name=l81 lab=avss}
C {devices/lab_pin.sym} 2710 -1200 0 0 {name=l82 lab=cms}
C {devices/lab_pin.sym} 2750 -1010 0 1 {name=l83 lab=earef}
C {devices/lab_pin.sym} 2750 -950 0 1 {name=l84 lab=eatail}
C {devices/lab_pin.sym} 2750 -980 0 1 {name=l85 lab=avss}
C {devices/lab_pin.sym} 2710 -980 0 0 {name=l86 lab=vocm}
C {devices/lab_pin.sym} 2750 -790 0 1 {name=l87 lab=eatail}
C {devices/lab_pin.sym} 2750 -730 0 1 {name=l88 lab=avss}
C {devices/lab_pin.sym} 2750 -760 0 1 {name=l89 lab=avss}
C {devices/lab_pin.sym} 2710 -760 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 2750 -570 0 1 {name=l91 lab=avdd}
C {devices/lab_pin.sym} 2750 -510 0 1 {name=l92 lab=cmfb}
C {devices/lab_pin.sym} 2750 -540 0 1 {name=l93 lab=avdd}
C {devices/lab_pin.sym} 2710 -540 0 0 {name=l94 lab=cmfb}
C {devices/lab_pin.sym} 2750 -350 0 1 {name=l95 lab=avdd}
C {devices/lab_pin.sym} 2750 -290 0 1 {name=l96 lab=earef}
C {devices/lab_pin.sym} 2750 -320 0 1 {name=l97 lab=avdd}
C {devices/lab_pin.sym} 2710 -320 0 0 {name=l98 lab=earef}
C {devices/lab_pin.sym} 3170 -1230 0 1 {name=l99 lab=avdd}
C {devices/lab_pin.sym} 3170 -1170 0 1 {name=l100 lab=st}
C {devices/lab_pin.sym} 3170 -1200 0 1 {name=l101 lab=avdd}
C {devices/lab_pin.sym} 3130 -1200 0 0 {name=l102 lab=earef}
C {devices/lab_pin.sym} 3170 -1010 0 1 {name=l103 lab=st}
C {devices/lab_pin.sym} 3170 -950 0 1 {name=l104 lab=avss}
C {devices/lab_pin.sym} 3170 -980 0 1 {name=l105 lab=avss}
C {devices/lab_pin.sym} 3130 -980 0 0 {name=l106 lab=cms}
C {devices/lab_pin.sym} 3170 -790 0 1 {name=l107 lab=o1p}
C {devices/lab_pin.sym} 3170 -730 0 1 {name=l108 lab=avss}
C {devices/lab_pin.sym} 3170 -760 0 1 {name=l109 lab=avss}
C {devices/lab_pin.sym} 3130 -760 0 0 {name=l110 lab=st}
C {devices/lab_pin.sym} 3170 -570 0 1 {name=l111 lab=o1n}
C {devices/lab_pin.sym} 3170 -510 0 1 {name=l112 lab=avss}
C {devices/lab_pin.sym} 3170 -540 0 1 {name=l113 lab=avss}
C {devices/lab_pin.sym} 3130 -540 0 0 {name=l114 lab=st}
C {devices/lab_pin.sym} 3590 -1230 0 1 {name=l115 lab=avdd}
C {devices/lab_pin.sym} 3590 -1170 0 1 {name=l116 lab=pdb}
C {devices/lab_pin.sym} 3590 -1200 0 1 {name=l117 lab=avdd}
C {devices/lab_pin.sym} 3550 -1200 0 0 {name=l118 lab=pd}
C {devices/lab_pin.sym} 3590 -1010 0 1 {name=l119 lab=pdb}
C {devices/lab_pin.sym} 3590 -950 0 1 {name=l120 lab=avss}
C {devices/lab_pin.sym} 3590 -980 0 1 {name=l121 lab=avss}
C {devices/lab_pin.sym} 3550 -980 0 0 {name=l122 lab=pd}
C {devices/lab_pin.sym} 3590 -790 0 1 {name=l123 lab=ibias}
C {devices/lab_pin.sym} 3590 -730 0 1 {name=l124 lab=avss}
C {devices/lab_pin.sym} 3590 -760 0 1 {name=l125 lab=avss}
C {devices/lab_pin.sym} 3550 -760 0 0 {name=l126 lab=pd}
C {devices/lab_pin.sym} 3590 -570 0 1 {name=l127 lab=st}
C {devices/lab_pin.sym} 3590 -510 0 1 {name=l128 lab=avss}
C {devices/lab_pin.sym} 3590 -540 0 1 {name=l129 lab=avss}
C {devices/lab_pin.sym} 3550 -540 0 0 {name=l130 lab=pd}
C {devices/lab_pin.sym} 4010 -1230 0 1 {name=l131 lab=avdd}
C {devices/lab_pin.sym} 4010 -1170 0 1 {name=l132 lab=earef}
C {devices/lab_pin.sym} 4010 -1200 0 1 {name=l133 lab=avdd}
C {devices/lab_pin.sym} 3970 -1200 0 0 {name=l134 lab=pdb}
C {devices/lab_pin.sym} 4010 -1010 0 1 {name=l135 lab=avdd}
C {devices/lab_pin.sym} 4010 -950 0 1 {name=l136 lab=cmfb}
C {devices/lab_pin.sym} 4010 -980 0 1 {name=l137 lab=avdd}
C {devices/lab_pin.sym} 3970 -980 0 0 {name=l138 lab=pdb}
C {devices/lab_pin.sym} 4010 -790 0 1 {name=l139 lab=avdd}
C {devices/lab_pin.sym} 4010 -730 0 1 {name=l140 lab=o1p}
C {devices/lab_pin.sym} 4010 -760 0 1 {name=l141 lab=avdd}
C {devices/lab_pin.sym} 3970 -760 0 0 {name=l142 lab=pdb}
C {devices/lab_pin.sym} 4010 -570 0 1 {name=l143 lab=avdd}
C {devices/lab_pin.sym} 4010 -510 0 1 {name=l144 lab=o1n}
C {devices/lab_pin.sym} 4010 -540 0 1 {name=l145 lab=avdd}
C {devices/lab_pin.sym} 3970 -540 0 0 {name=l146 lab=pdb}
C {devices/lab_pin.sym} 4010 -350 0 1 {name=l147 lab=avdd}
C {devices/lab_pin.sym} 4010 -290 0 1 {name=l148 lab=outp}
C {devices/lab_pin.sym} 4010 -320 0 1 {name=l149 lab=avdd}
C {devices/lab_pin.sym} 3970 -320 0 0 {name=l150 lab=pdb}
C {devices/lab_pin.sym} 4010 -130 0 1 {name=l151 lab=avdd}
C {devices/lab_pin.sym} 4010 -70 0 1 {name=l152 lab=outn}
C {devices/lab_pin.sym} 4010 -100 0 1 {name=l153 lab=avdd}
C {devices/lab_pin.sym} 3970 -100 0 0 {name=l154 lab=pdb}
