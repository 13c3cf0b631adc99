v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline reference core} -200 -1060 0 0 0.6 0.6 {}
T {self-cascode (SCM) reference, N = 1, J = 2, K = 10
VREF = phi_t ln(JK) = 25.9 mV x ln 20 = 77 mV at 27 C
I = 5 nA in M3, N.I in M2, (N+1).I in M1, J.I in M4

ACM sizing at tt, 27 C (I_S0 = 106 nA nfet_01v8_lvt, 22 nA pfet_01v8_lvt,
read from gm/ID of single devices):
  i_f2 = 10 chosen, so (V_P - VREF)/phi_t = F(10) = 2.16
  F(i_f1) = F(i_f2) + VREF/phi_t = 5.15, so i_f1 = 30.6
  S2/S1 = (i_f1 - i_f2) / (i_f2 (1 + 1/N)) = 1.03, so M1 and M2 are one stack design
  S2 = N.I / (i_f2 I_S0) = 1/212; the kit's devices carry 17 % more than
  the ACM at that size, so S2 = 0.45/112.5 = 1/250 for 5 nA
  F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1)

mismatch of IOUT before trim (1 sigma)
  device        gate area        sigma VT   share
  pmos bank     60 um2 a stack   1.4 mV     4.5 %  (2.1 % a device, master weight 2.2)
  M4 vs M3      40 um2 a unit    0.9 mV     2.7 %  (about 3 %/mV of VREF)
  M1 vs M2      51 um2 each      0.8 mV     2.0 %
  trim mirror   10 um2 a unit    0.3 mV     1.0 %
  total (rss)                               5.7 %} -200 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -160 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -350 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -320 0 1 {name=p3 lab=VREF}
