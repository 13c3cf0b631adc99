v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline trim mirror} -200 -460 0 0 0.6 0.6 {}
T {IOUT = I (21 + code) / 28, code 0111 nominal
every unit 2/5, 10 um2, weak inversion
cascode widths follow their group's current, so every unit drain sits at one voltage} -200 -400 0 0 0.25 0.25 {}
C {iopin.sym} -160 -240 0 1 {name=p1 lab=VSS}
C {iopin.sym} -160 -210 0 1 {name=p2 lab=ICOPY}
C {iopin.sym} -160 -180 0 1 {name=p3 lab=NCAS}
C {iopin.sym} -160 -150 0 1 {name=p4 lab=IOUT}
C {iopin.sym} -160 -120 0 1 {name=p5 lab=TRIM3}
C {iopin.sym} -160 -90 0 1 {name=p6 lab=TRIM2}
C {iopin.sym} -160 -60 0 1 {name=p7 lab=TRIM1}
C {iopin.sym} -160 -30 0 1 {name=p8 lab=TRIM0}
T {diode, 28 units} 120 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 140 0 0 {name=MD[27:0] L=5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 110 0 1 {name=l1 lab=ICOPY}
C {lab_pin.sym} 120 170 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 140 0 0 {name=l3 lab=ICOPY}
C {lab_pin.sym} 120 140 0 1 {name=l4 lab=VSS}
T {fixed, 21 units} 420 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=MF[20:0] L=5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l5 lab=uf}
C {lab_pin.sym} 420 170 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 140 0 0 {name=l7 lab=ICOPY}
C {lab_pin.sym} 420 140 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 20 0 0 {name=MCF L=1 W=10.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l9 lab=IOUT}
C {lab_pin.sym} 420 50 0 1 {name=l10 lab=uf}
C {lab_pin.sym} 380 20 0 0 {name=l11 lab=NCAS}
C {lab_pin.sym} 420 20 0 1 {name=l12 lab=VSS}
T {0.5 um per unit} 440 0 0 0 0.2 0.2 {}
T {bit 3, 8 units} 720 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 140 0 0 {name=MB3[7:0] L=5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l13 lab=u3}
C {lab_pin.sym} 720 170 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 680 140 0 0 {name=l15 lab=ICOPY}
C {lab_pin.sym} 720 140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 20 0 0 {name=MC3 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=l17 lab=c3}
C {lab_pin.sym} 720 50 0 1 {name=l18 lab=u3}
C {lab_pin.sym} 680 20 0 0 {name=l19 lab=NCAS}
C {lab_pin.sym} 720 20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l21 lab=IOUT}
C {lab_pin.sym} 720 -70 0 1 {name=l22 lab=c3}
C {lab_pin.sym} 680 -100 0 0 {name=l23 lab=TRIM3}
C {lab_pin.sym} 720 -100 0 1 {name=l24 lab=VSS}
T {bit 2, 4 units} 1020 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 140 0 0 {name=MB2[3:0] L=5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l25 lab=u2}
C {lab_pin.sym} 1020 170 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 980 140 0 0 {name=l27 lab=ICOPY}
C {lab_pin.sym} 1020 140 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 20 0 0 {name=MC2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 1 {name=l29 lab=c2}
C {lab_pin.sym} 1020 50 0 1 {name=l30 lab=u2}
C {lab_pin.sym} 980 20 0 0 {name=l31 lab=NCAS}
C {lab_pin.sym} 1020 20 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l33 lab=IOUT}
C {lab_pin.sym} 1020 -70 0 1 {name=l34 lab=c2}
C {lab_pin.sym} 980 -100 0 0 {name=l35 lab=TRIM2}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 lab=VSS}
T {bit 1, 2 units} 1320 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 140 0 0 {name=MB1[1:0] L=5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l37 lab=u1}
C {lab_pin.sym} 1320 170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 140 0 0 {name=l39 lab=ICOPY}
C {lab_pin.sym} 1320 140 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 20 0 0 {name=MC1 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=l41 lab=c1}
C {lab_pin.sym} 1320 50 0 1 {name=l42 lab=u1}
C {lab_pin.sym} 1280 20 0 0 {name=l43 lab=NCAS}
C {lab_pin.sym} 1320 20 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l45 lab=IOUT}
C {lab_pin.sym} 1320 -70 0 1 {name=l46 lab=c1}
C {lab_pin.sym} 1280 -100 0 0 {name=l47 lab=TRIM1}
C {lab_pin.sym} 1320 -100 0 1 {name=l48 lab=VSS}
T {bit 0, 1 unit} 1620 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 140 0 0 {name=MB0 L=5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 110 0 1 {name=l49 lab=u0}
C {lab_pin.sym} 1620 170 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1580 140 0 0 {name=l51 lab=ICOPY}
C {lab_pin.sym} 1620 140 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 20 0 0 {name=MC0 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 1 {name=l53 lab=c0}
C {lab_pin.sym} 1620 50 0 1 {name=l54 lab=u0}
C {lab_pin.sym} 1580 20 0 0 {name=l55 lab=NCAS}
C {lab_pin.sym} 1620 20 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 0 {name=MS0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l57 lab=IOUT}
C {lab_pin.sym} 1620 -70 0 1 {name=l58 lab=c0}
C {lab_pin.sym} 1580 -100 0 0 {name=l59 lab=TRIM0}
C {lab_pin.sym} 1620 -100 0 1 {name=l60 lab=VSS}
T {switches see VDD on the gate
and sit at IOUT - 0.05 V, so they act as
a second cascode in saturation} 1700 -130 0 0 0.2 0.2 {}
T {wire estimates} 1920 50 0 0 0.3 0.3 {}
C {capa.sym} 1900 140 0 0 {name=CW1 m=1 value=60f}
C {lab_pin.sym} 1900 110 0 0 {name=l61 lab=ICOPY}
C {lab_pin.sym} 1900 170 0 0 {name=l62 lab=VSS}
C {capa.sym} 2000 140 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} 2000 110 0 0 {name=l63 lab=IOUT}
C {lab_pin.sym} 2000 170 0 0 {name=l64 lab=VSS}
C {capa.sym} 2100 140 0 0 {name=CW3 m=1 value=30f}
C {lab_pin.sym} 2100 110 0 0 {name=l65 lab=NCAS}
C {lab_pin.sym} 2100 170 0 0 {name=l66 lab=VSS}
