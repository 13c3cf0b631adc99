osaline start-up and spread bench
.include $ROOT/spice/osaline.spice
.include $ROOT/benches/fixture.spi

vdd vdd 0 pwl(0 0 10m {vdd})
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
ren en vdd 10k
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

.control
set num_threads=1
* the trapezoidal rule rings on the IOUT node, so gear integration is used
option method=gear
save i(vload) v(vref) i(vclkload)

* the sample as drawn
tran 10u 14m
meas tran sample avg i(vload) from=13m to=14m
meas tran sample_vref avg v(vref) from=13m to=14m
meas tran sample_iclk avg i(vclkload) from=13m to=14m
* held in variables, because the next tran opens a new plot
let sample_na = -sample*1e9
set sample_na = "$&sample_na"
let sample_mv = sample_vref*1e3
set sample_mv = "$&sample_mv"
let sample_iclk_na = sample_iclk*1e9
set sample_iclk_na = "$&sample_iclk_na"

* the same circuit without mismatch
alterparam mc_mm_switch=0
reset
* reset drops options set in this block, so gear is chosen again
option method=gear
tran 10u 14m
meas tran nominal avg i(vload) from=13m to=14m
meas tran nominal_iclk avg i(vclkload) from=13m to=14m

let iout_na = $sample_na
let vref_mv = $sample_mv
let nominal_na = -nominal*1e9
let started = (iout_na ge 1) and (iout_na ge 0.5*nominal_na)
let within_25pct = abs(iout_na/nominal_na - 1) le 0.25
print iout_na
print vref_mv
print nominal_na
print started
print within_25pct

let iclk_na = $sample_iclk_na
let nominal_iclk_na = nominal_iclk*1e9
let iclk_within_25pct = abs(iclk_na/nominal_iclk_na - 1) le 0.25
print iclk_na
print nominal_iclk_na
print iclk_within_25pct
.endc
.end
