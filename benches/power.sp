osaline power bench
.include $ROOT/spice/osaline.spice
.include $ROOT/benches/timing_element.spi

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

vdd vdd 0 pwl(0 0 10u {vdd})
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
ren en vdd 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

* ICLK into the running timing element, reset for 2 us every 40 us
vclk iclk clk 0
xtiming clk reset timing_element
vreset reset 0 pulse(0 {vdd} 0 100n 100n 1.8u 40u)

.control
set num_threads=1
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear

* 4 ms to 5 ms holds exactly 25 clock cycles
save v(vdd) i(vdd) i(vload) i(vclk) v(clk)
tran 5u 5m
let power = -v(vdd) * i(vdd)
let clock_power = v(vdd) * i(vclk)
meas tran power_w avg power from=4m to=5m
meas tran load_a avg i(vload) from=4m to=5m
meas tran clock_a avg i(vclk) from=4m to=5m
meas tran clock_w avg clock_power from=4m to=5m
meas tran clock_peak_v max v(clk) from=4m to=5m
let supply_nw = power_w * 1e9
let iout_na = -load_a * 1e9
print supply_nw
print iout_na

* the clock source draws only ICLK from VDDC, so its share is VDD times ICLK.
* The rest is the core, the trim copy and the start-up cell.
let iclk_na = clock_a * 1e9
let iclk_nw = clock_w * 1e9
let iclk_share_pct = 100 * clock_w / power_w
let rest_nw = (power_w - clock_w) * 1e9
let timing_peak_mv = clock_peak_v * 1e3
print iclk_na
print iclk_nw
print iclk_share_pct
print rest_nw
print timing_peak_mv
.endc
.end
