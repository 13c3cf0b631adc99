osaline model bench, Verilog-A model
.include model.param
.model osaline_fit osaline i0={osaline_i0} temp_exponent={osaline_temp_exponent}
+ line_slope={osaline_line_slope} headroom_knee={osaline_headroom_knee}
+ headroom_softness={osaline_headroom_softness} vref_offset={osaline_vref_offset}
+ quiescent_current={osaline_quiescent_current} second_ratio={osaline_second_ratio}
+ enable_rising={osaline_enable_rising} enable_falling={osaline_enable_falling}
+ white_noise_density={osaline_white_noise_density}
+ flicker_noise_density={osaline_flicker_noise_density}
+ flicker_exponent={osaline_flicker_exponent}
+ clock_current={osaline_clock_current} clock_temp_exponent={osaline_clock_temp_exponent}
+ clock_line_slope={osaline_clock_line_slope} clock_dropout={osaline_clock_dropout}
+ clock_dropout_softness={osaline_clock_dropout_softness}

ndut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline_fit
vdd vdd 0 dc $LEVEL ac 1
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
vclkpin clkpin 0 $PIN_LOW
rclkpin clkpin iclk 1T
ren en vdd 10k
venable enable 0 pwl($ENABLE)
renable en enable 1T
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k
btemp temp 0 v = temper
* the load current, sensed by a noiseless 1e9 V/A source as in the noise bench
hsense sense 0 vload 1e9

.control
pre_osdi osaline.osdi
set num_threads=1
set wr_singlescale

* noise at the corner's supply and temperature, before any save, which would
* leave the noise analysis nothing to write
option temp=$CELSIUS
noise v(sense) vdd dec 10 0.1 100k 1
setplot noise1
wrdata model_noise.dat onoise_spectrum

save v(vdd) i(vdd) i(vload) i(vload2) v(vref) v(temp) v(en) i(vclkload) v(iclk) i(vclkpin)
foreach celsius $TEMPERATURES
  option temp=$celsius
  dc vdd $SWEEP
  let iout = -i(vload)
  let iout2 = -i(vload2)
  let supply_current = -i(vdd)
  let clock_current = i(vclkload)
  wrdata model_{$celsius}.dat v(vdd) iout supply_current v(vref) v(temp) iout2 clock_current
end

* ICLK's pin swept to VDD at the corner's supply and temperature
option temp=$CELSIUS
alter rclkload 1T
alter rclkpin 10k
dc vclkpin $PIN_SWEEP
let clock_current = i(vclkpin)
wrdata model_clock_pin.dat v(vdd) v(iclk) clock_current v(temp)
alter rclkpin 1T
alter rclkload 10k

* EN raised slowly and lowered again at the corner's supply and temperature;
* steps of 1 us, because the input state regenerates within microseconds and
* longer steps let it linger past its threshold
option temp=$CELSIUS
alter ren 1T
alter renable 10k
tran 1u $ENABLE_STOP
let iout = -i(vload)
wrdata model_enable.dat v(vdd) v(en) iout v(temp)
.endc
.end
