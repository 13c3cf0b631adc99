osaline clock supply bench
.include $ROOT/spice/osaline.spice
.include $ROOT/benches/timing_element.spi

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

* 1.2 V from a 10 us ramp, then 0.1 V steps up to 1.8 V every 0.6 ms. Each
* plateau ends on a release of the reset, so its last phases lie whole inside it.
.param settle=0.6m period=40u edge=100n start=0.88m hold=0.6m step=10u
vdd vdd 0 pwl(0 0 10u 1.2
+ {start} 1.2 {start+step} 1.3
+ {start+1*hold} 1.3 {start+1*hold+step} 1.4
+ {start+2*hold} 1.4 {start+2*hold+step} 1.5
+ {start+3*hold} 1.5 {start+3*hold+step} 1.6
+ {start+4*hold} 1.6 {start+4*hold+step} 1.7
+ {start+5*hold} 1.7 {start+5*hold+step} 1.8
+ {start+6*hold} 1.8)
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

* reset held while the loop settles, then 2 us of reset every 40 us
vreset reset 0 pulse({vdd} 0 {settle} {edge} {edge} {period - 2u - 2*edge} {period})

.control
set num_threads=1
set wr_singlescale
option method=gear
* reltol=1e-4, because at the default a phase jumps by up to 0.1 % with the
* timestep, as much as a 0.1 V or 10 C step moves it
option reltol=1e-4

save v(vdd) v(reset) v(clk) v(vref) i(vclksense)
tran 0.5u 4.48m
wrdata clock_supply_run.dat v(vdd) v(reset) v(clk) v(vref) i(vclksense)
.endc
.end
