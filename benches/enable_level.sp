osaline enable level bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

* EN swept up over 50 ms and back down over 50 ms, as from a supervisor
vdd vdd 0 pwl(0 0 10u {vdd})
ven drive 0 pwl(0 0 1m 0 51m {vdd} 101m 0 102m 0)
ren en drive 10k
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 vdd 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

* the default gmin adds about 13 pA of false leakage at IOUT, near the 10 pA
* that counts as off, so it is lowered to 1e-15
.option method=gear abstol=1e-15 gmin=1e-15

.control
set num_threads=1
set wr_singlescale

save v(vdd) v(en) v(xdut.eni) i(vdd) i(vload) i(vload2)
tran 10u 102m 0 0.1m
let iout = -i(vload)
let iout2 = -i(vload2)
let supply = -i(vdd)
wrdata enable_level.dat v(vdd) v(en) v(xdut.eni) iout iout2 supply
.endc
.end
