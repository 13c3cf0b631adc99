osaline enable bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

* 10 us ramp, collapse at 180 ms, 100 ms ramp back from 181 ms
vdd vdd 0 pwl(0 0 10u {vdd} 180m {vdd} 180.01m 0 181m 0 281m {vdd})

* held low through the first ramp, ten 1 ms lows from 24 ms, 100 ms low from
* 74 ms, held low through the collapse and slow ramp, then a 10 ms rise at 307 ms
ven drive 0 pwl(0 0 20m 0 20.001m {vdd}
+ 24m {vdd} 24.001m 0 25m 0 25.001m {vdd} 29m {vdd} 29.001m 0 30m 0 30.001m {vdd}
+ 34m {vdd} 34.001m 0 35m 0 35.001m {vdd} 39m {vdd} 39.001m 0 40m 0 40.001m {vdd}
+ 44m {vdd} 44.001m 0 45m 0 45.001m {vdd} 49m {vdd} 49.001m 0 50m 0 50.001m {vdd}
+ 54m {vdd} 54.001m 0 55m 0 55.001m {vdd} 59m {vdd} 59.001m 0 60m 0 60.001m {vdd}
+ 64m {vdd} 64.001m 0 65m 0 65.001m {vdd} 69m {vdd} 69.001m 0 70m 0 70.001m {vdd}
+ 74m {vdd} 74.001m 0 174m 0 174.001m {vdd}
+ 179m {vdd} 179.001m 0 301m 0 301.001m {vdd}
+ 305m {vdd} 305.001m 0 307m 0 317m {vdd})
ren en drive 10k
rtie en vdd 1T

vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

* gear, because the trapezoidal rule rings on IOUT; abstol, because the default
* one crawls through the first millivolts of the 100 ms ramp. The default gmin
* puts 1 pS across every junction, which adds about 13 pA of false leakage at
* IOUT, more than the off-state limit, so it is lowered to 1e-15.
.option method=gear abstol=1e-15 gmin=1e-15

.control
set num_threads=1
set wr_singlescale

* EN tied high through 10k, as in every other bench
alter ren 1T
alter rtie 10k
save v(vdd) i(vdd) i(vload) i(vclkload)
tran 10u 5m
let iout = -i(vload)
let supply = -i(vdd)
let iclk = i(vclkload)
wrdata enable_tied.dat v(vdd) iout supply iclk

* EN driven from its own source
alter ren 10k
alter rtie 1T
save v(vdd) v(en) i(vdd) i(vload) i(vload2) i(vclkload)
tran 10u 322m 0 0.5m
let iout = -i(vload)
let iout2 = -i(vload2)
let supply = -i(vdd)
let iclk = i(vclkload)
wrdata enable.dat v(vdd) v(en) iout iout2 supply iclk
.endc
.end
