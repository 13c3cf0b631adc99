v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline reference core} -200 -1300 0 0 0.6 0.6 {}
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
  total (rss)                               5.7 %

wire capacitance comes from the extracted layout} -200 -1240 0 0 0.25 0.25 {}
C {iopin.sym} -160 -490 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -460 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -430 0 1 {name=p3 lab=VREF}
C {iopin.sym} -160 -400 0 1 {name=p4 lab=PG}
C {iopin.sym} -160 -370 0 1 {name=p5 lab=G4}
C {iopin.sym} -160 -340 0 1 {name=p6 lab=NCAS}
C {iopin.sym} -160 -310 0 1 {name=p7 lab=ICOPY}
C {iopin.sym} -160 -280 0 1 {name=p8 lab=PCAS}
N 120 -480 2120 -480 {}
C {lab_pin.sym} 120 -480 0 0 {name=l1 lab=VDD}
N 120 420 2120 420 {}
C {lab_pin.sym} 120 420 0 0 {name=l2 lab=VSS}
T {master} 120 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -420 0 0 {name=MPM[4] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 120 -480 120 -450 {}
C {lab_pin.sym} 120 -390 0 1 {name=l3 lab=pm[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -320 0 0 {name=MPM[3:1] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -350 0 1 {name=l4 lab=pm[3:1]}
C {lab_pin.sym} 120 -290 0 1 {name=l5 lab=pm[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -220 0 0 {name=MPM[0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=l6 lab=pm[0]}
C {lab_pin.sym} 80 -420 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 120 -420 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 80 -320 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 120 -320 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 80 -220 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 120 -220 0 1 {name=l12 lab=VDD}
T {5 x 1.5/8, 60 um2
i_f 6, gm/ID 15 /V} 140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -140 0 0 {name=MPMC L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 120 -190 120 -170 {}
C {lab_pin.sym} 120 -180 0 1 {name=l13 lab=am}
C {lab_pin.sym} 80 -140 0 0 {name=l14 lab=PCAS}
C {lab_pin.sym} 120 -140 0 1 {name=l15 lab=VDD}
T {low-voltage cascode, master VSD 0.2 V
in triode at fs, 70 C, 1.2 V (50 mV),
which moves the copies by 0.3 %} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -40 0 0 {name=MNC3 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 120 -110 120 -90 {}
N 120 -90 120 -70 {}
C {lab_pin.sym} 120 -90 0 1 {name=l16 lab=PG}
C {lab_pin.sym} 80 -40 0 0 {name=l17 lab=NCAS}
C {lab_pin.sym} 120 -40 0 1 {name=l18 lab=VSS}
T {holds M3 drain
0.1 V above VREF at ss} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=M3[9:0] L=5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 120 -10 120 10 {}
N 120 10 120 30 {}
C {lab_pin.sym} 120 10 0 1 {name=l19 lab=D3}
C {lab_pin.sym} 80 60 0 0 {name=l20 lab=G4}
C {lab_pin.sym} 120 60 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 120 90 0 1 {name=l22 lab=VREF}
T {K = 10 units of M4
i_f 0.003} 140 40 0 0 0.2 0.2 {}
T {scm} 520 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -420 0 0 {name=MP1[4] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 -480 520 -450 {}
C {lab_pin.sym} 520 -390 0 1 {name=l23 lab=pn[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -320 0 0 {name=MP1[3:1] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l24 lab=pn[3:1]}
C {lab_pin.sym} 520 -290 0 1 {name=l25 lab=pn[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -220 0 0 {name=MP1[0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l26 lab=pn[0]}
C {lab_pin.sym} 480 -420 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 520 -420 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 480 -320 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 520 -320 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 480 -220 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 520 -220 0 1 {name=l32 lab=VDD}
T {N = 1} 540 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -140 0 0 {name=MP1C L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 -190 520 -170 {}
C {lab_pin.sym} 520 -180 0 1 {name=l33 lab=an}
C {lab_pin.sym} 480 -140 0 0 {name=l34 lab=PCAS}
C {lab_pin.sym} 520 -140 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 0 {name=M2[8] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 -110 520 -90 {}
N 520 -90 520 -70 {}
C {lab_pin.sym} 520 -90 0 1 {name=l36 lab=SG}
C {lab_pin.sym} 520 -10 0 1 {name=l37 lab=m2[7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M2[7:1] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l38 lab=m2[7:1]}
C {lab_pin.sym} 520 90 0 1 {name=l39 lab=m2[6:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=M2[0] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l40 lab=m2[0]}
T {saturated, i_f2 10
9 x 0.45/12.5, 51 um2} 540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 240 0 0 {name=M1[8] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 190 520 200 {}
N 520 200 520 210 {}
C {lab_pin.sym} 520 200 0 1 {name=l41 lab=VREF}
C {lab_pin.sym} 520 270 0 1 {name=l42 lab=m1[7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=M1[7:1] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l43 lab=m1[7:1]}
C {lab_pin.sym} 520 350 0 1 {name=l44 lab=m1[6:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M1[0] L=12.5 W=0.45 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l45 lab=m1[0]}
N 520 430 520 420 {}
T {triode, i_f1 31
same stack as M2} 540 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -40 0 0 {name=l46 lab=SG}
C {lab_pin.sym} 520 -40 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 480 60 0 0 {name=l48 lab=SG}
C {lab_pin.sym} 520 60 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 480 160 0 0 {name=l50 lab=SG}
C {lab_pin.sym} 520 160 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 480 240 0 0 {name=l52 lab=SG}
C {lab_pin.sym} 520 240 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 480 320 0 0 {name=l54 lab=SG}
C {lab_pin.sym} 520 320 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l56 lab=SG}
C {lab_pin.sym} 520 400 0 1 {name=l57 lab=VSS}
T {ptat pair} 920 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -420 0 0 {name=MP4A[4] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 920 -480 920 -450 {}
C {lab_pin.sym} 920 -390 0 1 {name=l58 lab=pa4[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -320 0 0 {name=MP4A[3:1] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l59 lab=pa4[3:1]}
C {lab_pin.sym} 920 -290 0 1 {name=l60 lab=pa4[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -220 0 0 {name=MP4A[0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l61 lab=pa4[0]}
C {lab_pin.sym} 880 -420 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 920 -420 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 880 -320 0 0 {name=l64 lab=PG}
C {lab_pin.sym} 920 -320 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 880 -220 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 920 -220 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -420 0 0 {name=MP4B[4] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1120 -480 1120 -450 {}
C {lab_pin.sym} 1120 -390 0 1 {name=l68 lab=pb4[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -320 0 0 {name=MP4B[3:1] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -350 0 1 {name=l69 lab=pb4[3:1]}
C {lab_pin.sym} 1120 -290 0 1 {name=l70 lab=pb4[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -220 0 0 {name=MP4B[0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 1 {name=l71 lab=pb4[0]}
C {lab_pin.sym} 1080 -420 0 0 {name=l72 lab=PG}
C {lab_pin.sym} 1120 -420 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1080 -320 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 1120 -320 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1080 -220 0 0 {name=l76 lab=PG}
C {lab_pin.sym} 1120 -220 0 1 {name=l77 lab=VDD}
T {J = 2, two master stacks} 940 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -140 0 0 {name=MP4C L=1 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 920 -190 920 -180 {}
N 920 -180 920 -170 {}
N 920 -180 1120 -180 {}
N 1120 -180 1120 -190 {}
C {lab_pin.sym} 1020 -180 0 1 {name=l78 lab=a4}
C {lab_pin.sym} 880 -140 0 0 {name=l79 lab=PCAS}
C {lab_pin.sym} 920 -140 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 60 0 0 {name=M4 L=5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 -110 920 0 {}
N 920 0 920 30 {}
N 880 60 880 0 {}
N 880 0 920 0 {}
C {lab_pin.sym} 920 -60 0 1 {name=l81 lab=G4}
N 920 90 920 420 {}
C {lab_pin.sym} 920 60 0 1 {name=l82 lab=VSS}
T {40 um2, i_f 0.06 at ss} 940 40 0 0 0.2 0.2 {}
T {output copy} 1320 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -420 0 0 {name=MPO[4] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1320 -480 1320 -450 {}
C {lab_pin.sym} 1320 -390 0 1 {name=l83 lab=po[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -320 0 0 {name=MPO[3:1] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l84 lab=po[3:1]}
C {lab_pin.sym} 1320 -290 0 1 {name=l85 lab=po[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -220 0 0 {name=MPO[0] L=8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 1 {name=l86 lab=po[0]}
C {lab_pin.sym} 1280 -420 0 0 {name=l87 lab=PG}
C {lab_pin.sym} 1320 -420 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1280 -320 0 0 {name=l89 lab=PG}
C {lab_pin.sym} 1320 -320 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1280 -220 0 0 {name=l91 lab=PG}
C {lab_pin.sym} 1320 -220 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -140 0 0 {name=MPOC L=1 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1320 -190 1320 -170 {}
C {lab_pin.sym} 1320 -180 0 1 {name=l93 lab=ao}
C {lab_pin.sym} 1280 -140 0 0 {name=l94 lab=PCAS}
C {lab_pin.sym} 1320 -140 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1320 -110 0 1 {name=l96 lab=ICOPY}
T {cascode bias} 1720 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -420 0 0 {name=MPA[4] L=8 W=0.75 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1720 -480 1720 -450 {}
C {lab_pin.sym} 1720 -390 0 1 {name=l97 lab=pa[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -320 0 0 {name=MPA[3:1] L=8 W=0.75 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -350 0 1 {name=l98 lab=pa[3:1]}
C {lab_pin.sym} 1720 -290 0 1 {name=l99 lab=pa[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -220 0 0 {name=MPA[0] L=8 W=0.75 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -250 0 1 {name=l100 lab=pa[0]}
C {lab_pin.sym} 1680 -420 0 0 {name=l101 lab=PG}
C {lab_pin.sym} 1720 -420 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1680 -320 0 0 {name=l103 lab=PG}
C {lab_pin.sym} 1720 -320 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1680 -220 0 0 {name=l105 lab=PG}
C {lab_pin.sym} 1720 -220 0 1 {name=l106 lab=VDD}
T {uncascoded half copy
conducts as soon as PG moves} 1740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -40 0 0 {name=MNA[1] L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 -190 1720 -100 {}
N 1720 -100 1720 -70 {}
N 1680 -40 1680 -100 {}
N 1680 -100 1720 -100 {}
C {lab_pin.sym} 1720 -150 0 1 {name=l107 lab=NCAS}
C {lab_pin.sym} 1720 -10 0 1 {name=l108 lab=na}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 60 0 0 {name=MNA[0] L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l109 lab=na}
N 1720 90 1720 420 {}
C {lab_pin.sym} 1680 60 0 0 {name=l110 lab=NCAS}
T {2.5 nA, i_f 0.5
NCAS 0.45 V} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -420 0 0 {name=MPB[4] L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2120 -480 2120 -450 {}
C {lab_pin.sym} 2120 -390 0 1 {name=l111 lab=pc[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -320 0 0 {name=MPB[3:1] L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -350 0 1 {name=l112 lab=pc[3:1]}
C {lab_pin.sym} 2120 -290 0 1 {name=l113 lab=pc[2:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -220 0 0 {name=MPB[0] L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -250 0 1 {name=l114 lab=pc[0]}
C {lab_pin.sym} 2080 -420 0 0 {name=l115 lab=PCAS}
C {lab_pin.sym} 2120 -420 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 2080 -320 0 0 {name=l117 lab=PCAS}
C {lab_pin.sym} 2120 -320 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 2080 -220 0 0 {name=l119 lab=PCAS}
C {lab_pin.sym} 2120 -220 0 1 {name=l120 lab=VDD}
T {diode, i_f 9 at 2.5 nA
PCAS = VDD - 0.52 V} 2140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -40 0 0 {name=MNB[1] L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2120 -190 2120 -70 {}
C {lab_pin.sym} 2120 -150 0 1 {name=l121 lab=PCAS}
C {lab_pin.sym} 2120 -10 0 1 {name=l122 lab=nb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 60 0 0 {name=MNB[0] L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l123 lab=nb}
N 2120 90 2120 420 {}
C {lab_pin.sym} 2080 -40 0 0 {name=l124 lab=NCAS}
C {lab_pin.sym} 2080 60 0 0 {name=l125 lab=NCAS}
T {copies MNA} 2140 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -40 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1720 60 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 -40 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 2120 60 0 1 {name=l129 lab=VSS}
