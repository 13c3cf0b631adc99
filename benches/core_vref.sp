osaline core vref bench
* core is the only cell of its configuration, so the schematic start-up, trim
* mirror and clock source come in here
.include $ROOT/build/netlist/startup.spice
.include $ROOT/build/netlist/trim_mirror.spice
.include $ROOT/build/netlist/clock_source.spice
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
btemp temp 0 v = temper

.control
set num_threads=1
set wr_singlescale
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear

save v(vdd) v(vref) v(temp) i(vload)
tran 5u 8m
let iout = -i(vload)
wrdata core_vref.dat v(vdd) v(vref) v(temp) iout
.endc
.end
