osaline start-up cell bench
* the cell's own configuration lists startup alone, so the other cells come
* in here; where a cell is listed, signoff drops its copy
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/trim_mirror.spice
.include $ROOT/build/netlist/clock_source.spice
.include $ROOT/spice/osaline.spice

* the whole loop, run at 1.2 V and then at 1.8 V for its port voltages
xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

vdd vdd 0 pwl(0 0 10u 1.2 6m 1.2 6.1m 1.8 12m 1.8)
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

* the same cell alone, its ports on sources
xcell cvdd 0 cg4 cpg cpcas cen cvddc cenb ceni startup
vcvdd cvdd 0 0
vcvddc cvddc 0 0
vcg4 cg4 0 0
vcpg cpg 0 0
vcpcas cpcas 0 0
vcen cen 0 0

* the default gmin puts 1 pS across every junction, about 1 pA on PG, so it
* is lowered to 1e-15 to read the cell's own currents
.option method=gear gmin=1e-15

.control
set num_threads=1

save v(xdut.pg) v(xdut.g4) v(xdut.pcas) v(xdut.vddc) i(vload)
tran 5u 12m
meas tran iout_low avg i(vload) from=5m to=6m
meas tran pg_low avg v(xdut.pg) from=5m to=6m
meas tran g4_low avg v(xdut.g4) from=5m to=6m
meas tran pcas_low avg v(xdut.pcas) from=5m to=6m
meas tran vddc_low avg v(xdut.vddc) from=5m to=6m
meas tran iout_high avg i(vload) from=11m to=12m
meas tran pg_high avg v(xdut.pg) from=11m to=12m
meas tran g4_high avg v(xdut.g4) from=11m to=12m
meas tran pcas_high avg v(xdut.pcas) from=11m to=12m
meas tran vddc_high avg v(xdut.vddc) from=11m to=12m
set supply = ( 1.2 1.8 )
set iout = ( $&iout_low $&iout_high )
set pg = ( $&pg_low $&pg_high )
set g4 = ( $&g4_low $&g4_high )
set pcas = ( $&pcas_low $&pcas_high )
set vddc = ( $&vddc_low $&vddc_high )
save i(vcvdd) i(vcvddc) i(vcg4) i(vcpg) i(vcpcas)

* draw is current out of a port into the cell, so a hold device that pushes
* current into PG reads negative
foreach end 1 2
  let vdd_v = $supply[$end]
  let iout_na = -$iout[$end] * 1e9
  let pg_v = $pg[$end]
  let g4_v = $g4[$end]
  let pcas_v = $pcas[$end]
  let switch_drop_mv = ($supply[$end] - $vddc[$end]) * 1e3
  print vdd_v
  print iout_na
  print pg_v
  print g4_v
  print pcas_v
  print switch_drop_mv

  * running, EN high
  alter vcvdd dc = $supply[$end]
  alter vcvddc dc = $vddc[$end]
  alter vcen dc = $supply[$end]
  alter vcpg dc = $pg[$end]
  alter vcg4 dc = $g4[$end]
  alter vcpcas dc = $pcas[$end]
  op
  let pg_draw_pa = -i(vcpg) * 1e12
  let pcas_draw_pa = -i(vcpcas) * 1e12
  let vdd_draw_pa = -i(vcvdd) * 1e12
  * the switch passes the core's current from VDD to VDDC, so VDDC is counted too
  let supply_na = -(i(vcvdd) + i(vcvddc) + i(vcpg) + i(vcpcas) + i(vcg4)) * 1e9
  print pg_draw_pa
  print pcas_draw_pa
  print vdd_draw_pa
  print supply_na
  set pg_draw$end = $&pg_draw_pa

  * loop at rest, PG and PCAS at VDD and G4 at VSS, with EN high
  alter vcvddc dc = $supply[$end]
  alter vcpg dc = $supply[$end]
  alter vcpcas dc = $supply[$end]
  alter vcg4 dc = 0
  op
  let rest_pull_na = -i(vcpg) * 1e9
  print rest_pull_na

  * EN low, with the core behind the open switch run down to VSS
  alter vcen dc = 0
  alter vcvddc dc = 0
  alter vcpg dc = 0
  alter vcpcas dc = 0
  op
  let off_supply_pa = -i(vcvdd) * 1e12
  let off_switch_pa = i(vcvddc) * 1e12
  print off_supply_pa
  print off_switch_pa
end

let pg_change_pa = abs($pg_draw2 - $pg_draw1)
print pg_change_pa
.endc
.end
