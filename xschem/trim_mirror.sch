v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline trim mirror} -200 -460 0 0 0.6 0.6 {}
T {IOUT = I (21 + code) / 28, code 0111 nominal, and IOUT2 the same
the short diode has a higher threshold than the long 2 um output devices,
so the copy gain falls with temperature and cancels the core's T^0.78:
about 200 ppm/C after trim at tt, ss_cold and ff_hot where 2600 came before
narrow 0.5 um outputs spread the gain by -16 % and +18 % over the corners,
past the trim's reach, where 2 um outputs move it by less than 2 %
the diode is cascoded like the outputs, so its drain sits near the unit drains
cascode widths follow their group current} -200 -400 0 0 0.25 0.25 {}
C {iopin.sym} -160 -240 0 1 {name=p1 lab=VSS}
C {iopin.sym} -160 -210 0 1 {name=p2 lab=ICOPY}
C {iopin.sym} -160 -180 0 1 {name=p3 lab=NCAS}
C {iopin.sym} -160 -150 0 1 {name=p4 lab=IOUT}
C {iopin.sym} -160 -120 0 1 {name=p5 lab=TRIM3}
C {iopin.sym} -160 -90 0 1 {name=p6 lab=TRIM2}
C {iopin.sym} -160 -60 0 1 {name=p7 lab=TRIM1}
C {iopin.sym} -160 -30 0 1 {name=p8 lab=TRIM0}
C {iopin.sym} -160 0 0 1 {name=p9 lab=IOUT2}
C {iopin.sym} -160 30 0 1 {name=p10 lab=ENI}
C {iopin.sym} -160 60 0 1 {name=p11 lab=ENB}
N 520 -160 2120 -160 {}
C {lab_pin.sym} 2120 -160 0 1 {name=l1 lab=sum}
T {output switch} 2280 -280 0 0 0.3 0.3 {}
N 2120 -160 2280 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -190 0 0 {name=MSN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -190 0 0 {name=l100 lab=ENI}
C {lab_pin.sym} 2280 -190 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -190 0 0 {name=MSP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -190 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 2420 -190 0 1 {name=l103 lab=IOUT}
N 2280 -160 2420 -160 {}
N 2280 -220 2420 -220 {}
N 2420 -220 2480 -220 {}
C {lab_pin.sym} 2480 -220 0 1 {name=l104 lab=IOUT}
T {a third off device in the stack while EN is low
the units at VGS = 0 leak 31 pA into IOUT at ff, 70 C, 1.8 V
through a closed switch, 1.7 pA through an open one
the pfet carries the output from 0.9 V up, the nfet below
so sum follows IOUT at every supply
the pfet's well sits on IOUT, because a well on VDD
would conduct from the load into VDD while VDD ramps} 2280 -120 0 0 0.2 0.2 {}
N 120 220 2120 220 {}
C {lab_pin.sym} 120 220 0 0 {name=l2 lab=VSS}
T {diode, short for the threshold offset} 120 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 20 0 0 {name=MCD L=8 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 120 -10 120 -40 {}
C {lab_pin.sym} 120 -40 0 1 {name=l3 lab=ICOPY}
C {lab_pin.sym} 80 20 0 0 {name=l4 lab=NCAS}
C {lab_pin.sym} 120 20 0 1 {name=l5 lab=VSS}
T {input cascode 5/8, dense enough to hold ud
30 mV to 70 mV under the output drains,
a 14/8 cascode ran out of VDS at ff, 70 C} 210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 140 0 0 {name=MD[3:0] L=1.2 W=9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 120 50 120 80 {}
N 120 80 120 110 {}
C {lab_pin.sym} 120 80 0 1 {name=l6 lab=ud}
C {lab_pin.sym} 80 140 0 0 {name=l7 lab=ICOPY}
C {lab_pin.sym} 120 140 0 1 {name=l8 lab=VSS}
N 120 170 120 220 {}
T {4 x 9/1.2, L = 1.2 sets the threshold offset,
W = 9 centres IOUT at tt
43 um2, about 2.5 % (1 sigma) common to both outputs} 210 180 0 0 0.2 0.2 {}
T {fixed, 21 units} 520 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 20 0 0 {name=MCF L=8 W=10.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 -10 520 -160 {}
C {lab_pin.sym} 480 20 0 0 {name=l9 lab=NCAS}
C {lab_pin.sym} 520 20 0 1 {name=l10 lab=VSS}
T {21 units of 2 x 2/8, 32 um2 each} 610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 140 0 0 {name=MF[41:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 50 520 80 {}
N 520 80 520 110 {}
C {lab_pin.sym} 520 80 0 1 {name=l11 lab=uf}
C {lab_pin.sym} 480 140 0 0 {name=l12 lab=ICOPY}
C {lab_pin.sym} 520 140 0 1 {name=l13 lab=VSS}
N 520 170 520 220 {}
T {bit 3, 8 units} 920 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 -130 920 -160 {}
C {lab_pin.sym} 880 -100 0 0 {name=l14 lab=TRIM3}
C {lab_pin.sym} 920 -100 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 20 0 0 {name=MC3 L=8 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 -70 920 -40 {}
N 920 -40 920 -10 {}
C {lab_pin.sym} 920 -40 0 1 {name=l16 lab=c3}
C {lab_pin.sym} 880 20 0 0 {name=l17 lab=NCAS}
C {lab_pin.sym} 920 20 0 1 {name=l18 lab=VSS}
T {8 units of 2 x 2/8} 1010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 140 0 0 {name=MB3[15:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 50 920 80 {}
N 920 80 920 110 {}
C {lab_pin.sym} 920 80 0 1 {name=l19 lab=u3}
C {lab_pin.sym} 880 140 0 0 {name=l20 lab=ICOPY}
C {lab_pin.sym} 920 140 0 1 {name=l21 lab=VSS}
N 920 170 920 220 {}
T {bit 2, 4 units} 1320 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1320 -130 1320 -160 {}
C {lab_pin.sym} 1280 -100 0 0 {name=l22 lab=TRIM2}
C {lab_pin.sym} 1320 -100 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 20 0 0 {name=MC2 L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1320 -70 1320 -40 {}
N 1320 -40 1320 -10 {}
C {lab_pin.sym} 1320 -40 0 1 {name=l24 lab=c2}
C {lab_pin.sym} 1280 20 0 0 {name=l25 lab=NCAS}
C {lab_pin.sym} 1320 20 0 1 {name=l26 lab=VSS}
T {4 units of 2 x 2/8} 1410 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 140 0 0 {name=MB2[7:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1320 50 1320 80 {}
N 1320 80 1320 110 {}
C {lab_pin.sym} 1320 80 0 1 {name=l27 lab=u2}
C {lab_pin.sym} 1280 140 0 0 {name=l28 lab=ICOPY}
C {lab_pin.sym} 1320 140 0 1 {name=l29 lab=VSS}
N 1320 170 1320 220 {}
T {bit 1, 2 units} 1720 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 -130 1720 -160 {}
C {lab_pin.sym} 1680 -100 0 0 {name=l30 lab=TRIM1}
C {lab_pin.sym} 1720 -100 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 20 0 0 {name=MC1 L=8 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 -70 1720 -40 {}
N 1720 -40 1720 -10 {}
C {lab_pin.sym} 1720 -40 0 1 {name=l32 lab=c1}
C {lab_pin.sym} 1680 20 0 0 {name=l33 lab=NCAS}
C {lab_pin.sym} 1720 20 0 1 {name=l34 lab=VSS}
T {2 units of 2 x 2/8} 1810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 140 0 0 {name=MB1[3:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 50 1720 80 {}
N 1720 80 1720 110 {}
C {lab_pin.sym} 1720 80 0 1 {name=l35 lab=u1}
C {lab_pin.sym} 1680 140 0 0 {name=l36 lab=ICOPY}
C {lab_pin.sym} 1720 140 0 1 {name=l37 lab=VSS}
N 1720 170 1720 220 {}
T {bit 0, 1 unit} 2120 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=MS0 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2120 -130 2120 -160 {}
C {lab_pin.sym} 2080 -100 0 0 {name=l38 lab=TRIM0}
C {lab_pin.sym} 2120 -100 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 20 0 0 {name=MC0 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2120 -70 2120 -40 {}
N 2120 -40 2120 -10 {}
C {lab_pin.sym} 2120 -40 0 1 {name=l40 lab=c0}
C {lab_pin.sym} 2080 20 0 0 {name=l41 lab=NCAS}
C {lab_pin.sym} 2120 20 0 1 {name=l42 lab=VSS}
T {1 unit of 2 x 2/8} 2210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 140 0 0 {name=MB0[1:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2120 50 2120 80 {}
N 2120 80 2120 110 {}
C {lab_pin.sym} 2120 80 0 1 {name=l43 lab=u0}
C {lab_pin.sym} 2080 140 0 0 {name=l44 lab=ICOPY}
C {lab_pin.sym} 2120 140 0 1 {name=l45 lab=VSS}
N 2120 170 2120 220 {}
T {switches 0.42/4 for low leakage, 1.5 pA off at ff, 70 C
at 1.2 V they run saturated with c3 near 0.69 V,
so they add a second cascode} 1010 -220 0 0 0.2 0.2 {}
T {IOUT2 output} 120 310 0 0 0.3 0.3 {}
N 120 220 120 780 {}
N 120 780 2120 780 {}
N 520 400 2120 400 {}
C {lab_pin.sym} 2120 400 0 1 {name=l93 lab=sum2}
N 2120 400 2280 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 370 0 0 {name=MSN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 370 0 0 {name=l105 lab=ENI}
C {lab_pin.sym} 2280 370 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 370 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 370 0 0 {name=l107 lab=ENB}
C {lab_pin.sym} 2420 370 0 1 {name=l108 lab=IOUT2}
N 2280 400 2420 400 {}
N 2280 340 2420 340 {}
N 2420 340 2480 340 {}
C {lab_pin.sym} 2480 340 0 1 {name=l109 lab=IOUT2}
T {fixed, 21 units} 520 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 580 0 0 {name=MCF2 L=8 W=10.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 550 520 400 {}
C {lab_pin.sym} 480 580 0 0 {name=l56 lab=NCAS}
C {lab_pin.sym} 520 580 0 1 {name=l57 lab=VSS}
T {21 units of 2 x 2/8, 32 um2 each} 610 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=MF2[41:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 610 520 640 {}
N 520 640 520 670 {}
C {lab_pin.sym} 520 640 0 1 {name=l58 lab=uf2}
C {lab_pin.sym} 480 700 0 0 {name=l59 lab=ICOPY}
C {lab_pin.sym} 520 700 0 1 {name=l60 lab=VSS}
N 520 730 520 780 {}
T {bit 3, 8 units} 920 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 460 0 0 {name=MS3_2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 430 920 400 {}
C {lab_pin.sym} 880 460 0 0 {name=l61 lab=TRIM3}
C {lab_pin.sym} 920 460 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 580 0 0 {name=MC3_2 L=8 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 490 920 520 {}
N 920 520 920 550 {}
C {lab_pin.sym} 920 520 0 1 {name=l63 lab=c3_2}
C {lab_pin.sym} 880 580 0 0 {name=l64 lab=NCAS}
C {lab_pin.sym} 920 580 0 1 {name=l65 lab=VSS}
T {8 units of 2 x 2/8} 1010 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=MB3_2[15:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 920 610 920 640 {}
N 920 640 920 670 {}
C {lab_pin.sym} 920 640 0 1 {name=l66 lab=u3_2}
C {lab_pin.sym} 880 700 0 0 {name=l67 lab=ICOPY}
C {lab_pin.sym} 920 700 0 1 {name=l68 lab=VSS}
N 920 730 920 780 {}
T {bit 2, 4 units} 1320 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 460 0 0 {name=MS2_2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1320 430 1320 400 {}
C {lab_pin.sym} 1280 460 0 0 {name=l69 lab=TRIM2}
C {lab_pin.sym} 1320 460 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 580 0 0 {name=MC2_2 L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1320 490 1320 520 {}
N 1320 520 1320 550 {}
C {lab_pin.sym} 1320 520 0 1 {name=l71 lab=c2_2}
C {lab_pin.sym} 1280 580 0 0 {name=l72 lab=NCAS}
C {lab_pin.sym} 1320 580 0 1 {name=l73 lab=VSS}
T {4 units of 2 x 2/8} 1410 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 700 0 0 {name=MB2_2[7:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1320 610 1320 640 {}
N 1320 640 1320 670 {}
C {lab_pin.sym} 1320 640 0 1 {name=l74 lab=u2_2}
C {lab_pin.sym} 1280 700 0 0 {name=l75 lab=ICOPY}
C {lab_pin.sym} 1320 700 0 1 {name=l76 lab=VSS}
N 1320 730 1320 780 {}
T {bit 1, 2 units} 1720 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 460 0 0 {name=MS1_2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 430 1720 400 {}
C {lab_pin.sym} 1680 460 0 0 {name=l77 lab=TRIM1}
C {lab_pin.sym} 1720 460 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 580 0 0 {name=MC1_2 L=8 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 490 1720 520 {}
N 1720 520 1720 550 {}
C {lab_pin.sym} 1720 520 0 1 {name=l79 lab=c1_2}
C {lab_pin.sym} 1680 580 0 0 {name=l80 lab=NCAS}
C {lab_pin.sym} 1720 580 0 1 {name=l81 lab=VSS}
T {2 units of 2 x 2/8} 1810 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 700 0 0 {name=MB1_2[3:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1720 610 1720 640 {}
N 1720 640 1720 670 {}
C {lab_pin.sym} 1720 640 0 1 {name=l82 lab=u1_2}
C {lab_pin.sym} 1680 700 0 0 {name=l83 lab=ICOPY}
C {lab_pin.sym} 1720 700 0 1 {name=l84 lab=VSS}
N 1720 730 1720 780 {}
T {bit 0, 1 unit} 2120 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 460 0 0 {name=MS0_2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2120 430 2120 400 {}
C {lab_pin.sym} 2080 460 0 0 {name=l85 lab=TRIM0}
C {lab_pin.sym} 2120 460 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 580 0 0 {name=MC0_2 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2120 490 2120 520 {}
N 2120 520 2120 550 {}
C {lab_pin.sym} 2120 520 0 1 {name=l87 lab=c0_2}
C {lab_pin.sym} 2080 580 0 0 {name=l88 lab=NCAS}
C {lab_pin.sym} 2120 580 0 1 {name=l89 lab=VSS}
T {1 unit of 2 x 2/8} 2210 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 700 0 0 {name=MB0_2[1:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2120 610 2120 640 {}
N 2120 640 2120 670 {}
C {lab_pin.sym} 2120 640 0 1 {name=l90 lab=u0_2}
C {lab_pin.sym} 2080 700 0 0 {name=l91 lab=ICOPY}
C {lab_pin.sym} 2120 700 0 1 {name=l92 lab=VSS}
N 2120 730 2120 780 {}
T {a copy of the IOUT set, device for device, on the same ICOPY, NCAS and TRIM lines
with 32 um2 units IOUT2/IOUT spreads by about 1.3 % (1 sigma) at code 0000,
where 21 units meet 21
keep both sets alike, so the layout can interleave them around the diode} 120 820 0 0 0.2 0.2 {}
