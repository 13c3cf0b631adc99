osaline power bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

vdd vdd 0 pwl(0 0 10u {vdd})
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
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear

save v(vdd) i(vdd) i(vload)
tran 5u 5m
let power = -v(vdd) * i(vdd)
meas tran power_w avg power from=4m to=5m
meas tran load_a avg i(vload) from=4m to=5m
let supply_nw = power_w * 1e9
let iout_na = -load_a * 1e9
print supply_nw
print iout_na
.endc
.end
