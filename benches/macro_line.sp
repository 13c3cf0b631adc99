osaline macro line bench
* osaline comes from the macro's extraction, so nothing is included here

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
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

.control
set num_threads=1
set wr_singlescale
option method=gear
save v(vdd) i(vload) i(vload2)

* code 0111
tran 5u 12m
let iout = -i(vload)
let iout2 = -i(vload2)
wrdata macro_line.dat v(vdd) iout iout2
.endc
.end
