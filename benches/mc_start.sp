osaline start-up and spread bench
.include $ROOT/spice/osaline.spice
.include $ROOT/benches/fixture.spi

vdd vdd 0 pwl(0 0 10m {vdd})
vload load 0 0.9
rload load iout 10k
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

.control
set num_threads=1
* the trapezoidal rule rings on the IOUT node, so gear integration is used
option method=gear
save i(vload)

* the sample as drawn
tran 10u 14m
meas tran sample avg i(vload) from=13m to=14m
* held in a variable, because the next tran opens a new plot
let sample_na = -sample*1e9
set sample_na = "$&sample_na"

* the same circuit without mismatch
alterparam mc_mm_switch=0
reset
tran 10u 14m
meas tran nominal avg i(vload) from=13m to=14m

let iout_na = $sample_na
let nominal_na = -nominal*1e9
let started = (iout_na ge 1) and (iout_na ge 0.5*nominal_na)
let within_25pct = abs(iout_na/nominal_na - 1) le 0.25
print iout_na
print nominal_na
print started
print within_25pct
.endc
.end
