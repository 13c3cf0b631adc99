osaline line bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

vdd vdd 0 pwl(0 0 10u 1.2 6m 1.2 6.1m 1.8 12m 1.8)
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
ren en vdd 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt3high trim3 vdd 1T
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k
btemp temp 0 v = temper

.control
set num_threads=1
set wr_singlescale
* gear integration, because the trapezoidal rule rings on the IOUT node and
* i(vload) then alternates by tens of percent from one step to the next
option method=gear

save v(vdd) i(vload) i(vload2) v(vref) v(temp) v(xdut.xcore.am) v(xdut.pg) v(xdut.xcore.d3) v(xdut.pcas)

* code 0111
tran 5u 12m
let iout2 = -i(vload2)
wrdata line_iout2_0111.dat v(vdd) iout2
let iout = -i(vload)
wrdata line_0111.dat v(vdd) iout v(vref) v(temp) v(xdut.xcore.am) v(xdut.pg) v(xdut.xcore.d3) v(xdut.pcas)

* code 1111, TRIM3 high from the swept supply
alter rt3 1T
alter rt3high 10k
tran 5u 12m
let iout = -i(vload)
wrdata line_1111.dat v(vdd) iout v(vref) v(temp)
.endc
.end