C {iopin.sym} -160 -290 0 1 {name=p4 lab=PG}
C {iopin.sym} -160 -260 0 1 {name=p5 lab=G4}
C {iopin.sym} -160 -230 0 1 {name=p6 lab=NCAS}
C {iopin.sym} -160 -200 0 1 {name=p7 lab=ICOPY}
T {master} 120 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 0 {name=MPM[4:0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=VDD,pm[3:0]}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=pm[3:0],am}
C {lab_pin.sym} 80 -160 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
T {5 x 1.5/8, 60 um2
i_f 6, gm/ID 15 /V} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -40 0 0 {name=MPMC L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l5 lab=am}
C {lab_pin.sym} 120 -10 0 1 {name=l6 lab=PG}
C {lab_pin.sym} 80 -40 0 0 {name=l7 lab=PCAS}
C {lab_pin.sym} 120 -40 0 1 {name=l8 lab=VDD}
T {low-voltage cascode
master VSD 0.2 V} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 80 0 0 {name=MNC3 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 120 110 0 1 {name=l10 lab=D3}
C {lab_pin.sym} 80 80 0 0 {name=l11 lab=NCAS}
C {lab_pin.sym} 120 80 0 1 {name=l12 lab=VSS}
T {holds M3 drain
0.1 V above VREF at ss} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M3[9:0] L=5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l13 lab=D3}
C {lab_pin.sym} 120 230 0 1 {name=l14 lab=VREF}
C {lab_pin.sym} 80 200 0 0 {name=l15 lab=G4}
C {lab_pin.sym} 120 200 0 1 {name=l16 lab=VSS}
T {K = 10 units of M4
i_f 0.003} 140 180 0 0 0.2 0.2 {}
T {scm} 520 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -160 0 0 {name=MP1[4:0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l17 lab=VDD,pn[3:0]}
C {lab_pin.sym} 520 -130 0 1 {name=l18 lab=pn[3:0],an}
C {lab_pin.sym} 480 -160 0 0 {name=l19 lab=PG}
C {lab_pin.sym} 520 -160 0 1 {name=l20 lab=VDD}
T {N = 1} 540 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -40 0 0 {name=MP1C L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l21 lab=an}
C {lab_pin.sym} 520 -10 0 1 {name=l22 lab=SG}
C {lab_pin.sym} 480 -40 0 0 {name=l23 lab=PCAS}
C {lab_pin.sym} 520 -40 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 80 0 0 {name=M2[8:0] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l25 lab=SG,m2[7:0]}
C {lab_pin.sym} 520 110 0 1 {name=l26 lab=m2[7:0],VREF}
C {lab_pin.sym} 480 80 0 0 {name=l27 lab=SG}
C {lab_pin.sym} 520 80 0 1 {name=l28 lab=VSS}
T {saturated, i_f2 10
9 x 0.45/12.5, 51 um2} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M1[8:0] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l29 lab=VREF,m1[7:0]}
C {lab_pin.sym} 520 230 0 1 {name=l30 lab=m1[7:0],VSS}
C {lab_pin.sym} 480 200 0 0 {name=l31 lab=SG}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=VSS}
T {triode, i_f1 31
same stack as M2} 540 180 0 0 0.2 0.2 {}
T {ptat pair} 920 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -160 0 0 {name=MP4A[4:0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l33 lab=VDD,pa4[3:0]}
C {lab_pin.sym} 920 -130 0 1 {name=l34 lab=pa4[3:0],a4}
C {lab_pin.sym} 880 -160 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 920 -160 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=MP4B[4:0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 1 {name=l37 lab=VDD,pb4[3:0]}
C {lab_pin.sym} 1120 -130 0 1 {name=l38 lab=pb4[3:0],a4}
C {lab_pin.sym} 1080 -160 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 1120 -160 0 1 {name=l40 lab=VDD}
T {J = 2, two master stacks} 940 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -40 0 0 {name=MP4C L=1 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l41 lab=a4}
C {lab_pin.sym} 920 -10 0 1 {name=l42 lab=G4}
C {lab_pin.sym} 880 -40 0 0 {name=l43 lab=PCAS}
C {lab_pin.sym} 920 -40 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M4 L=5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=G4}
C {lab_pin.sym} 920 230 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l47 lab=G4}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=VSS}
T {40 um2, i_f 0.06 at ss} 940 180 0 0 0.2 0.2 {}
T {output copy} 1320 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -160 0 0 {name=MPO[4:0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l49 lab=VDD,po[3:0]}
C {lab_pin.sym} 1320 -130 0 1 {name=l50 lab=po[3:0],ao}
C {lab_pin.sym} 1280 -160 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 1320 -160 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -40 0 0 {name=MPOC L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l53 lab=ao}
C {lab_pin.sym} 1320 -10 0 1 {name=l54 lab=ICOPY}
C {lab_pin.sym} 1280 -40 0 0 {name=l55 lab=PCAS}
C {lab_pin.sym} 1320 -40 0 1 {name=l56 lab=VDD}
T {cascode bias} 1720 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -160 0 0 {name=MPA[4:0] L=8 W=0.75 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -190 0 1 {name=l57 lab=VDD,pa[3:0]}
C {lab_pin.sym} 1720 -130 0 1 {name=l58 lab=pa[3:0],NCAS}
C {lab_pin.sym} 1680 -160 0 0 {name=l59 lab=PG}
C {lab_pin.sym} 1720 -160 0 1 {name=l60 lab=VDD}
T {uncascoded half copy
conducts as soon as PG moves} 1740 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 80 0 0 {name=MNA[1:0] L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 50 0 1 {name=l61 lab=NCAS,na}
C {lab_pin.sym} 1720 110 0 1 {name=l62 lab=na,VSS}
C {lab_pin.sym} 1680 80 0 0 {name=l63 lab=NCAS}
C {lab_pin.sym} 1720 80 0 1 {name=l64 lab=VSS}
T {2.5 nA, i_f 0.5
NCAS 0.45 V} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -160 0 0 {name=MPB[4:0] L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 1 {name=l65 lab=VDD,pc[3:0]}
C {lab_pin.sym} 2120 -130 0 1 {name=l66 lab=pc[3:0],PCAS}
C {lab_pin.sym} 2080 -160 0 0 {name=l67 lab=PCAS}
C {lab_pin.sym} 2120 -160 0 1 {name=l68 lab=VDD}
T {diode, i_f 9 at 2.5 nA
PCAS = VDD - 0.52 V} 2140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 80 0 0 {name=MNB[1:0] L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l69 lab=PCAS,nb}
C {lab_pin.sym} 2120 110 0 1 {name=l70 lab=nb,VSS}
C {lab_pin.sym} 2080 80 0 0 {name=l71 lab=NCAS}
C {lab_pin.sym} 2120 80 0 1 {name=l72 lab=VSS}
T {copies MNA} 2140 60 0 0 0.2 0.2 {}
T {wire estimates} 2420 -250 0 0 0.3 0.3 {}
C {capa.sym} 2400 -160 0 0 {name=CW1 m=1 value=40f}
C {lab_pin.sym} 2400 -190 0 0 {name=l73 lab=PG}
C {lab_pin.sym} 2400 -130 0 0 {name=l74 lab=VSS}
C {capa.sym} 2500 -160 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 2500 -190 0 0 {name=l75 lab=PCAS}
C {lab_pin.sym} 2500 -130 0 0 {name=l76 lab=VSS}
C {capa.sym} 2600 -160 0 0 {name=CW3 m=1 value=30f}
C {lab_pin.sym} 2600 -190 0 0 {name=l77 lab=NCAS}
C {lab_pin.sym} 2600 -130 0 0 {name=l78 lab=VSS}
C {capa.sym} 2400 0 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} 2400 -30 0 0 {name=l79 lab=G4}
C {lab_pin.sym} 2400 30 0 0 {name=l80 lab=VSS}
C {capa.sym} 2500 0 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 2500 -30 0 0 {name=l81 lab=SG}
C {lab_pin.sym} 2500 30 0 0 {name=l82 lab=VSS}
C {capa.sym} 2600 0 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 2600 -30 0 0 {name=l83 lab=VREF}
C {lab_pin.sym} 2600 30 0 0 {name=l84 lab=VSS}
C {capa.sym} 2700 0 0 0 {name=CW7 m=1 value=10f}
C {lab_pin.sym} 2700 -30 0 0 {name=l85 lab=D3}
C {lab_pin.sym} 2700 30 0 0 {name=l86 lab=VSS}
