v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osaline start-up} -200 -480 0 0 0.6 0.6 {}
T {MU leaks from PCAS into x while the loop is off, and MI then pulls PG down.
Once the cascoded M4 branch conducts, MS holds x at VSS. PCAS then sits
0.31 V (fs, 70 C) to 0.70 V (sf, 0 C) below VDD, which turns MU off.
MU hangs on PCAS rather than PG, so its leakage never adds to the loop current.
EN low opens the core's supply VDDC (MHD), holds PG at VDDC (MHP) and x at VDD
(MHX), and opens MI's source (MIE) and MU's source (MUE), so the loop stops and
the injector stays armed but draws nothing. The core's pfet_01v8_lvt copies
leak 17 pA (ff, 70 C) to 64 pA (fs, 70 C) each with their gates at VDDC, so
only a switch in the core's supply holds the off state under 0.1 nA.} -200 -420 0 0 0.25 0.25 {}
C {iopin.sym} -160 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -170 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -140 0 1 {name=p3 lab=G4}
C {iopin.sym} -160 -110 0 1 {name=p4 lab=PG}
C {iopin.sym} -160 -80 0 1 {name=p5 lab=PCAS}
C {iopin.sym} -160 -50 0 1 {name=p6 lab=EN}
C {iopin.sym} -160 -20 0 1 {name=p7 lab=VDDC}
C {iopin.sym} -160 10 0 1 {name=p8 lab=ENB}
C {iopin.sym} -160 40 0 1 {name=p9 lab=ENI}
T {pull-up} 120 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 0 {name=MU L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 120 -270 120 -190 {}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=mu}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MUE L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l24 lab=PCAS}
C {lab_pin.sym} 80 -300 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 120 -300 0 1 {name=l26 lab=VDD}
T {standard VT 0.42/1, opens MU's source while EN is low,
so MU can't feed the collapsed core from x} 140 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=l3 lab=VDD}
T {gate at VDD, source on PCAS
0.3 pA at sf, 0 C with PCAS at VDD
23 pA at fs, 70 C once PCAS drops} 140 -180 0 0 0.2 0.2 {}
T {sense} 120 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MS[1] L=5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 140 0 0 {name=MS[0] L=5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l4 lab=G4}
C {lab_pin.sym} 80 140 0 0 {name=l5 lab=G4}
C {lab_pin.sym} 120 60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 120 140 0 1 {name=l7 lab=VSS}
N 120 90 120 100 {}
N 120 100 120 110 {}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=ms}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=VSS}
T {2 x 0.42/5 stack, 1/38 of M4
can sink 0.2 nA at ss once the loop runs
a few fA with G4 at VSS} 140 90 0 0 0.2 0.2 {}
N 120 -130 120 -60 {}
N 120 -60 120 30 {}
N 120 -60 280 -60 {}
N 280 -60 400 -60 {}
N 400 -60 400 60 {}
N 400 60 420 60 {}
C {lab_pin.sym} 280 -60 0 1 {name=l10 lab=x}
T {injector} 500 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MI L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 0 460 30 {}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=PG}
N 460 90 460 170 {}
C {lab_pin.sym} 460 60 0 1 {name=l13 lab=VSS}
T {standard VT, 1.7 pA off at ff, 70 C
an lvt device leaks 5.8 pA} 480 100 0 0 0.2 0.2 {}
T {enable} 640 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MHP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l15 lab=VDDC}
C {lab_pin.sym} 580 -80 0 0 {name=l16 lab=ENI}
C {lab_pin.sym} 620 -80 0 1 {name=l17 lab=VDD}
N 620 -50 620 0 {}
N 460 0 620 0 {}
T {standard VT 0.42/2, holds PG at VDDC while EN is low
0.01 pA into PG at fs, 70 C with EN high
a 0.42/1 pfet_01v8_lvt passes 3 nA there} 640 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -160 0 0 {name=MHX L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -190 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 360 -160 0 0 {name=l19 lab=ENI}
C {lab_pin.sym} 400 -160 0 1 {name=l20 lab=VDD}
N 400 -130 400 -60 {}
T {holds x at VDD while EN is low, so MU has VDD
on both sides and the injector fires at the next
EN rise. With x held low instead, MU would drain
PCAS and nothing would restart the loop.
0.13 pA into x at fs, 70 C with EN high} 420 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MIE L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l21 lab=ENI}
C {lab_pin.sym} 460 200 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 460 230 0 1 {name=l23 lab=VSS}
T {opens the injector's source while EN is low
the size of MI, 1.7 pA off at ff, 70 C} 480 240 0 0 0.2 0.2 {}
T {core supply switch} 900 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MHD L=0.5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 880 -160 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 920 -160 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 920 -130 0 1 {name=l30 lab=VDDC}
T {standard VT 10/0.5, 0.1 mV drop while the loop runs
at 1.2 V, 14 mV at 0.85 V (ss, 0 C), where 1/0.5 dropped 150 mV
2 pA off at fs, 70 C, 1.8 V; the core's wells sit on VDDC} 940 -180 0 0 0.2 0.2 {}
T {enable input} 1400 -380 0 0 0.3 0.3 {}
T {Schmitt trigger of 0.42/15 stacks, 2 units each, so EN between the rails
draws at most about 0.6 uA (1.8 V) at the threshold
lvt input pfets lift the lower threshold at ss, 0 C, 1.2 V to 0.41 VDD,
where a standard-VT stage switches in weak inversion near 0.2 VDD
every device at VGS = 0 with EN low is standard VT} 1460 -340 0 0 0.2 0.2 {}
T {feedback pair sets the hysteresis,
0.16 to 0.26 VDD over the corners} 1700 -20 0 0 0.2 0.2 {}
T {0.42/4 buffers, so the crowbar while the
Schmitt flips stays small; ENI and ENB
drive every enable device at rail level} 1880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -240 0 0 {name=MIP1[1] L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -240 0 0 {name=l201 lab=EN}
C {lab_pin.sym} 1420 -240 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -160 0 0 {name=MIP1[0] L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -160 0 0 {name=l203 lab=EN}
C {lab_pin.sym} 1420 -160 0 1 {name=l204 lab=VDD}
N 1420 -210 1420 -190 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -80 0 0 {name=MIP2[1] L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 0 {name=l205 lab=EN}
C {lab_pin.sym} 1420 -80 0 1 {name=l206 lab=VDD}
N 1420 -130 1420 -110 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MIP2[0] L=15 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l207 lab=EN}
C {lab_pin.sym} 1420 0 0 1 {name=l208 lab=VDD}
N 1420 -50 1420 -30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MIN2[1] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 80 0 0 {name=l209 lab=EN}
C {lab_pin.sym} 1420 80 0 1 {name=l210 lab=VSS}
N 1420 30 1420 50 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MIN2[0] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l211 lab=EN}
C {lab_pin.sym} 1420 160 0 1 {name=l212 lab=VSS}
N 1420 110 1420 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MIN1[1] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 240 0 0 {name=l213 lab=EN}
C {lab_pin.sym} 1420 240 0 1 {name=l214 lab=VSS}
N 1420 190 1420 210 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MIN1[0] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l215 lab=EN}
C {lab_pin.sym} 1420 320 0 1 {name=l216 lab=VSS}
N 1420 270 1420 290 {}
C {lab_pin.sym} 1420 -270 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1420 350 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1420 -120 0 1 {name=l219 lab=upper}
C {lab_pin.sym} 1420 40 0 1 {name=l220 lab=schmitt}
C {lab_pin.sym} 1420 200 0 1 {name=l221 lab=lower}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -80 0 0 {name=MFP[1] L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=l222 lab=schmitt}
C {lab_pin.sym} 1660 -80 0 1 {name=l223 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MFP[0] L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 0 0 0 {name=l224 lab=schmitt}
C {lab_pin.sym} 1660 0 0 1 {name=l225 lab=VDD}
N 1660 -50 1660 -30 {}
C {lab_pin.sym} 1660 -110 0 1 {name=l226 lab=upper}
C {lab_pin.sym} 1660 30 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 160 0 0 {name=MFN[1] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 160 0 0 {name=l228 lab=schmitt}
C {lab_pin.sym} 1660 160 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 240 0 0 {name=MFN[0] L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 240 0 0 {name=l230 lab=schmitt}
C {lab_pin.sym} 1660 240 0 1 {name=l231 lab=VSS}
N 1660 190 1660 210 {}
C {lab_pin.sym} 1660 130 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 1660 270 0 1 {name=l233 lab=lower}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=MBP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 80 0 0 {name=MBN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 1900 0 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1900 80 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1900 110 0 1 {name=l237 lab=VSS}
N 1900 30 1900 50 {}
N 1860 0 1860 80 {}
C {lab_pin.sym} 1860 40 0 0 {name=l238 lab=schmitt}
C {lab_pin.sym} 1900 40 0 1 {name=l239 lab=ENI}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MPV L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 80 0 0 {name=MNV L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 2100 0 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 2100 80 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 2100 110 0 1 {name=l243 lab=VSS}
N 2100 30 2100 50 {}
N 2060 0 2060 80 {}
C {lab_pin.sym} 2060 40 0 0 {name=l244 lab=ENI}
C {lab_pin.sym} 2100 40 0 1 {name=l245 lab=ENB}
