v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline start-up} -200 -440 0 0 0.6 0.6 {}
T {MU leaks from PG into x while the loop is off, and MI then pulls PG down.
Once the cascoded M4 branch conducts, MS holds x at VSS. PG then sits 0.34 V
(ff, 70 C) to 0.6 V (ss, 0 C) below VDD, which turns MU off, so the cell
draws a few pA once the loop runs.} -200 -390 0 0 0.25 0.25 {}
C {iopin.sym} -160 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -170 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -140 0 1 {name=p3 lab=G4}
C {iopin.sym} -160 -110 0 1 {name=p4 lab=PG}
T {pull-up} 120 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 0 {name=MU L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=PG}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=x}
C {lab_pin.sym} 80 -160 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
T {gate at VDD, source on PG
1.8 pA at ss, 0 C with PG at VDD
2.3 pA at ff, 70 C once PG drops} 140 -180 0 0 0.2 0.2 {}
T {sense} 120 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 40 0 0 {name=MS[1:0] L=5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l5 lab=x,ms}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=ms,VSS}
C {lab_pin.sym} 80 40 0 0 {name=l7 lab=G4}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=VSS}
T {2 x 0.42/5 stack, 1/38 of M4
can sink 0.2 nA at ss once the loop runs
a few fA with G4 at VSS} 140 20 0 0 0.2 0.2 {}
T {injector} 420 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MI L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 420 70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 380 40 0 0 {name=l11 lab=x}
C {lab_pin.sym} 420 40 0 1 {name=l12 lab=VSS}
T {standard VT, 1.7 pA off at ff, 70 C
an lvt device leaks 5.8 pA} 440 20 0 0 0.2 0.2 {}
C {capa.sym} 700 40 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 700 10 0 0 {name=l13 lab=x}
C {lab_pin.sym} 700 70 0 0 {name=l14 lab=VSS}
T {wire estimate} 720 30 0 0 0.2 0.2 {}
