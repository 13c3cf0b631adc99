osaline compliance bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

vdd vdd 0 pwl(0 0 10u {vdd})
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

* load at 0.9 V while the loop starts, then 0.05 V to 1.8 V in 50 mV steps,
* where levels above the supply sit at the supply
.param start=1m hold=0.3m edge=10u
vload load 0 pwl(0 0.9
+ {start} 0.9 {start+edge} 0.05
+ {start+1*hold} 0.05 {start+1*hold+edge} 0.10
+ {start+2*hold} 0.10 {start+2*hold+edge} 0.15
+ {start+3*hold} 0.15 {start+3*hold+edge} 0.20
+ {start+4*hold} 0.20 {start+4*hold+edge} 0.25
+ {start+5*hold} 0.25 {start+5*hold+edge} 0.30
+ {start+6*hold} 0.30 {start+6*hold+edge} 0.35
+ {start+7*hold} 0.35 {start+7*hold+edge} 0.40
+ {start+8*hold} 0.40 {start+8*hold+edge} 0.45
+ {start+9*hold} 0.45 {start+9*hold+edge} 0.50
+ {start+10*hold} 0.50 {start+10*hold+edge} 0.55
+ {start+11*hold} 0.55 {start+11*hold+edge} 0.60
+ {start+12*hold} 0.60 {start+12*hold+edge} 0.65
+ {start+13*hold} 0.65 {start+13*hold+edge} 0.70
+ {start+14*hold} 0.70 {start+14*hold+edge} 0.75
+ {start+15*hold} 0.75 {start+15*hold+edge} 0.80
+ {start+16*hold} 0.80 {start+16*hold+edge} 0.85
+ {start+17*hold} 0.85 {start+17*hold+edge} 0.90
+ {start+18*hold} 0.90 {start+18*hold+edge} 0.95
+ {start+19*hold} 0.95 {start+19*hold+edge} 1.00
+ {start+20*hold} 1.00 {start+20*hold+edge} 1.05
+ {start+21*hold} 1.05 {start+21*hold+edge} 1.10
+ {start+22*hold} 1.10 {start+22*hold+edge} 1.15
+ {start+23*hold} 1.15 {start+23*hold+edge} {min(1.20, vdd)}
+ {start+24*hold} {min(1.20, vdd)} {start+24*hold+edge} {min(1.25, vdd)}
+ {start+25*hold} {min(1.25, vdd)} {start+25*hold+edge} {min(1.30, vdd)}
+ {start+26*hold} {min(1.30, vdd)} {start+26*hold+edge} {min(1.35, vdd)}
+ {start+27*hold} {min(1.35, vdd)} {start+27*hold+edge} {min(1.40, vdd)}
+ {start+28*hold} {min(1.40, vdd)} {start+28*hold+edge} {min(1.45, vdd)}
+ {start+29*hold} {min(1.45, vdd)} {start+29*hold+edge} {min(1.50, vdd)}
+ {start+30*hold} {min(1.50, vdd)} {start+30*hold+edge} {min(1.55, vdd)}
+ {start+31*hold} {min(1.55, vdd)} {start+31*hold+edge} {min(1.60, vdd)}
+ {start+32*hold} {min(1.60, vdd)} {start+32*hold+edge} {min(1.65, vdd)}
+ {start+33*hold} {min(1.65, vdd)} {start+33*hold+edge} {min(1.70, vdd)}
+ {start+34*hold} {min(1.70, vdd)} {start+34*hold+edge} {min(1.75, vdd)}
+ {start+35*hold} {min(1.75, vdd)} {start+35*hold+edge} {min(1.80, vdd)})
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
ren en vdd 10k

.control
set num_threads=1
set wr_singlescale
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear

save v(vdd) v(load) v(iout) i(vload)
tran 5u 11.8m
let isink = -i(vload)
wrdata compliance_run.dat v(vdd) v(load) v(iout) isink
.endc
.end
