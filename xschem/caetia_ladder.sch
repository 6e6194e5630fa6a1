v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -500 0 0 0.3 0.3 {}
T {segment 1, 20k in 1 piece(s)} 0 10 0 0 0.25 0.25 {}
T {20k less typ gate Ron} -20 155 0 0 0.15 0.15 {}
T {Cf 20k, bw_20k against overshoot on the extraction} 180 155 0 0 0.15 0.15 {}
T {segment 2, 30k in 2 piece(s)} 0 310 0 0 0.25 0.25 {}
T {30k, pieces <= 25k} -20 455 0 0 0.15 0.15 {}
T {Cf 50k, refitted on the extracted ladder} 280 455 0 0 0.15 0.15 {}
T {segment 3, 50k in 2 piece(s)} 0 610 0 0 0.25 0.25 {}
T {50k, pieces <= 25k} -20 755 0 0 0.15 0.15 {}
T {Cf 100k, refitted on the extracted ladder} 280 755 0 0 0.15 0.15 {}
T {segment 4, 100k in 4 piece(s)} 0 910 0 0 0.25 0.25 {}
T {100k, pieces <= 25k} -20 1055 0 0 0.15 0.15 {}
T {Cf 200k, refitted on the extracted ladder} 480 1055 0 0 0.15 0.15 {}
T {segment 5, 200k in 8 piece(s)} 0 1210 0 0 0.25 0.25 {}
T {200k, pieces <= 25k} -20 1355 0 0 0.15 0.15 {}
T {Cf 400k, refitted on the extracted ladder} 880 1355 0 0 0.15 0.15 {}
T {segment 6, 400k in 16 piece(s)} 0 1510 0 0 0.25 0.25 {}
T {400k, pieces <= 25k} -20 1655 0 0 0.15 0.15 {}
T {Cf 800k, refitted on the extracted ladder} 1680 1655 0 0 0.15 0.15 {}
T {tap 20k gate} 2360 10 0 0 0.25 0.25 {}
T {Ron < 200 ohm ss cold} 2380 155 0 0 0.15 0.15 {}
T {Wp/Wn 2.9, least width} 2680 155 0 0 0.15 0.15 {}
T {long L, dvdd input} 3030 115 0 0 0.15 0.15 {}
T {long L, low leakage} 3030 235 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 115 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 235 0 0 0.15 0.15 {}
T {tap 50k gate} 2360 310 0 0 0.25 0.25 {}
T {Ron < 500 ohm ss cold} 2380 455 0 0 0.15 0.15 {}
T {Wp/Wn 2.9, least width} 2680 455 0 0 0.15 0.15 {}
T {long L, dvdd input} 3030 415 0 0 0.15 0.15 {}
T {long L, low leakage} 3030 535 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 415 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 535 0 0 0.15 0.15 {}
T {tap 100k gate} 2360 610 0 0 0.25 0.25 {}
T {Ron < 1k ss cold} 2380 755 0 0 0.15 0.15 {}
T {Wp/Wn 2.9, least width} 2680 755 0 0 0.15 0.15 {}
T {long L, dvdd input} 3030 715 0 0 0.15 0.15 {}
T {long L, low leakage} 3030 835 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 715 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 835 0 0 0.15 0.15 {}
T {tap 200k gate} 2360 910 0 0 0.25 0.25 {}
T {Ron < 2k ss cold} 2380 1055 0 0 0.15 0.15 {}
T {Wp/Wn 2.9, least width} 2680 1055 0 0 0.15 0.15 {}
T {long L, dvdd input} 3030 1015 0 0 0.15 0.15 {}
T {long L, low leakage} 3030 1135 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 1015 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 1135 0 0 0.15 0.15 {}
T {tap 400k gate} 2360 1210 0 0 0.25 0.25 {}
T {Ron < 4k ss cold} 2380 1355 0 0 0.15 0.15 {}
T {Wp/Wn 2.9, least width} 2680 1355 0 0 0.15 0.15 {}
T {long L, dvdd input} 3030 1315 0 0 0.15 0.15 {}
T {long L, low leakage} 3030 1435 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 1315 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 1435 0 0 0.15 0.15 {}
T {tap 800k gate} 2360 1510 0 0 0.25 0.25 {}
T {Ron < 8k ss cold} 2380 1655 0 0 0.15 0.15 {}
T {Wp/Wn 2.9, least width} 2680 1655 0 0 0.15 0.15 {}
T {long L, dvdd input} 3030 1615 0 0 0.15 0.15 {}
T {long L, low leakage} 3030 1735 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 1615 0 0 0.15 0.15 {}
T {long L, low leakage} 3280 1735 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -300 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=s0}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=s1}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=s2}
C {devices/iopin.sym} -400 -140 0 0 {name=p8 lab=s3}
C {devices/iopin.sym} -400 -100 0 0 {name=p9 lab=s4}
C {devices/iopin.sym} -400 -60 0 0 {name=p10 lab=s5}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R1 L=19.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=9.4 L=9.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R2 L=14.11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 400 0 0 {name=R3 L=14.11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C2 model=cap_mim_m3_1 W=10.9 L=10.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 700 0 0 {name=R4 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 700 0 0 {name=R5 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C3 model=cap_mim_m3_1 W=9.45 L=9.45 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=R6 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1000 0 0 {name=R7 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1000 0 0 {name=R8 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1000 0 0 {name=R9 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=C4 model=cap_mim_m3_1 W=6.75 L=6.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=R10 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1300 0 0 {name=R11 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1300 0 0 {name=R12 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1300 0 0 {name=R13 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1300 0 0 {name=R14 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1300 0 0 {name=R15 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1300 0 0 {name=R16 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1300 0 0 {name=R17 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=C5 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=R18 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1600 0 0 {name=R19 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1600 0 0 {name=R20 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1600 0 0 {name=R21 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=R22 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1600 0 0 {name=R23 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=R24 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1600 0 0 {name=R25 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=R26 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1600 0 0 {name=R27 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1600 0 0 {name=R28 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1600 0 0 {name=R29 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=R30 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1600 0 0 {name=R31 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1600 0 0 {name=R32 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1600 0 0 {name=R33 L=24.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1600 0 0 {name=C6 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 100 0 0 {name=MN1 L=0.15 W=44 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=MP1 L=0.35 W=128 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 60 0 0 {name=MIP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 180 0 0 {name=MIN1 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 60 0 0 {name=MIP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 180 0 0 {name=MIN2 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=MN2 L=0.15 W=18 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 400 0 0 {name=MP2 L=0.35 W=52 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 360 0 0 {name=MIP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 480 0 0 {name=MIN3 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 360 0 0 {name=MIP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 480 0 0 {name=MIN4 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=MN3 L=0.15 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 700 0 0 {name=MP3 L=0.35 W=26 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 660 0 0 {name=MIP5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 780 0 0 {name=MIN5 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 660 0 0 {name=MIP6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 780 0 0 {name=MIN6 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=MN4 L=0.15 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1000 0 0 {name=MP4 L=0.35 W=13 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 960 0 0 {name=MIP7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 1080 0 0 {name=MIN7 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 960 0 0 {name=MIP8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1080 0 0 {name=MIN8 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1300 0 0 {name=MN5 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1300 0 0 {name=MP5 L=0.35 W=7.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 1260 0 0 {name=MIP9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 1380 0 0 {name=MIN9 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1260 0 0 {name=MIP10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1380 0 0 {name=MIN10 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1600 0 0 {name=MN6 L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1600 0 0 {name=MP6 L=0.35 W=3.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 1560 0 0 {name=MIP11 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 1680 0 0 {name=MIN11 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1560 0 0 {name=MIP12 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1680 0 0 {name=MIN12 L=0.5 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 130 0 1 {name=l2 lab=t1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=avss}
C {devices/lab_pin.sym} 200 70 0 1 {name=l4 lab=in}
C {devices/lab_pin.sym} 200 130 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l10 lab=t1}
C {devices/lab_pin.sym} 0 430 0 1 {name=l11 lab=r2_1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 lab=avss}
C {devices/lab_pin.sym} 100 370 0 1 {name=l13 lab=r2_1}
C {devices/lab_pin.sym} 100 430 0 1 {name=l14 lab=t2}
C {devices/lab_pin.sym} 80 400 0 0 {name=l15 lab=avss}
C {devices/lab_pin.sym} 300 370 0 1 {name=l16 lab=t1}
C {devices/lab_pin.sym} 300 430 0 1 {name=l17 lab=t2}
C {devices/lab_pin.sym} 0 670 0 1 {name=l22 lab=t2}
C {devices/lab_pin.sym} 0 730 0 1 {name=l23 lab=r3_1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l24 lab=avss}
C {devices/lab_pin.sym} 100 670 0 1 {name=l25 lab=r3_1}
C {devices/lab_pin.sym} 100 730 0 1 {name=l26 lab=t3}
C {devices/lab_pin.sym} 80 700 0 0 {name=l27 lab=avss}
C {devices/lab_pin.sym} 300 670 0 1 {name=l28 lab=t2}
C {devices/lab_pin.sym} 300 730 0 1 {name=l29 lab=t3}
C {devices/lab_pin.sym} 0 970 0 1 {name=l34 lab=t3}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l35 lab=r4_1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l36 lab=avss}
C {devices/lab_pin.sym} 100 970 0 1 {name=l37 lab=r4_1}
C {devices/lab_pin.sym} 100 1030 0 1 {name=l38 lab=r4_2}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l39 lab=avss}
C {devices/lab_pin.sym} 200 970 0 1 {name=l40 lab=r4_2}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l41 lab=r4_3}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l42 lab=avss}
C {devices/lab_pin.sym} 300 970 0 1 {name=l43 lab=r4_3}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l44 lab=t4}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l45 lab=avss}
C {devices/lab_pin.sym} 500 970 0 1 {name=l46 lab=t3}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l47 lab=t4}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l52 lab=t4}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l53 lab=r5_1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l54 lab=avss}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l55 lab=r5_1}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l56 lab=r5_2}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l57 lab=avss}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l58 lab=r5_2}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l59 lab=r5_3}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l60 lab=avss}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l61 lab=r5_3}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l62 lab=r5_4}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l63 lab=avss}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l64 lab=r5_4}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l65 lab=r5_5}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l66 lab=avss}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l67 lab=r5_5}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l68 lab=r5_6}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l69 lab=avss}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l70 lab=r5_6}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l71 lab=r5_7}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l72 lab=avss}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l73 lab=r5_7}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l74 lab=t5}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l75 lab=avss}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l76 lab=t4}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l77 lab=t5}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l82 lab=t5}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l83 lab=r6_1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l84 lab=avss}
C {devices/lab_pin.sym} 100 1570 0 1 {name=l85 lab=r6_1}
C {devices/lab_pin.sym} 100 1630 0 1 {name=l86 lab=r6_2}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l87 lab=avss}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l88 lab=r6_2}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l89 lab=r6_3}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l90 lab=avss}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l91 lab=r6_3}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l92 lab=r6_4}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l93 lab=avss}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l94 lab=r6_4}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l95 lab=r6_5}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l96 lab=avss}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l97 lab=r6_5}
C {devices/lab_pin.sym} 500 1630 0 1 {name=l98 lab=r6_6}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l99 lab=avss}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l100 lab=r6_6}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l101 lab=r6_7}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l102 lab=avss}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l103 lab=r6_7}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l104 lab=r6_8}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l105 lab=avss}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l106 lab=r6_8}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l107 lab=r6_9}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l108 lab=avss}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l109 lab=r6_9}
C {devices/lab_pin.sym} 900 1630 0 1 {name=l110 lab=r6_10}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l111 lab=avss}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l112 lab=r6_10}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l113 lab=r6_11}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l114 lab=avss}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l115 lab=r6_11}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l116 lab=r6_12}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l117 lab=avss}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l118 lab=r6_12}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l119 lab=r6_13}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l120 lab=avss}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l121 lab=r6_13}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l122 lab=r6_14}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l123 lab=avss}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l124 lab=r6_14}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l125 lab=r6_15}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l126 lab=avss}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l127 lab=r6_15}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l128 lab=t6}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l129 lab=avss}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l130 lab=t5}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l131 lab=t6}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l136 lab=t1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l137 lab=out}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l138 lab=avss}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l139 lab=on1}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l140 lab=out}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l141 lab=t1}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l142 lab=avdd}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l143 lab=onb1}
C {devices/lab_pin.sym} 3070 30 0 1 {name=l144 lab=avdd}
C {devices/lab_pin.sym} 3070 90 0 1 {name=l145 lab=onb1}
C {devices/lab_pin.sym} 3070 60 0 1 {name=l146 lab=avdd}
C {devices/lab_pin.sym} 3030 60 0 0 {name=l147 lab=s0}
C {devices/lab_pin.sym} 3070 150 0 1 {name=l148 lab=onb1}
C {devices/lab_pin.sym} 3070 210 0 1 {name=l149 lab=avss}
C {devices/lab_pin.sym} 3070 180 0 1 {name=l150 lab=avss}
C {devices/lab_pin.sym} 3030 180 0 0 {name=l151 lab=s0}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l152 lab=avdd}
C {devices/lab_pin.sym} 3320 90 0 1 {name=l153 lab=on1}
C {devices/lab_pin.sym} 3320 60 0 1 {name=l154 lab=avdd}
C {devices/lab_pin.sym} 3280 60 0 0 {name=l155 lab=onb1}
C {devices/lab_pin.sym} 3320 150 0 1 {name=l156 lab=on1}
C {devices/lab_pin.sym} 3320 210 0 1 {name=l157 lab=avss}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l158 lab=avss}
C {devices/lab_pin.sym} 3280 180 0 0 {name=l159 lab=onb1}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l160 lab=t2}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l161 lab=out}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l162 lab=avss}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l163 lab=on2}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l164 lab=out}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l165 lab=t2}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l166 lab=avdd}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l167 lab=onb2}
C {devices/lab_pin.sym} 3070 330 0 1 {name=l168 lab=avdd}
C {devices/lab_pin.sym} 3070 390 0 1 {name=l169 lab=onb2}
C {devices/lab_pin.sym} 3070 360 0 1 {name=l170 lab=avdd}
C {devices/lab_pin.sym} 3030 360 0 0 {name=l171 lab=s1}
C {devices/lab_pin.sym} 3070 450 0 1 {name=l172 lab=onb2}
C {devices/lab_pin.sym} 3070 510 0 1 {name=l173 lab=avss}
C {devices/lab_pin.sym} 3070 480 0 1 {name=l174 lab=avss}
C {devices/lab_pin.sym} 3030 480 0 0 {name=l175 lab=s1}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l176 lab=avdd}
C {devices/lab_pin.sym} 3320 390 0 1 {name=l177 lab=on2}
C {devices/lab_pin.sym} 3320 360 0 1 {name=l178 lab=avdd}
C {devices/lab_pin.sym} 3280 360 0 0 {name=l179 lab=onb2}
C {devices/lab_pin.sym} 3320 450 0 1 {name=l180 lab=on2}
C {devices/lab_pin.sym} 3320 510 0 1 {name=l181 lab=avss}
C {devices/lab_pin.sym} 3320 480 0 1 {name=l182 lab=avss}
C {devices/lab_pin.sym} 3280 480 0 0 {name=l183 lab=onb2}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l184 lab=t3}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l185 lab=out}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l186 lab=avss}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l187 lab=on3}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l188 lab=out}
C {devices/lab_pin.sym} 2720 730 0 1 {name=l189 lab=t3}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l190 lab=avdd}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l191 lab=onb3}
C {devices/lab_pin.sym} 3070 630 0 1 {name=l192 lab=avdd}
C {devices/lab_pin.sym} 3070 690 0 1 {name=l193 lab=onb3}
C {devices/lab_pin.sym} 3070 660 0 1 {name=l194 lab=avdd}
C {devices/lab_pin.sym} 3030 660 0 0 {name=l195 lab=s2}
C {devices/lab_pin.sym} 3070 750 0 1 {name=l196 lab=onb3}
C {devices/lab_pin.sym} 3070 810 0 1 {name=l197 lab=avss}
C {devices/lab_pin.sym} 3070 780 0 1 {name=l198 lab=avss}
C {devices/lab_pin.sym} 3030 780 0 0 {name=l199 lab=s2}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l200 lab=avdd}
C {devices/lab_pin.sym} 3320 690 0 1 {name=l201 lab=on3}
C {devices/lab_pin.sym} 3320 660 0 1 {name=l202 lab=avdd}
C {devices/lab_pin.sym} 3280 660 0 0 {name=l203 lab=onb3}
C {devices/lab_pin.sym} 3320 750 0 1 {name=l204 lab=on3}
C {devices/lab_pin.sym} 3320 810 0 1 {name=l205 lab=avss}
C {devices/lab_pin.sym} 3320 780 0 1 {name=l206 lab=avss}
C {devices/lab_pin.sym} 3280 780 0 0 {name=l207 lab=onb3}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l208 lab=t4}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l209 lab=out}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l210 lab=avss}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l211 lab=on4}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l212 lab=out}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l213 lab=t4}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l214 lab=avdd}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l215 lab=onb4}
C {devices/lab_pin.sym} 3070 930 0 1 {name=l216 lab=avdd}
C {devices/lab_pin.sym} 3070 990 0 1 {name=l217 lab=onb4}
C {devices/lab_pin.sym} 3070 960 0 1 {name=l218 lab=avdd}
C {devices/lab_pin.sym} 3030 960 0 0 {name=l219 lab=s3}
C {devices/lab_pin.sym} 3070 1050 0 1 {name=l220 lab=onb4}
C {devices/lab_pin.sym} 3070 1110 0 1 {name=l221 lab=avss}
C {devices/lab_pin.sym} 3070 1080 0 1 {name=l222 lab=avss}
C {devices/lab_pin.sym} 3030 1080 0 0 {name=l223 lab=s3}
C {devices/lab_pin.sym} 3320 930 0 1 {name=l224 lab=avdd}
C {devices/lab_pin.sym} 3320 990 0 1 {name=l225 lab=on4}
C {devices/lab_pin.sym} 3320 960 0 1 {name=l226 lab=avdd}
C {devices/lab_pin.sym} 3280 960 0 0 {name=l227 lab=onb4}
C {devices/lab_pin.sym} 3320 1050 0 1 {name=l228 lab=on4}
C {devices/lab_pin.sym} 3320 1110 0 1 {name=l229 lab=avss}
C {devices/lab_pin.sym} 3320 1080 0 1 {name=l230 lab=avss}
C {devices/lab_pin.sym} 3280 1080 0 0 {name=l231 lab=onb4}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l232 lab=t5}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l233 lab=out}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l234 lab=avss}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l235 lab=on5}
C {devices/lab_pin.sym} 2720 1270 0 1 {name=l236 lab=out}
C {devices/lab_pin.sym} 2720 1330 0 1 {name=l237 lab=t5}
C {devices/lab_pin.sym} 2720 1300 0 1 {name=l238 lab=avdd}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l239 lab=onb5}
C {devices/lab_pin.sym} 3070 1230 0 1 {name=l240 lab=avdd}
C {devices/lab_pin.sym} 3070 1290 0 1 {name=l241 lab=onb5}
C {devices/lab_pin.sym} 3070 1260 0 1 {name=l242 lab=avdd}
C {devices/lab_pin.sym} 3030 1260 0 0 {name=l243 lab=s4}
C {devices/lab_pin.sym} 3070 1350 0 1 {name=l244 lab=onb5}
C {devices/lab_pin.sym} 3070 1410 0 1 {name=l245 lab=avss}
C {devices/lab_pin.sym} 3070 1380 0 1 {name=l246 lab=avss}
C {devices/lab_pin.sym} 3030 1380 0 0 {name=l247 lab=s4}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l248 lab=avdd}
C {devices/lab_pin.sym} 3320 1290 0 1 {name=l249 lab=on5}
C {devices/lab_pin.sym} 3320 1260 0 1 {name=l250 lab=avdd}
C {devices/lab_pin.sym} 3280 1260 0 0 {name=l251 lab=onb5}
C {devices/lab_pin.sym} 3320 1350 0 1 {name=l252 lab=on5}
C {devices/lab_pin.sym} 3320 1410 0 1 {name=l253 lab=avss}
C {devices/lab_pin.sym} 3320 1380 0 1 {name=l254 lab=avss}
C {devices/lab_pin.sym} 3280 1380 0 0 {name=l255 lab=onb5}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l256 lab=t6}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l257 lab=out}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l258 lab=avss}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l259 lab=on6}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l260 lab=out}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l261 lab=t6}
C {devices/lab_pin.sym} 2720 1600 0 1 {name=l262 lab=avdd}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l263 lab=onb6}
C {devices/lab_pin.sym} 3070 1530 0 1 {name=l264 lab=avdd}
C {devices/lab_pin.sym} 3070 1590 0 1 {name=l265 lab=onb6}
C {devices/lab_pin.sym} 3070 1560 0 1 {name=l266 lab=avdd}
C {devices/lab_pin.sym} 3030 1560 0 0 {name=l267 lab=s5}
C {devices/lab_pin.sym} 3070 1650 0 1 {name=l268 lab=onb6}
C {devices/lab_pin.sym} 3070 1710 0 1 {name=l269 lab=avss}
C {devices/lab_pin.sym} 3070 1680 0 1 {name=l270 lab=avss}
C {devices/lab_pin.sym} 3030 1680 0 0 {name=l271 lab=s5}
C {devices/lab_pin.sym} 3320 1530 0 1 {name=l272 lab=avdd}
C {devices/lab_pin.sym} 3320 1590 0 1 {name=l273 lab=on6}
C {devices/lab_pin.sym} 3320 1560 0 1 {name=l274 lab=avdd}
C {devices/lab_pin.sym} 3280 1560 0 0 {name=l275 lab=onb6}
C {devices/lab_pin.sym} 3320 1650 0 1 {name=l276 lab=on6}
C {devices/lab_pin.sym} 3320 1710 0 1 {name=l277 lab=avss}
C {devices/lab_pin.sym} 3320 1680 0 1 {name=l278 lab=avss}
C {devices/lab_pin.sym} 3280 1680 0 0 {name=l279 lab=onb6}
