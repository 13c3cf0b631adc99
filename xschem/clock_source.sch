v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline clock source} -200 -480 0 0 0.6 0.6 {}
T {Two stacks on PG under one cascode on PCAS source ICLK into the clock's
capacitor, untrimmed. Both copy the core's master, five 1.5/8 units in series,
with a gain that rises with temperature, so that ICLK follows VREF and the
clock phase C VREF / ICLK stays flat. Fewer units in series than the master
raise the gain's temperature coefficient in the kit's model by a similar
amount at every process corner; units of the 0.42 um to 0.55 um width bin
raise it much more, by most at ff and least at ss. EN low opens VDDC, so the
stacks carry nothing, and the transmission gate isolates the pin.} -200 -440 0 0 0.25 0.25 {}
C {iopin.sym} -160 -220 0 1 {name=p1 lab=VDDC}
C {iopin.sym} -160 -190 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -160 0 1 {name=p3 lab=PG}
C {iopin.sym} -160 -130 0 1 {name=p4 lab=PCAS}
C {iopin.sym} -160 -100 0 1 {name=p5 lab=ENI}
C {iopin.sym} -160 -70 0 1 {name=p6 lab=ICLK}
N 120 -300 120 -270 {}
C {lab_pin.sym} 120 -300 0 0 {name=l1 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -240 0 0 {name=MM2 L=20 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -240 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 120 -240 0 1 {name=l3 lab=VDDC}
N 120 -210 120 -190 {}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=m1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 0 {name=MM1 L=20 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -160 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 120 -160 0 1 {name=l6 lab=VDDC}
N 120 -130 120 -110 {}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=m0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 0 0 {name=MM0 L=20 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l8 lab=PG}
C {lab_pin.sym} 120 -80 0 1 {name=l9 lab=VDDC}
N 420 -300 420 -270 {}
C {lab_pin.sym} 420 -300 0 0 {name=l10 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=MN2 L=17 W=0.54 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 420 -240 0 1 {name=l12 lab=VDDC}
N 420 -210 420 -190 {}
C {lab_pin.sym} 420 -200 0 1 {name=l13 lab=n1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 0 {name=MN1 L=17 W=0.54 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 420 -160 0 1 {name=l15 lab=VDDC}
N 420 -130 420 -110 {}
C {lab_pin.sym} 420 -120 0 1 {name=l16 lab=n0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -80 0 0 {name=MN0 L=17 W=0.54 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 420 -80 0 1 {name=l18 lab=VDDC}
T {3 x 1.6/20, 96 um2: fewer units in series than the master} 140 -330 0 0 0.2 0.2 {}
T {3 x 0.54/17, 28 um2: narrow bin, about a third of ICLK} 440 -330 0 0 0.2 0.2 {}
N 120 -50 120 -30 {}
N 420 -50 420 -30 {}
N 120 -30 420 -30 {}
C {lab_pin.sym} 120 -30 0 0 {name=l19 lab=ca}
N 120 -30 120 -10 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 20 0 0 {name=MCC L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l20 lab=PCAS}
C {lab_pin.sym} 120 20 0 1 {name=l21 lab=VDDC}
T {cascode as in the core} 140 10 0 0 0.2 0.2 {}
N 120 50 120 70 {}
N 120 70 120 100 {}
N 120 70 420 70 {}
N 420 70 420 100 {}
C {lab_pin.sym} 120 70 0 0 {name=l22 lab=cd}
C {sky130_fd_pr/nfet_01v8.sym} 100 130 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l23 lab=ENI}
C {lab_pin.sym} 120 130 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 130 0 0 {name=MSWP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l25 lab=enb_clock}
C {lab_pin.sym} 420 130 0 1 {name=l26 lab=VDDC}
N 120 160 120 190 {}
N 420 160 420 190 {}
N 120 190 420 190 {}
C {lab_pin.sym} 120 190 0 0 {name=l27 lab=ICLK}
T {transmission gate: MSW passes the pin from 0 V to 0.5 V
and MSWP from 0.5 V to 0.8 V at ss, 0 C, 1.2 V, where
an nfet alone has 0.4 V of gate drive at the top;
off, the pair leaks under 2 pA at ff and fs, 70 C} 460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l29 lab=ENI}
C {lab_pin.sym} 820 -200 0 1 {name=l30 lab=VDDC}
N 820 -260 820 -230 {}
C {lab_pin.sym} 820 -260 0 0 {name=l31 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l32 lab=ENI}
C {lab_pin.sym} 820 -100 0 1 {name=l33 lab=VSS}
N 820 -170 820 -130 {}
C {lab_pin.sym} 820 -150 0 1 {name=l34 lab=enb_clock}
N 820 -70 820 -40 {}
C {lab_pin.sym} 820 -40 0 0 {name=l35 lab=VSS}
T {inverter on VDDC for MSWP's gate, so that no
further port is needed; it draws no static current} 840 -300 0 0 0.2 0.2 {}
