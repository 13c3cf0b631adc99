v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline clock source} -200 -480 0 0 0.6 0.6 {}
T {A copy of the core's PMOS unit on PG and PCAS sources ICLK into the
clock's capacitor, untrimmed. EN low opens VDDC, so the stack carries
nothing, and MSW isolates the pin.} -200 -420 0 0 0.25 0.25 {}
C {iopin.sym} -160 -300 0 1 {name=p1 lab=VDDC}
C {iopin.sym} -160 -270 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -240 0 1 {name=p3 lab=PG}
C {iopin.sym} -160 -210 0 1 {name=p4 lab=PCAS}
C {iopin.sym} -160 -180 0 1 {name=p5 lab=ENI}
C {iopin.sym} -160 -150 0 1 {name=p6 lab=ICLK}
T {copy} 120 -360 0 0 0.3 0.3 {}
N 120 -330 120 -300 {}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=VDDC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -270 0 0 {name=MC[4] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -270 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=VDDC}
C {lab_pin.sym} 120 -240 0 1 {name=l4 lab=cp[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -170 0 0 {name=MC[3:1] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -170 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 120 -170 0 1 {name=l6 lab=VDDC}
C {lab_pin.sym} 120 -200 0 1 {name=l7 lab=cp[3:1]}
C {lab_pin.sym} 120 -140 0 1 {name=l8 lab=cp[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -70 0 0 {name=MC[0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -70 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 120 -70 0 1 {name=l10 lab=VDDC}
C {lab_pin.sym} 120 -100 0 1 {name=l11 lab=cp[0]}
T {5 x 1.5/8, the core's unit, 60 um2} 140 -290 0 0 0.2 0.2 {}
N 120 -40 120 -10 {}
C {lab_pin.sym} 120 -25 0 1 {name=l12 lab=ca}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 20 0 0 {name=MCC L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l13 lab=PCAS}
C {lab_pin.sym} 120 20 0 1 {name=l14 lab=VDDC}
T {cascode as in the core} 140 0 0 0 0.2 0.2 {}
N 120 50 120 90 {}
C {lab_pin.sym} 120 70 0 1 {name=l15 lab=cd}
C {capa.sym} 260 100 0 0 {name=CW1 m=1 value=5f}
N 120 70 260 70 {}
C {lab_pin.sym} 260 130 0 0 {name=l16 lab=VSS}
T {wire estimate, dropped once drawn} 280 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l17 lab=ENI}
C {lab_pin.sym} 120 120 0 1 {name=l18 lab=VSS}
N 120 150 120 180 {}
C {lab_pin.sym} 120 180 0 0 {name=l19 lab=ICLK}
T {nfet on ENI, 1 V of drive at the pin's level
a pfet on ENB would eat the stack's headroom} 140 140 0 0 0.2 0.2 {}
