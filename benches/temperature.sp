osaline temperature bench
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
btemp temp 0 v = temper

* trim codes 0000 to 1111 counted up from 1 ms, 0.3 ms a code
.param start=1m step=0.3m edge=1u
vcode3 code3 0 pulse(0 {vdd} {start + 8*step} {edge} {edge} {8*step - edge} {16*step})
vcode2 code2 0 pulse(0 {vdd} {start + 4*step} {edge} {edge} {4*step - edge} {8*step})
vcode1 code1 0 pulse(0 {vdd} {start + 2*step} {edge} {edge} {2*step - edge} {4*step})
vcode0 code0 0 pulse(0 {vdd} {start + step} {edge} {edge} {step - edge} {2*step})
rt3 trim3 code3 10k
rt2 trim2 code2 10k
rt1 trim1 code1 10k
rt0 trim0 code0 10k

.control
set num_threads=1
set wr_singlescale
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear

save v(vdd) i(vload) v(temp) v(trim3) v(trim2) v(trim1) v(trim0) v(vref)
foreach celsius 0 10 20 27 30 40 50 60 70
  option temp=$celsius
  tran 5u 5.8m
  let iout = -i(vload)
  wrdata temperature_{$celsius}.dat v(vdd) iout v(temp) v(trim3) v(trim2) v(trim1) v(trim0)
  wrdata temperature_vref_{$celsius}.dat v(vref)
end
.endc
.end
