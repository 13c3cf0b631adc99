v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline start-up} -200 -360 0 0 0.6 0.6 {}
C {iopin.sym} -160 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -210 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -180 0 1 {name=p3 lab=G4}
C {iopin.sym} -160 -150 0 1 {name=p4 lab=PG}
T {pull-up} 120 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MU L=0.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=x}
C {lab_pin.sym} 80 -160 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
T {off, leakage only
junction area sets the pull-up} 140 -180 0 0 0.2 0.2 {}
T {sense} 120 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 40 0 0 {name=MS L=5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l5 lab=x}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 80 40 0 0 {name=l7 lab=G4}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=VSS}
T {copy of M4 at 1/8
1 nA once the loop runs} 140 20 0 0 0.2 0.2 {}
T {injector} 420 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MI L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 420 70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 380 40 0 0 {name=l11 lab=x}
C {lab_pin.sym} 420 40 0 1 {name=l12 lab=VSS}
T {standard VT, leaks
under 1 pA when off} 440 20 0 0 0.2 0.2 {}
C {capa.sym} 700 40 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 700 10 0 0 {name=l13 lab=x}
C {lab_pin.sym} 700 70 0 0 {name=l14 lab=VSS}
T {wire estimate} 720 30 0 0 0.2 0.2 {}
