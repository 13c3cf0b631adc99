osaline model bench, Verilog-A model
.include model.param
.model osaline_fit osaline i0={osaline_i0} temp_exponent={osaline_temp_exponent}
+ line_slope={osaline_line_slope} headroom_knee={osaline_headroom_knee}
+ headroom_softness={osaline_headroom_softness} vref_offset={osaline_vref_offset}
+ quiescent_current={osaline_quiescent_current}

ndut vdd 0 iout vref trim3 trim2 trim1 trim0 osaline_fit
vdd vdd 0 1.5
vload load 0 0.9
rload load iout 10k
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k
btemp temp 0 v = temper

.control
pre_osdi osaline.osdi
set num_threads=1
set wr_singlescale
save v(vdd) i(vdd) i(vload) v(vref) v(temp)
foreach celsius $TEMPERATURES
  option temp=$celsius
  dc vdd $SWEEP
  let iout = -i(vload)
  let supply_current = -i(vdd)
  wrdata model_{$celsius}.dat v(vdd) iout supply_current v(vref) v(temp)
end
.endc
.end
