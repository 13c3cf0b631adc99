osaline enable level bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en osaline

vdd vdd 0 pwl(0 0 10u {vdd})
ven drive 0 pwl(0 0 1m 0 51m {vdd} 101m 0 102m 0)
ren en drive 10k
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

.option method=gear abstol=1e-15 gmin=1e-15

.control
set num_threads=1

* EN swept up over 50 ms and back down over 50 ms
save v(en) i(vdd) i(vload)
tran 10u 102m 0 0.1m
let iout = -i(vload)
let supply = -i(vdd)
meas tran iout_top find iout at=51m
let half = iout_top / 2
meas tran en_on_v find v(en) when iout=$&half rise=1
meas tran en_off_v find v(en) when iout=$&half fall=1
meas tran supply_peak max supply from=1m to=101m
let near_peak = 0.999 * supply_peak
meas tran peak_time when supply=$&near_peak rise=1 from=1m to=101m
meas tran en_at_peak_v find v(en) at=$&peak_time
let iout_top_na = iout_top * 1e9
let supply_peak_na = supply_peak * 1e9
print iout_top_na
print supply_peak_na
.endc
.end
