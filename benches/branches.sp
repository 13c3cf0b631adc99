osaline branch current bench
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
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

* device probes inside core hold on the schematic alone, because extraction
* renumbers the devices, so this bench runs with --schematic
.control
set num_threads=1
option method=gear

save v(vdd) i(vdd) i(vload)
save @m.xdut.xcore.xmpmc.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xmp1c.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xmp4c.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xmpoc.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5u 12m
let supply = -i(vdd)
let master = @m.xdut.xcore.xmpmc.msky130_fd_pr__pfet_01v8_lvt[id]
let scm = @m.xdut.xcore.xmp1c.msky130_fd_pr__pfet_01v8_lvt[id]
let m4 = @m.xdut.xcore.xmp4c.msky130_fd_pr__pfet_01v8_lvt[id]
let copy = @m.xdut.xcore.xmpoc.msky130_fd_pr__pfet_01v8_lvt[id]
* the two bias branches are instance arrays, and ngspice cannot probe a
* bracketed device name, so their sum is taken from the supply current
let bias = supply - master - scm - m4 - copy

meas tran master_1v2 avg master from=5m to=6m
meas tran scm_1v2 avg scm from=5m to=6m
meas tran m4_1v2 avg m4 from=5m to=6m
meas tran copy_1v2 avg copy from=5m to=6m
meas tran bias_1v2 avg bias from=5m to=6m
meas tran master_1v8 avg master from=11m to=12m
meas tran scm_1v8 avg scm from=11m to=12m
meas tran m4_1v8 avg m4 from=11m to=12m
meas tran copy_1v8 avg copy from=11m to=12m
meas tran bias_1v8 avg bias from=11m to=12m
let master_1v2_na = master_1v2*1e9
let scm_1v2_na = scm_1v2*1e9
let m4_1v2_na = m4_1v2*1e9
let copy_1v2_na = copy_1v2*1e9
let bias_1v2_na = bias_1v2*1e9
let master_1v8_na = master_1v8*1e9
let scm_1v8_na = scm_1v8*1e9
let m4_1v8_na = m4_1v8*1e9
let copy_1v8_na = copy_1v8*1e9
let bias_1v8_na = bias_1v8*1e9
print master_1v2_na scm_1v2_na m4_1v2_na copy_1v2_na bias_1v2_na
print master_1v8_na scm_1v8_na m4_1v8_na copy_1v8_na bias_1v8_na
.endc
.end
