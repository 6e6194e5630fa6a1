v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -600 -500 0 0 0.3 0.3 {}
T {reference and pd clamp} -300 -110 0 0 0.25 0.25 {}
T {unit, 5 uA diode} -220 55 0 0 0.15 0.15 {}
T {pd clamps mirror gate} -220 255 0 0 0.15 0.15 {}
T {bit 0, 1 unit(s)} 260 -110 0 0 0.25 0.25 {}
T {Iunit, Vov ~0.2 V, 4 um2} 280 255 0 0 0.15 0.15 {}
T {5 uA, small drain} 220 115 0 0 0.15 0.15 {}
T {twin of o1p switch} 420 115 0 0 0.15 0.15 {}
T {long L, dvdd input} 720 55 0 0 0.15 0.15 {}
T {long L, low leakage} 720 175 0 0 0.15 0.15 {}
T {long L, low leakage} 970 55 0 0 0.15 0.15 {}
T {long L, low leakage} 970 175 0 0 0.15 0.15 {}
T {bit 1, 2 unit(s)} 1160 -110 0 0 0.25 0.25 {}
T {2 x Iunit, fingers match unit} 1180 255 0 0 0.15 0.15 {}
T {10 uA, small drain} 1120 115 0 0 0.15 0.15 {}
T {twin of o1p switch} 1320 115 0 0 0.15 0.15 {}
T {long L, dvdd input} 1620 55 0 0 0.15 0.15 {}
T {long L, low leakage} 1620 175 0 0 0.15 0.15 {}
T {long L, low leakage} 1870 55 0 0 0.15 0.15 {}
T {long L, low leakage} 1870 175 0 0 0.15 0.15 {}
T {bit 2, 4 unit(s)} 2060 -110 0 0 0.25 0.25 {}
T {4 x Iunit, fingers match unit} 2080 255 0 0 0.15 0.15 {}
T {20 uA, small drain} 2020 115 0 0 0.15 0.15 {}
T {twin of o1p switch} 2220 115 0 0 0.15 0.15 {}
T {long L, dvdd input} 2520 55 0 0 0.15 0.15 {}
T {long L, low leakage} 2520 175 0 0 0.15 0.15 {}
T {long L, low leakage} 2770 55 0 0 0.15 0.15 {}
T {long L, low leakage} 2770 175 0 0 0.15 0.15 {}
T {bit 3, 8 unit(s)} 2960 -110 0 0 0.25 0.25 {}
T {8 x Iunit, fingers match unit} 2980 255 0 0 0.15 0.15 {}
T {40 uA, small drain} 2920 115 0 0 0.15 0.15 {}
T {twin of o1p switch} 3120 115 0 0 0.15 0.15 {}
T {long L, dvdd input} 3420 55 0 0 0.15 0.15 {}
T {long L, low leakage} 3420 175 0 0 0.15 0.15 {}
T {long L, low leakage} 3670 55 0 0 0.15 0.15 {}
T {long L, low leakage} 3670 175 0 0 0.15 0.15 {}
T {bit 4, 16 unit(s)} 3860 -110 0 0 0.25 0.25 {}
T {16 x Iunit, fingers match unit} 3880 255 0 0 0.15 0.15 {}
T {80 uA, small drain} 3820 115 0 0 0.15 0.15 {}
T {twin of o1p switch} 4020 115 0 0 0.15 0.15 {}
T {long L, dvdd input} 4320 55 0 0 0.15 0.15 {}
T {long L, low leakage} 4320 175 0 0 0.15 0.15 {}
T {long L, low leakage} 4570 55 0 0 0.15 0.15 {}
T {long L, low leakage} 4570 175 0 0 0.15 0.15 {}
T {half cell, test mode only} 4760 -110 0 0 0.25 0.25 {}
T {Iunit, same as unit} 4780 255 0 0 0.15 0.15 {}
T {as bit 0 switch} 4720 115 0 0 0.15 0.15 {}
T {long L, dvdd input} 5220 55 0 0 0.15 0.15 {}
T {long L, low leakage} 5220 175 0 0 0.15 0.15 {}
T {long L, low leakage} 5470 55 0 0 0.15 0.15 {}
T {long L, low leakage} 5470 175 0 0 0.15 0.15 {}
C {devices/iopin.sym} -600 -420 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=o1p}
C {devices/iopin.sym} -600 -300 0 0 {name=p4 lab=o1n}
C {devices/iopin.sym} -600 -260 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -600 -220 0 0 {name=p6 lab=c0}
C {devices/iopin.sym} -600 -180 0 0 {name=p7 lab=c1}
C {devices/iopin.sym} -600 -140 0 0 {name=p8 lab=c2}
C {devices/iopin.sym} -600 -100 0 0 {name=p9 lab=c3}
C {devices/iopin.sym} -600 -60 0 0 {name=p10 lab=c4}
C {devices/iopin.sym} -600 -20 0 0 {name=p11 lab=half}
C {devices/iopin.sym} -600 20 0 0 {name=p12 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MREF L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MS0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MSWP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MSWN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 0 {name=MIP0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=MIN0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 990 0 0 0 {name=MIP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 990 120 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MS1 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 0 {name=MSWP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=MSWN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MIP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 120 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1890 0 0 0 {name=MIP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1890 120 0 0 {name=MIN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MS2 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 60 0 0 {name=MSWP2 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 60 0 0 {name=MSWN2 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=MIP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 120 0 0 {name=MIN4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2790 0 0 0 {name=MIP5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2790 120 0 0 {name=MIN5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MS3 L=2 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 60 0 0 {name=MSWP3 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3140 60 0 0 {name=MSWN3 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3440 0 0 0 {name=MIP6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 120 0 0 {name=MIN6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3690 0 0 0 {name=MIP7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3690 120 0 0 {name=MIN7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=MS4 L=2 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3840 60 0 0 {name=MSWP4 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 60 0 0 {name=MSWN4 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4340 0 0 0 {name=MIP8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4340 120 0 0 {name=MIN8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4590 0 0 0 {name=MIP9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4590 120 0 0 {name=MIN9 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MSH L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4740 60 0 0 {name=MSWH L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5240 0 0 0 {name=MIP10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5240 120 0 0 {name=MIN10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5490 0 0 0 {name=MIP11 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5490 120 0 0 {name=MIN11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -180 30 0 1 {name=l2 lab=avss}
C {devices/lab_pin.sym} -180 0 0 1 {name=l3 lab=avss}
C {devices/lab_pin.sym} -220 0 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} -180 170 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} -180 230 0 1 {name=l6 lab=avss}
C {devices/lab_pin.sym} -180 200 0 1 {name=l7 lab=avss}
C {devices/lab_pin.sym} -220 200 0 0 {name=l8 lab=pd}
C {devices/lab_pin.sym} 320 170 0 1 {name=l9 lab=d0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l10 lab=avss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l11 lab=avss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} 260 30 0 1 {name=l13 lab=o1p}
C {devices/lab_pin.sym} 260 90 0 1 {name=l14 lab=d0}
C {devices/lab_pin.sym} 260 60 0 1 {name=l15 lab=avss}
C {devices/lab_pin.sym} 220 60 0 0 {name=l16 lab=c0b}
C {devices/lab_pin.sym} 460 30 0 1 {name=l17 lab=o1n}
C {devices/lab_pin.sym} 460 90 0 1 {name=l18 lab=d0}
C {devices/lab_pin.sym} 460 60 0 1 {name=l19 lab=avss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l20 lab=c0a}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l21 lab=avdd}
C {devices/lab_pin.sym} 760 30 0 1 {name=l22 lab=c0b}
C {devices/lab_pin.sym} 760 0 0 1 {name=l23 lab=avdd}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=c0}
C {devices/lab_pin.sym} 760 90 0 1 {name=l25 lab=c0b}
C {devices/lab_pin.sym} 760 150 0 1 {name=l26 lab=avss}
C {devices/lab_pin.sym} 760 120 0 1 {name=l27 lab=avss}
C {devices/lab_pin.sym} 720 120 0 0 {name=l28 lab=c0}
C {devices/lab_pin.sym} 1010 -30 0 1 {name=l29 lab=avdd}
C {devices/lab_pin.sym} 1010 30 0 1 {name=l30 lab=c0a}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l31 lab=avdd}
C {devices/lab_pin.sym} 970 0 0 0 {name=l32 lab=c0b}
C {devices/lab_pin.sym} 1010 90 0 1 {name=l33 lab=c0a}
C {devices/lab_pin.sym} 1010 150 0 1 {name=l34 lab=avss}
C {devices/lab_pin.sym} 1010 120 0 1 {name=l35 lab=avss}
C {devices/lab_pin.sym} 970 120 0 0 {name=l36 lab=c0b}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=d1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l38 lab=avss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l39 lab=avss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l40 lab=ibias}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l41 lab=o1p}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l42 lab=d1}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l43 lab=avss}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l44 lab=c1b}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l45 lab=o1n}
C {devices/lab_pin.sym} 1360 90 0 1 {name=l46 lab=d1}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l47 lab=avss}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l48 lab=c1a}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l49 lab=avdd}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l50 lab=c1b}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l51 lab=avdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l52 lab=c1}
C {devices/lab_pin.sym} 1660 90 0 1 {name=l53 lab=c1b}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l54 lab=avss}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l55 lab=avss}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l56 lab=c1}
C {devices/lab_pin.sym} 1910 -30 0 1 {name=l57 lab=avdd}
C {devices/lab_pin.sym} 1910 30 0 1 {name=l58 lab=c1a}
C {devices/lab_pin.sym} 1910 0 0 1 {name=l59 lab=avdd}
C {devices/lab_pin.sym} 1870 0 0 0 {name=l60 lab=c1b}
C {devices/lab_pin.sym} 1910 90 0 1 {name=l61 lab=c1a}
C {devices/lab_pin.sym} 1910 150 0 1 {name=l62 lab=avss}
C {devices/lab_pin.sym} 1910 120 0 1 {name=l63 lab=avss}
C {devices/lab_pin.sym} 1870 120 0 0 {name=l64 lab=c1b}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l65 lab=d2}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l66 lab=avss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l67 lab=avss}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l68 lab=ibias}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l69 lab=o1p}
C {devices/lab_pin.sym} 2060 90 0 1 {name=l70 lab=d2}
C {devices/lab_pin.sym} 2060 60 0 1 {name=l71 lab=avss}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l72 lab=c2b}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l73 lab=o1n}
C {devices/lab_pin.sym} 2260 90 0 1 {name=l74 lab=d2}
C {devices/lab_pin.sym} 2260 60 0 1 {name=l75 lab=avss}
C {devices/lab_pin.sym} 2220 60 0 0 {name=l76 lab=c2a}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l77 lab=avdd}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l78 lab=c2b}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l79 lab=avdd}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l80 lab=c2}
C {devices/lab_pin.sym} 2560 90 0 1 {name=l81 lab=c2b}
C {devices/lab_pin.sym} 2560 150 0 1 {name=l82 lab=avss}
C {devices/lab_pin.sym} 2560 120 0 1 {name=l83 lab=avss}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l84 lab=c2}
C {devices/lab_pin.sym} 2810 -30 0 1 {name=l85 lab=avdd}
C {devices/lab_pin.sym} 2810 30 0 1 {name=l86 lab=c2a}
C {devices/lab_pin.sym} 2810 0 0 1 {name=l87 lab=avdd}
C {devices/lab_pin.sym} 2770 0 0 0 {name=l88 lab=c2b}
C {devices/lab_pin.sym} 2810 90 0 1 {name=l89 lab=c2a}
C {devices/lab_pin.sym} 2810 150 0 1 {name=l90 lab=avss}
C {devices/lab_pin.sym} 2810 120 0 1 {name=l91 lab=avss}
C {devices/lab_pin.sym} 2770 120 0 0 {name=l92 lab=c2b}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l93 lab=d3}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l94 lab=avss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l95 lab=avss}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l96 lab=ibias}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l97 lab=o1p}
C {devices/lab_pin.sym} 2960 90 0 1 {name=l98 lab=d3}
C {devices/lab_pin.sym} 2960 60 0 1 {name=l99 lab=avss}
C {devices/lab_pin.sym} 2920 60 0 0 {name=l100 lab=c3b}
C {devices/lab_pin.sym} 3160 30 0 1 {name=l101 lab=o1n}
C {devices/lab_pin.sym} 3160 90 0 1 {name=l102 lab=d3}
C {devices/lab_pin.sym} 3160 60 0 1 {name=l103 lab=avss}
C {devices/lab_pin.sym} 3120 60 0 0 {name=l104 lab=c3a}
C {devices/lab_pin.sym} 3460 -30 0 1 {name=l105 lab=avdd}
C {devices/lab_pin.sym} 3460 30 0 1 {name=l106 lab=c3b}
C {devices/lab_pin.sym} 3460 0 0 1 {name=l107 lab=avdd}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l108 lab=c3}
C {devices/lab_pin.sym} 3460 90 0 1 {name=l109 lab=c3b}
C {devices/lab_pin.sym} 3460 150 0 1 {name=l110 lab=avss}
C {devices/lab_pin.sym} 3460 120 0 1 {name=l111 lab=avss}
C {devices/lab_pin.sym} 3420 120 0 0 {name=l112 lab=c3}
C {devices/lab_pin.sym} 3710 -30 0 1 {name=l113 lab=avdd}
C {devices/lab_pin.sym} 3710 30 0 1 {name=l114 lab=c3a}
C {devices/lab_pin.sym} 3710 0 0 1 {name=l115 lab=avdd}
C {devices/lab_pin.sym} 3670 0 0 0 {name=l116 lab=c3b}
C {devices/lab_pin.sym} 3710 90 0 1 {name=l117 lab=c3a}
C {devices/lab_pin.sym} 3710 150 0 1 {name=l118 lab=avss}
C {devices/lab_pin.sym} 3710 120 0 1 {name=l119 lab=avss}
C {devices/lab_pin.sym} 3670 120 0 0 {name=l120 lab=c3b}
C {devices/lab_pin.sym} 3920 170 0 1 {name=l121 lab=d4}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l122 lab=avss}
C {devices/lab_pin.sym} 3920 200 0 1 {name=l123 lab=avss}
C {devices/lab_pin.sym} 3880 200 0 0 {name=l124 lab=ibias}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l125 lab=o1p}
C {devices/lab_pin.sym} 3860 90 0 1 {name=l126 lab=d4}
C {devices/lab_pin.sym} 3860 60 0 1 {name=l127 lab=avss}
C {devices/lab_pin.sym} 3820 60 0 0 {name=l128 lab=c4b}
C {devices/lab_pin.sym} 4060 30 0 1 {name=l129 lab=o1n}
C {devices/lab_pin.sym} 4060 90 0 1 {name=l130 lab=d4}
C {devices/lab_pin.sym} 4060 60 0 1 {name=l131 lab=avss}
C {devices/lab_pin.sym} 4020 60 0 0 {name=l132 lab=c4a}
C {devices/lab_pin.sym} 4360 -30 0 1 {name=l133 lab=avdd}
C {devices/lab_pin.sym} 4360 30 0 1 {name=l134 lab=c4b}
C {devices/lab_pin.sym} 4360 0 0 1 {name=l135 lab=avdd}
C {devices/lab_pin.sym} 4320 0 0 0 {name=l136 lab=c4}
C {devices/lab_pin.sym} 4360 90 0 1 {name=l137 lab=c4b}
C {devices/lab_pin.sym} 4360 150 0 1 {name=l138 lab=avss}
C {devices/lab_pin.sym} 4360 120 0 1 {name=l139 lab=avss}
C {devices/lab_pin.sym} 4320 120 0 0 {name=l140 lab=c4}
C {devices/lab_pin.sym} 4610 -30 0 1 {name=l141 lab=avdd}
C {devices/lab_pin.sym} 4610 30 0 1 {name=l142 lab=c4a}
C {devices/lab_pin.sym} 4610 0 0 1 {name=l143 lab=avdd}
C {devices/lab_pin.sym} 4570 0 0 0 {name=l144 lab=c4b}
C {devices/lab_pin.sym} 4610 90 0 1 {name=l145 lab=c4a}
C {devices/lab_pin.sym} 4610 150 0 1 {name=l146 lab=avss}
C {devices/lab_pin.sym} 4610 120 0 1 {name=l147 lab=avss}
C {devices/lab_pin.sym} 4570 120 0 0 {name=l148 lab=c4b}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l149 lab=dh}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l150 lab=avss}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l151 lab=avss}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l152 lab=ibias}
C {devices/lab_pin.sym} 4760 30 0 1 {name=l153 lab=o1p}
C {devices/lab_pin.sym} 4760 90 0 1 {name=l154 lab=dh}
C {devices/lab_pin.sym} 4760 60 0 1 {name=l155 lab=avss}
C {devices/lab_pin.sym} 4720 60 0 0 {name=l156 lab=halfa}
C {devices/lab_pin.sym} 5260 -30 0 1 {name=l157 lab=avdd}
C {devices/lab_pin.sym} 5260 30 0 1 {name=l158 lab=halfb}
C {devices/lab_pin.sym} 5260 0 0 1 {name=l159 lab=avdd}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l160 lab=half}
C {devices/lab_pin.sym} 5260 90 0 1 {name=l161 lab=halfb}
C {devices/lab_pin.sym} 5260 150 0 1 {name=l162 lab=avss}
C {devices/lab_pin.sym} 5260 120 0 1 {name=l163 lab=avss}
C {devices/lab_pin.sym} 5220 120 0 0 {name=l164 lab=half}
C {devices/lab_pin.sym} 5510 -30 0 1 {name=l165 lab=avdd}
C {devices/lab_pin.sym} 5510 30 0 1 {name=l166 lab=halfa}
C {devices/lab_pin.sym} 5510 0 0 1 {name=l167 lab=avdd}
C {devices/lab_pin.sym} 5470 0 0 0 {name=l168 lab=halfb}
C {devices/lab_pin.sym} 5510 90 0 1 {name=l169 lab=halfa}
C {devices/lab_pin.sym} 5510 150 0 1 {name=l170 lab=avss}
C {devices/lab_pin.sym} 5510 120 0 1 {name=l171 lab=avss}
C {devices/lab_pin.sym} 5470 120 0 0 {name=l172 lab=halfb}
