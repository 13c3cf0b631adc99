osaline model bench, transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/osaline.spice
.include $ROOT/benches/fixture.spi

vdd vdd 0 pwl($SUPPLY)
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
* the pin's own ramp, joined only for the compliance run
vclkpin clkpin 0 pwl(0 $PIN_LOW $HOLD $PIN_LOW $PIN_STOP $PIN_LOW)
rclkpin clkpin iclk 1T
ren en vdd 10k
* EN's own driver, joined only for the enable run
venable enable 0 pwl($ENABLE)
renable en enable 1T
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k
btemp temp 0 v = temper

.control
set num_threads=1
set wr_singlescale
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear
save v(vdd) i(vdd) i(vload) i(vload2) v(vref) v(temp) v(en) i(vclkload) v(iclk) i(vclkpin)

* supply staircase at the corner's temperature
tran 5u $STOP
let iout = -i(vload)
let iout2 = -i(vload2)
let supply_current = -i(vdd)
let clock_current = i(vclkload)
wrdata staircase.dat v(vdd) iout supply_current v(vref) v(temp) iout2 clock_current

* the staircase opens with a hold at the corner's supply, so these runs stop there
foreach celsius $TEMPERATURES
  option temp=$celsius
  tran 5u $HOLD
  let iout = -i(vload)
  let clock_current = i(vclkload)
  wrdata temperature_{$celsius}.dat v(vdd) iout v(temp) clock_current
end

* ICLK's pin raised slowly to VDD at the corner's supply and temperature
option temp=$CELSIUS
alter @vdd[pwl] = [ 0 0 10u $LEVEL ]
alter @vclkpin[pwl] = [ 0 $PIN_LOW $HOLD $PIN_LOW $PIN_STOP $LEVEL ]
alter rclkload 1T
alter rclkpin 10k
tran 5u $PIN_STOP
let clock_current = i(vclkpin)
wrdata clock_pin.dat v(vdd) v(iclk) clock_current v(temp)
alter rclkpin 1T
alter rclkload 10k
alter @vclkpin[pwl] = [ 0 $PIN_LOW $HOLD $PIN_LOW $PIN_STOP $PIN_LOW ]

* EN raised slowly and lowered again at the corner's supply and temperature
alter ren 1T
alter renable 10k
tran 5u $ENABLE_STOP
let iout = -i(vload)
wrdata enable.dat v(vdd) v(en) iout v(temp)
.endc
.end
