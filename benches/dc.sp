osaline dc bench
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
* the trapezoidal rule rings on the IOUT node, so gear integration is used
option method=gear
tran 5u 10m
meas tran iout avg i(vload) from=9m to=10m
meas tran iout2 avg i(vload2) from=9m to=10m
meas tran iclk avg i(vclkload) from=9m to=10m
meas tran vref avg v(vref) from=9m to=10m
meas tran isup avg i(vdd) from=9m to=10m
meas tran vsup avg v(vdd) from=9m to=10m
let iout_na = -iout*1e9
let iout2_na = -iout2*1e9
let iclk_na = iclk*1e9
let vref_mv = vref*1e3
let supply_nw = -isup*vsup*1e9
print iout_na
print iout2_na
print iclk_na
print vref_mv
print supply_nw
.endc
.end
