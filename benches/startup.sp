osaline start-up bench
.include $ROOT/spice/osaline.spice

xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

* held starts the supply at {vdd}, and pg_high starts PG at VDD
.param held=0 pg_high=0 trise=10u tdrop=1 tback=20m
vdd vdd 0 pwl(0 {vdd*held} {trise} {vdd} {tdrop} {vdd} {tdrop+10u} 0.4 {tdrop+1.01m} 0.4 {tdrop+1.01m+tback} {vdd})
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
ren en vdd 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k

* these hold every run, and are harmless while the supply starts from 0 V
.ic v(xdut.pg)={vdd*pg_high} v(xdut.pcas)={vdd*held} v(xdut.ncas)=0 v(xdut.g4)=0

* the trapezoidal rule rings on IOUT (10k, 30 fF) and makes i(vload) alternate from
* step to step, so gear is used. With the default abstol the 100 ms ramp crawls
* through its first millivolts in 0.1 us steps.
.option method=gear abstol=1e-15

.control
set num_threads=1

* steady state after a 10 us ramp; an injector that fires again shows as a
* peak of the supply current
save i(vload) i(vdd)
tran 10u 20m
let iout = -i(vload)
let drawn = -i(vdd)
meas tran steady avg iout from=19m to=20m
set steady = $&steady
meas tran supply_mean avg drawn from=10m to=20m
meas tran supply_max max drawn from=10m to=20m
let supply_rise = supply_max - supply_mean
set supply_mean = $&supply_mean
set supply_rise = $&supply_rise

* 100 ms ramp
alterparam trise=100m
reset
save i(vload)
tran 100u 120m
let iout = -i(vload)
meas tran ramp avg iout from=119m to=120m
set ramp = $&ramp

* collapse to 0.4 V for 1 ms at 10 ms, 20 ms ramp back
alterparam trise=10u
alterparam tdrop=10m
reset
save i(vload)
tran 20u 51.01m
let iout = -i(vload)
meas tran collapse avg iout from=50.01m to=51.01m
set collapse = $&collapse

* rail state: PG at VSS, PCAS at VDD, NCAS at VSS
alterparam tdrop=1
alterparam held=1
reset
save i(vload) v(xdut.pcas) v(xdut.ncas) v(xdut.g4)
tran 10u 20m
let iout = -i(vload)
meas tran rail avg iout from=19m to=20m
set rail = $&rail
meas tran rail_pcas_start find v(xdut.pcas) at=0
set rail_pcas_start = $&rail_pcas_start
meas tran rail_ncas_start find v(xdut.ncas) at=0
set rail_ncas_start = $&rail_ncas_start
meas tran rail_pcas avg v(xdut.pcas) from=19m to=20m
set rail_pcas = $&rail_pcas
meas tran rail_ncas avg v(xdut.ncas) from=19m to=20m
set rail_ncas = $&rail_ncas
meas tran rail_g4 avg v(xdut.g4) from=19m to=20m
set rail_g4 = $&rail_g4

* at rest: full supply, PG and PCAS at VDD, NCAS and G4 at VSS, and the
* injector gate at its own DC value, so no supply edge helps the start
alterparam pg_high=1
reset
save i(vload)
tran 10u 50m
let iout = -i(vload)
meas tran rest avg iout from=49m to=50m
set rest = $&rest

* a run has started when its IOUT is 0.5 to 1.5 times the first run's, and that one is above 1 nA
let iout_na = $steady*1e9
let iout_ramp_na = $ramp*1e9
let iout_collapse_na = $collapse*1e9
let iout_rail_na = $rail*1e9
let iout_rest_na = $rest*1e9
let started_ramp = $ramp ge 0.5*$steady and $ramp le 1.5*$steady and $steady gt 1n
let started_collapse = $collapse ge 0.5*$steady and $collapse le 1.5*$steady and $steady gt 1n
let started_rail = $rail ge 0.5*$steady and $rail le 1.5*$steady and $steady gt 1n
let started_rest = $rest ge 0.5*$steady and $rest le 1.5*$steady and $steady gt 1n
let supply_na = $supply_mean*1e9
let supply_peak_pa = $supply_rise*1e12
let rail_pcas_start_v = $rail_pcas_start
let rail_ncas_start_v = $rail_ncas_start
let rail_pcas_v = $rail_pcas
let rail_ncas_v = $rail_ncas
let rail_g4_v = $rail_g4
print iout_na
print started_ramp
print started_collapse
print started_rail
print started_rest
print iout_ramp_na
print iout_collapse_na
print iout_rail_na
print iout_rest_na
print supply_na
print supply_peak_pa
print rail_pcas_start_v
print rail_ncas_start_v
print rail_pcas_v
print rail_ncas_v
print rail_g4_v
.endc
.end
