osaline trim mirror ratio bench
* trim_mirror is the only cell of its configuration, so the schematic core and
* start-up come in here
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/startup.spice
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en osaline

vdd vdd 0 pwl(0 0 10u {vdd})
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
ren en vdd 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10

* trim drivers from the bench supply
.subckt trim_driver in out vdd
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

* 0111 until 3.6 ms, 0000 until 4.2 ms, then 1111
vhigh high 0 pwl(0 0 4.2m 0 4.201m {vdd})
vlow low 0 pwl(0 0 10u {vdd} 3.6m {vdd} 3.601m 0 4.2m 0 4.201m {vdd})
xd3 high d3 vdd trim_driver
xd2 low d2 vdd trim_driver
xd1 low d1 vdd trim_driver
xd0 low d0 vdd trim_driver
rt3 d3 trim3 10k
rt2 d2 trim2 10k
rt1 d1 trim1 10k
rt0 d0 trim0 10k

.control
set num_threads=1
* the trapezoidal rule rings on the IOUT node, so gear integration is used
option method=gear

save i(vload) i(vload2)
tran 5u 4.8m

* each code's last 0.2 ms, the first from 3.4 ms, well after the loop has settled
meas tran iout_0111 avg i(vload) from=3.4m to=3.6m
meas tran iout2_0111 avg i(vload2) from=3.4m to=3.6m
meas tran iout_0000 avg i(vload) from=4.0m to=4.2m
meas tran iout2_0000 avg i(vload2) from=4.0m to=4.2m
meas tran iout_1111 avg i(vload) from=4.6m to=4.8m
meas tran iout2_1111 avg i(vload2) from=4.6m to=4.8m

let iout_0000_na = -iout_0000*1e9
let iout_0111_na = -iout_0111*1e9
let iout_1111_na = -iout_1111*1e9
let iout2_0000_na = -iout2_0000*1e9
let iout2_0111_na = -iout2_0111*1e9
let iout2_1111_na = -iout2_1111*1e9
let errors = vector(3)
let errors[0] = 100*abs(iout2_0000/iout_0000 - 1)
let errors[1] = 100*abs(iout2_0111/iout_0111 - 1)
let errors[2] = 100*abs(iout2_1111/iout_1111 - 1)
let iout2_ratio_error_pct = vecmax(errors)
print iout_0000_na
print iout2_0000_na
print iout_0111_na
print iout2_0111_na
print iout_1111_na
print iout2_1111_na
print iout2_ratio_error_pct
.endc
.end
