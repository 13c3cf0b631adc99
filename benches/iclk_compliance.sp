osaline ICLK compliance bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

vdd vdd 0 pwl(0 0 10u {vdd})
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
ren en vdd 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

* ICLK pin at 0.05 V while the loop starts, then 0 V and 0.1 V to 0.8 V
.param start=1m hold=0.1m edge=10u
vclkload clkload 0 pwl(0 0.05
+ {start} 0.05 {start+edge} 0
+ {start+1*hold} 0 {start+1*hold+edge} 0.1
+ {start+2*hold} 0.1 {start+2*hold+edge} 0.2
+ {start+3*hold} 0.2 {start+3*hold+edge} 0.3
+ {start+4*hold} 0.3 {start+4*hold+edge} 0.4
+ {start+5*hold} 0.4 {start+5*hold+edge} 0.5
+ {start+6*hold} 0.5 {start+6*hold+edge} 0.6
+ {start+7*hold} 0.6 {start+7*hold+edge} 0.7
+ {start+8*hold} 0.7 {start+8*hold+edge} 0.8)
rclkload clkload iclk 10k

.control
set num_threads=1
set wr_singlescale
option method=gear

save v(clkload) v(iclk) i(vclkload)
tran 2u 1.9m
wrdata iclk_compliance.dat v(clkload) v(iclk) i(vclkload)
.endc
.end
