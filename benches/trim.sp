osaline trim bench
* the trim mirror's own configuration lists it alone, so the other cells come
* in here; where a cell is listed, signoff drops its copy
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/startup.spice
.include $ROOT/build/netlist/clock_source.spice
.include $ROOT/spice/osaline.spice
.include $ROOT/benches/fixture.spi

.param tstart=3m tcode=0.3m

vdd vdd 0 pwl(0 0 10u {vdd})
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
ren en vdd 10k

* trim drivers from the bench supply
.subckt trim_driver in out vdd
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

* start at 0111, then codes 0000 to 1111 from tstart, one per tcode
vc3 c3 0 pulse(0 {vdd} {tstart+8*tcode} 1u 1u 1 2)
vc2 c2 0 pulse({vdd} 0 {tstart} 1u 1u {4*tcode-1u} {8*tcode})
vc1 c1 0 pulse({vdd} 0 {tstart} 1u 1u {2*tcode-1u} {4*tcode})
vc0 c0 0 pulse({vdd} 0 {tstart} 1u 1u {tcode-1u} {2*tcode})
xd3 c3 d3 vdd trim_driver
xd2 c2 d2 vdd trim_driver
xd1 c1 d1 vdd trim_driver
xd0 c0 d0 vdd trim_driver
rt3 d3 trim3 10k
rt2 d2 trim2 10k
rt1 d1 trim1 10k
rt0 d0 trim0 10k

.control
set num_threads=1
* the trapezoidal rule rings on the IOUT node, and i(vload) then swings by
* several nA from one step to the next, so gear integration is used
option method=gear

save v(vdd) i(vload) i(vload2) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5u 7.8m
let iout_na = -i(vload)*1e9
let iout2_na = -i(vload2)*1e9
set wr_singlescale
wrdata trim_sweep.dat v(vdd) iout_na v(trim3) v(trim2) v(trim1) v(trim0) iout2_na
.endc
.end
