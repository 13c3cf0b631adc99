osaline clock line bench
.include $ROOT/spice/osaline.spice
.include $ROOT/benches/timing_element.spi

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

* 1.2 V from a 10 us ramp, then 1.8 V from a 0.1 ms step; each plateau ends
* on a whole number of clock periods after the first release
.param settle=0.6m period=40u edge=100n low_end=0.8m high_end=1.6m
vdd vdd 0 pwl(0 0 10u 1.2 {low_end} 1.2 {low_end + 0.1m} 1.8 {high_end} 1.8)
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

* ICLK charges the timing element through a 0 V source that reads it
vclksense iclk clk 0
xtiming clk reset timing_element

* reset held while the loop settles, then 2 us of reset every 40 us; a phase
* starts where the falling drive crosses half its swing
vreset reset 0 pulse({vdd} 0 {settle} {edge} {edge} {period - 2u - 2*edge} {period})

.control
set num_threads=1
set wr_singlescale
option method=gear

save v(vdd) v(reset) v(clk) v(vref) i(vclksense)
tran 0.5u 1.6m
wrdata clock_line.dat v(vdd) v(reset) v(clk) v(vref) i(vclksense)
.endc
.end
