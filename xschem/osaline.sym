v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path osaline.sym]]/../spice/osaline.spice])"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=IOUT dir=out}
L 4 120 -20 140 -20 {}
T {IOUT} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VREF dir=out}
L 4 120 20 140 20 {}
T {VREF} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TRIM3 dir=in}
L 4 -140 -40 -120 -40 {}
T {TRIM3} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TRIM2 dir=in}
L 4 -140 -20 -120 -20 {}
T {TRIM2} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM1 dir=in}
L 4 -140 0 -120 0 {}
T {TRIM1} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM0 dir=in}
L 4 -140 20 -120 20 {}
T {TRIM0} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=IOUT2 dir=out}
L 4 120 -60 140 -60 {}
T {IOUT2} 115 -66 0 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=EN dir=in}
L 4 -140 60 -120 60 {}
T {EN} -115 54 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=ICLK dir=out}
L 4 120 60 140 60 {}
T {ICLK} 115 54 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.4 0.4 {}
T {5 nA reference} -40 15 0 0 0.2 0.2 {}
T {@name} 125 -95 0 0 0.25 0.25 {}
