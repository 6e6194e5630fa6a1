v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch, evaluates while clk is high} 0 -100 0 0 0.5 0.5 {}
T {SR latch holds q through precharge} 1200 -100 0 0 0.5 0.5 {}
T {xp and xn have no precharge switch of their own. They reset to dvdd - Vth through M3 and M4,
because a minimum pfet there turned off unevenly and added about 1 mV of offset.} 0 880 0 0 0.3 0.3 {}
T {70 um2 for 0.7 mV sigma, the pair sets nearly all of it} 180 655 0 0 0.15 0.15 {}
T {70 um2 for 0.7 mV sigma, the pair sets nearly all of it} 680 655 0 0 0.15 0.15 {}
T {tail switch, decides in 2 ns} 430 815 0 0 0.15 0.15 {}
T {5 um2, adds 0.2 mV} 180 495 0 0 0.15 0.15 {}
T {5 um2, adds 0.2 mV} 680 495 0 0 0.15 0.15 {}
T {pmos latch, little offset} 180 335 0 0 0.15 0.15 {}
T {pmos latch, little offset} 680 335 0 0 0.15 0.15 {}
T {precharge, L for matching} -20 335 0 0 0.15 0.15 {}
T {precharge, L for matching} 880 335 0 0 0.15 0.15 {}
T {weak p, low trip point} 1180 335 0 0 0.15 0.15 {}
T {strong n, low trip point} 1180 495 0 0 0.15 0.15 {}
T {weak p, low trip point} 1480 335 0 0 0.15 0.15 {}
T {strong n, low trip point} 1480 495 0 0 0.15 0.15 {}
T {nor latch, min length} 1780 255 0 0 0.15 0.15 {}
T {nor latch, min length} 1780 395 0 0 0.15 0.15 {}
T {nor latch, min size} 1720 555 0 0 0.15 0.15 {}
T {nor latch, min size} 1880 555 0 0 0.15 0.15 {}
T {nor latch, min length} 2180 255 0 0 0.15 0.15 {}
T {nor latch, min length} 2180 395 0 0 0.15 0.15 {}
T {nor latch, min size} 2120 555 0 0 0.15 0.15 {}
T {nor latch, min size} 2280 555 0 0 0.15 0.15 {}
T {wire-load estimates} -300 1000 0 0 0.3 0.3 {}
T {kickback filter} -300 1200 0 0 0.3 0.3 {}
T {The tail edge pulls about 16 mV of common-mode charge from the gates. Taken from outp and outn,
the amplifier turned 0.4 mV of it differential at ss, -20 C and the search dropped a code.
10 kOhm and 0.8 pF keep it off the outputs and settle well within the 250 ns of a 2 MHz clock.} -300 1380 0 0 0.15 0.15 {}
T {from the amplifier} -320 1155 0 0 0.15 0.15 {}
T {from the amplifier} -120 1155 0 0 0.15 0.15 {}
T {from the controller} 80 1155 0 0 0.15 0.15 {}
T {to the controller} 280 1155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M1 L=2.5 W=28 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M2 L=2.5 W=28 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 760 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M3 L=1 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=M4 L=1 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=M5 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=M6 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 280 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 340 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 500 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 340 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 500 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=dvdd}
C {devices/iopin.sym} -300 140 0 0 {name=p2 lab=dvss}
C {devices/iopin.sym} -300 180 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -300 220 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -300 260 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -300 300 0 0 {name=p6 lab=q}
C {devices/capa.sym} -300 1100 0 0 {name=C1 m=1 value=10f}
C {devices/capa.sym} -100 1100 0 0 {name=C2 m=1 value=10f}
C {devices/capa.sym} 100 1100 0 0 {name=C3 m=1 value=10f}
C {devices/capa.sym} 300 1100 0 0 {name=C4 m=1 value=10f}
C {devices/lab_pin.sym} 220 570 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 220 630 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 220 600 0 1 {name=l3 lab=dvss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l4 lab=gp}
C {devices/lab_pin.sym} 720 570 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 720 630 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 720 600 0 1 {name=l7 lab=dvss}
C {devices/lab_pin.sym} 680 600 0 0 {name=l8 lab=gn}
C {devices/lab_pin.sym} 470 730 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 470 790 0 1 {name=l10 lab=dvss}
C {devices/lab_pin.sym} 470 760 0 1 {name=l11 lab=dvss}
C {devices/lab_pin.sym} 430 760 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 220 410 0 1 {name=l13 lab=lp}
C {devices/lab_pin.sym} 220 470 0 1 {name=l14 lab=xp}
C {devices/lab_pin.sym} 220 440 0 1 {name=l15 lab=dvss}
C {devices/lab_pin.sym} 180 440 0 0 {name=l16 lab=ln}
C {devices/lab_pin.sym} 720 410 0 1 {name=l17 lab=ln}
C {devices/lab_pin.sym} 720 470 0 1 {name=l18 lab=xn}
C {devices/lab_pin.sym} 720 440 0 1 {name=l19 lab=dvss}
C {devices/lab_pin.sym} 680 440 0 0 {name=l20 lab=lp}
C {devices/lab_pin.sym} 220 250 0 1 {name=l21 lab=dvdd}
C {devices/lab_pin.sym} 220 310 0 1 {name=l22 lab=lp}
C {devices/lab_pin.sym} 220 280 0 1 {name=l23 lab=dvdd}
C {devices/lab_pin.sym} 180 280 0 0 {name=l24 lab=ln}
C {devices/lab_pin.sym} 720 250 0 1 {name=l25 lab=dvdd}
C {devices/lab_pin.sym} 720 310 0 1 {name=l26 lab=ln}
C {devices/lab_pin.sym} 720 280 0 1 {name=l27 lab=dvdd}
C {devices/lab_pin.sym} 680 280 0 0 {name=l28 lab=lp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l29 lab=dvdd}
C {devices/lab_pin.sym} 20 310 0 1 {name=l30 lab=lp}
C {devices/lab_pin.sym} 20 280 0 1 {name=l31 lab=dvdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l32 lab=clk}
C {devices/lab_pin.sym} 920 250 0 1 {name=l33 lab=dvdd}
C {devices/lab_pin.sym} 920 310 0 1 {name=l34 lab=ln}
C {devices/lab_pin.sym} 920 280 0 1 {name=l35 lab=dvdd}
C {devices/lab_pin.sym} 880 280 0 0 {name=l36 lab=clk}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l37 lab=dvdd}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l38 lab=set}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l39 lab=dvdd}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l40 lab=lp}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l41 lab=set}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l42 lab=dvss}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l43 lab=dvss}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l44 lab=lp}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l45 lab=dvdd}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l46 lab=rst}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l47 lab=dvdd}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l48 lab=ln}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l49 lab=rst}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l50 lab=dvss}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l51 lab=dvss}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l52 lab=ln}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l53 lab=dvdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l54 lab=qm}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l55 lab=dvdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l56 lab=rst}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l57 lab=qm}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l58 lab=q}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l59 lab=dvdd}
C {devices/lab_pin.sym} 1780 340 0 0 {name=l60 lab=qb}
C {devices/lab_pin.sym} 1760 470 0 1 {name=l61 lab=q}
C {devices/lab_pin.sym} 1760 530 0 1 {name=l62 lab=dvss}
C {devices/lab_pin.sym} 1760 500 0 1 {name=l63 lab=dvss}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l64 lab=rst}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l66 lab=dvss}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l67 lab=dvss}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l68 lab=qb}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l69 lab=dvdd}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l70 lab=qbm}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l71 lab=dvdd}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l72 lab=set}
C {devices/lab_pin.sym} 2220 310 0 1 {name=l73 lab=qbm}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l74 lab=qb}
C {devices/lab_pin.sym} 2220 340 0 1 {name=l75 lab=dvdd}
C {devices/lab_pin.sym} 2180 340 0 0 {name=l76 lab=q}
C {devices/lab_pin.sym} 2160 470 0 1 {name=l77 lab=qb}
C {devices/lab_pin.sym} 2160 530 0 1 {name=l78 lab=dvss}
C {devices/lab_pin.sym} 2160 500 0 1 {name=l79 lab=dvss}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l80 lab=set}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l82 lab=dvss}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l83 lab=dvss}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l84 lab=q}
C {devices/lab_pin.sym} -300 1070 0 1 {name=l85 lab=inp}
C {devices/lab_pin.sym} -300 1130 0 1 {name=l86 lab=dvss}
C {devices/lab_pin.sym} -100 1070 0 1 {name=l87 lab=inn}
C {devices/lab_pin.sym} -100 1130 0 1 {name=l88 lab=dvss}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l89 lab=clk}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l90 lab=dvss}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l91 lab=q}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l92 lab=dvss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 1300 0 0 {name=RIP L=10.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 1300 0 0 {name=RIN L=10.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=CGP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=CGN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1270 0 1 {name=l93 lab=inp}
C {devices/lab_pin.sym} -300 1330 0 1 {name=l94 lab=gp}
C {devices/lab_pin.sym} -320 1300 0 0 {name=l95 lab=dvss}
C {devices/lab_pin.sym} -100 1270 0 1 {name=l96 lab=inn}
C {devices/lab_pin.sym} -100 1330 0 1 {name=l97 lab=gn}
C {devices/lab_pin.sym} -120 1300 0 0 {name=l98 lab=dvss}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l99 lab=gp}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l100 lab=dvss}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l101 lab=gn}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l102 lab=dvss}
