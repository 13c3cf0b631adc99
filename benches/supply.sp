osaline supply bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

* the supply is stepped down from a running loop, because the figure is the
* lowest supply that a running reference holds and the loop need not start
* from zero there
.param start=1m hold=0.5m edge=10u
vdd vdd 0 pwl(0 0 10u 1.8
+ {start} 1.80 {start+edge} 1.75
+ {start+1*hold} 1.75 {start+1*hold+edge} 1.70
+ {start+2*hold} 1.70 {start+2*hold+edge} 1.65
+ {start+3*hold} 1.65 {start+3*hold+edge} 1.60
+ {start+4*hold} 1.60 {start+4*hold+edge} 1.55
+ {start+5*hold} 1.55 {start+5*hold+edge} 1.50
+ {start+6*hold} 1.50 {start+6*hold+edge} 1.45
+ {start+7*hold} 1.45 {start+7*hold+edge} 1.40
+ {start+8*hold} 1.40 {start+8*hold+edge} 1.35
+ {start+9*hold} 1.35 {start+9*hold+edge} 1.30
+ {start+10*hold} 1.30 {start+10*hold+edge} 1.25
+ {start+11*hold} 1.25 {start+11*hold+edge} 1.20
+ {start+12*hold} 1.20 {start+12*hold+edge} 1.15
+ {start+13*hold} 1.15 {start+13*hold+edge} 1.10
+ {start+14*hold} 1.10 {start+14*hold+edge} 1.05
+ {start+15*hold} 1.05 {start+15*hold+edge} 1.00
+ {start+16*hold} 1.00 {start+16*hold+edge} 0.95
+ {start+17*hold} 0.95 {start+17*hold+edge} 0.90
+ {start+18*hold} 0.90 {start+18*hold+edge} 0.85
+ {start+19*hold} 0.85 {start+19*hold+edge} 0.80
+ {start+20*hold} 0.80 {start+20*hold+edge} 0.75
+ {start+21*hold} 0.75 {start+21*hold+edge} 0.70
+ {start+22*hold} 0.70 {start+22*hold+edge} 0.65
+ {start+23*hold} 0.65 {start+23*hold+edge} 0.60)
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
ren en vdd 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

.control
set num_threads=1
set wr_singlescale
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear

save v(vdd) i(vload) v(vref)
tran 5u 13m
let iout = -i(vload)
wrdata supply_run.dat v(vdd) iout v(vref)
.endc
.end
