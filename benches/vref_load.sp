osaline VREF load bench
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
cvref vref 0 1p
* dc current drawn from VREF, as a leaky load would
ivref vref 0 {drawn}
.param drawn=0
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

.control
set num_threads=1
* the trapezoidal rule rings on the IOUT node, so gear integration is used
option method=gear
foreach picoamps 0 10 50
  alterparam drawn = {$picoamps}e-12
  reset
  * reset drops options set in this block, so gear is chosen again
  option method=gear
  tran 5u 10m
  meas tran iout avg i(vload) from=9m to=10m
  meas tran vref avg v(vref) from=9m to=10m
  meas tran ripple pp i(vload) from=9m to=10m
  let iout_{$picoamps}pa_na = -iout*1e9
  let vref_{$picoamps}pa_mv = vref*1e3
  let ripple_{$picoamps}pa_pct = 100*ripple/abs(iout)
  print iout_{$picoamps}pa_na vref_{$picoamps}pa_mv ripple_{$picoamps}pa_pct
end
* each tran opens a plot of its own, tran1 to tran3
let change_per_10pa_pct = 100*(tran2.iout_10pa_na/tran1.iout_0pa_na - 1)
print change_per_10pa_pct
.endc
.end
