osaline clock source cell bench
* the cell's own configuration lists clock_source alone, so the other cells
* come in here; where a cell is listed, signoff drops its copy
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/startup.spice
.include $ROOT/build/netlist/trim_mirror.spice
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
xcell cvddc 0 cpg cpcas ceni ciclk clock_source
vcvddc cvddc 0 0
vcpg cpg 0 0
vcpcas cpcas 0 0
vceni ceni 0 0
vciclk ciclk 0 0.05

* the default gmin puts 1 pS across every junction, so it is lowered to 1e-15
* to read the gate currents on PG and PCAS
.option method=gear gmin=1e-15

.control
set num_threads=1

save v(xdut.vddc) v(xdut.pg) v(xdut.pcas) v(xdut.eni) i(vclkload)
tran 5u 12m
meas tran iclk_low avg i(vclkload) from=5m to=6m
meas tran vddc_low avg v(xdut.vddc) from=5m to=6m
meas tran pg_low avg v(xdut.pg) from=5m to=6m
meas tran pcas_low avg v(xdut.pcas) from=5m to=6m
meas tran eni_low avg v(xdut.eni) from=5m to=6m
meas tran iclk_high avg i(vclkload) from=11m to=12m
meas tran vddc_high avg v(xdut.vddc) from=11m to=12m
meas tran pg_high avg v(xdut.pg) from=11m to=12m
meas tran pcas_high avg v(xdut.pcas) from=11m to=12m
meas tran eni_high avg v(xdut.eni) from=11m to=12m
set supply = ( 1.2 1.8 )
set loop_iclk = ( $&iclk_low $&iclk_high )
set vddc = ( $&vddc_low $&vddc_high )
set pg = ( $&pg_low $&pg_high )
set pcas = ( $&pcas_low $&pcas_high )
set eni = ( $&eni_low $&eni_high )
save i(vcvddc) i(vcpg) i(vcpcas) i(vceni) i(vciclk)

* draw is current out of a port into the cell
foreach end 1 2
  let vdd_v = $supply[$end]
  let loop_iclk_na = $loop_iclk[$end] * 1e9
  let vddc_v = $vddc[$end]
  let pg_v = $pg[$end]
  let pcas_v = $pcas[$end]
  let eni_v = $eni[$end]
  print vdd_v
  print loop_iclk_na
  print vddc_v
  print pg_v
  print pcas_v
  print eni_v

  * running, ENI high
  alter vcvddc dc = $vddc[$end]
  alter vcpg dc = $pg[$end]
  alter vcpcas dc = $pcas[$end]
  alter vceni dc = $eni[$end]
  op
  let iclk_na = i(vciclk) * 1e9
  let vddc_draw_na = -i(vcvddc) * 1e9
  let pg_draw_pa = -i(vcpg) * 1e12
  let pcas_draw_pa = -i(vcpcas) * 1e12
  let loop_error_pct = 100 * (i(vciclk) / $loop_iclk[$end] - 1)
  print iclk_na
  print vddc_draw_na
  print pg_draw_pa
  print pcas_draw_pa
  print loop_error_pct

  * ENI low, with the supply behind the open switch run down to VSS
  alter vceni dc = 0
  alter vcvddc dc = 0
  alter vcpg dc = 0
  alter vcpcas dc = 0
  op
  let off_iclk_pa = i(vciclk) * 1e12
  print off_iclk_pa
end
.endc
.end
