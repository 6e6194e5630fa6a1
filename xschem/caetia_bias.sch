v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, 20 uA a branch} 60 -40 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=ib_fda}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=ib_dac}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vocm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MP1 L=2 W=16 nf=4 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=avdd}
T {lvt: Vsg is 0.93 V at ss_cold_rc_low, so MN2 keeps 0.39 V over Vdsat at 1.56 V. L = 2 for output resistance} 130 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MP2 L=2 W=16 nf=4 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 320 70 0 1 {name=l5 lab=avdd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 lab=avdd}
T {matches MP1} 330 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN1 L=2 W=4 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 120 270 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 80 300 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 120 330 0 1 {name=l11 lab=avss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l12 lab=avss}
T {unit device} 130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN2 L=2 W=16 nf=4 model=nfet_01v8}
C {devices/lab_pin.sym} 320 270 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l15 lab=ns}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=avss}
T {K = 4, four fingers of MN1} 330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 450 0 0 {name=R1 L=5.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 420 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 300 480 0 0 {name=l18 lab=avss}
C {devices/lab_pin.sym} 280 450 0 0 {name=l19 lab=avss}
T {sets 20 uA out of MP3 at tt} 330 440 0 0 0.2 0.2 {}
T {bias outputs} 460 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MP3 L=2 W=16 nf=4 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 520 70 0 1 {name=l20 lab=avdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 520 130 0 1 {name=l22 lab=ib_fda}
C {devices/lab_pin.sym} 520 100 0 1 {name=l23 lab=avdd}
T {1:1, 20 uA to the amplifier} 530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MP4 L=2 W=4.4 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 720 70 0 1 {name=l24 lab=avdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 720 130 0 1 {name=l26 lab=ib_dac}
C {devices/lab_pin.sym} 720 100 0 1 {name=l27 lab=avdd}
T {5.5 uA to the trim DAC, as the first cut gave} 730 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MP5 L=2 W=4.4 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 920 70 0 1 {name=l28 lab=avdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 920 130 0 1 {name=l30 lab=vocm}
C {devices/lab_pin.sym} 920 100 0 1 {name=l31 lab=avdd}
T {5.5 uA vocm branch} 930 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 250 0 0 {name=R2 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 220 0 0 {name=l32 lab=vocm}
C {devices/lab_pin.sym} 920 280 0 0 {name=l33 lab=vr}
C {devices/lab_pin.sym} 900 250 0 0 {name=l34 lab=avss}
T {0.3 V above the replica, 100 mV over Vdsat for the tails at ss} 950 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN3 L=0.25 W=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 920 370 0 1 {name=l35 lab=vr}
C {devices/lab_pin.sym} 880 400 0 0 {name=l36 lab=vr}
C {devices/lab_pin.sym} 920 430 0 1 {name=l37 lab=avss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l38 lab=avss}
T {input-pair replica, same L and current density} 950 390 0 0 0.2 0.2 {}
T {start-up, quiet once running} 60 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MS1 L=20 W=0.42 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 120 570 0 1 {name=l39 lab=avdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l40 lab=pd}
C {devices/lab_pin.sym} 120 630 0 1 {name=l41 lab=sx}
C {devices/lab_pin.sym} 120 600 0 1 {name=l42 lab=avdd}
T {weak pull-up, about 0.3 uA} 130 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MS2 L=1 W=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 120 770 0 1 {name=l43 lab=sx}
C {devices/lab_pin.sym} 80 800 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 120 830 0 1 {name=l45 lab=avss}
C {devices/lab_pin.sym} 120 800 0 1 {name=l46 lab=avss}
T {overpowers XS1 once vbn is up} 130 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MS3 L=0.5 W=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 770 0 1 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 280 800 0 0 {name=l48 lab=sx}
C {devices/lab_pin.sym} 320 830 0 1 {name=l49 lab=avss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l50 lab=avss}
T {kick: pulls vbp down} 330 790 0 0 0.2 0.2 {}
T {power-down clamps} 460 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MI1 L=4 W=0.42 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 520 570 0 1 {name=l51 lab=avdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l52 lab=pd}
C {devices/lab_pin.sym} 520 630 0 1 {name=l53 lab=pdb}
C {devices/lab_pin.sym} 520 600 0 1 {name=l54 lab=avdd}
T {pd comes from dvdd and can sit 0.36 V below avdd. L = 4 keeps MI1 off then} 530 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MI2 L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 520 770 0 1 {name=l55 lab=pdb}
C {devices/lab_pin.sym} 480 800 0 0 {name=l56 lab=pd}
C {devices/lab_pin.sym} 520 830 0 1 {name=l57 lab=avss}
C {devices/lab_pin.sym} 520 800 0 1 {name=l58 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MC1 L=0.15 W=1 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 720 570 0 1 {name=l59 lab=avdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l60 lab=pdb}
C {devices/lab_pin.sym} 720 630 0 1 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 720 600 0 1 {name=l62 lab=avdd}
T {vbp to avdd} 730 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MC2 L=0.15 W=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 720 770 0 1 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 680 800 0 0 {name=l64 lab=pd}
C {devices/lab_pin.sym} 720 830 0 1 {name=l65 lab=avss}
C {devices/lab_pin.sym} 720 800 0 1 {name=l66 lab=avss}
T {vbn to avss} 730 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MC3 L=0.15 W=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 920 770 0 1 {name=l67 lab=sx}
C {devices/lab_pin.sym} 880 800 0 0 {name=l68 lab=pd}
C {devices/lab_pin.sym} 920 830 0 1 {name=l69 lab=avss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l70 lab=avss}
T {holds the kick off} 930 790 0 0 0.2 0.2 {}
T {wire-load estimates} 1160 -40 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 100 0 0 {name=C1 value=20f m=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l71 lab=ib_fda}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l72 lab=avss}
C {devices/capa.sym} 1300 100 0 0 {name=C2 value=20f m=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l73 lab=ib_dac}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l74 lab=avss}
C {devices/capa.sym} 1400 100 0 0 {name=C3 value=30f m=1}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l75 lab=vocm}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l76 lab=avss}
