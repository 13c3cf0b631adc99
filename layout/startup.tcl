source [file join [file dirname [file normalize [info script]]] draw.tcl]

# a kit transistor of width 0.42 placed by its source strip x and the bottom of
# its diffusion, with its gate contact above or below the channel
proc mos {name type l x y side} {
    set kind [string index $type 0]
    lassign [dict get {p,above {0.325 0.31} p,below {0.325 0.5} n,above {0.145 0.13} n,below {0.145 0.44}} \
        $kind,$side] dx dy
    set corner [list [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]]
    box values {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__$type $name w 0.42 l $l nf 1 m 1 guard 0 full_metal 1 \
        topc [expr {$side eq "above"}] botc [expr {$side eq "below"}]
    return [expr {$x + $l + 0.29}]
}

# centre of a gate contact bar
proc gate_y {type y side} {
    set gap [expr {[string index $type 0] eq "p" ? 0.32 : 0.275}]
    return [expr {$side eq "above" ? $y + 0.42 + $gap : $y - $gap}]
}

proc bar {x1 x2 y} {
    rect metal1 $x1 $y-0.115 $x2 $y+0.115
}

proc riser {x y1 y2} {
    rect metal2 $x-0.15 $y1 $x+0.15 $y2
}

# Units of a stack overlap on their shared strip, so the chain needs no metal.
# Returns the east strip.
proc stack {name type l x y side} {
    global units
    for {set k 0} {$k < $units} {incr k} {
        set x [mos ${name}_$k $type $l $x $y $side]
    }
    return $x
}

load startup

# outline, nfets below and pfets above; every position east of the stacks
# is taken from their east end
set units 2
set x0 2.2
set east [expr {$x0 + $units * (15 + 0.29)}]
set width [expr {$east + 31.64}]
set p_top 6.4
set well_bottom 7.4
set well_top 14.4

# rows by the bottom of their diffusion
set n_rows {1.6 3.2 4.8}
set p_rows {9.0 10.6 12.2}
lassign $n_rows r1 r2 r3
lassign $p_rows q1 q2 q3

# The substrate ring sits 0.125 in from the edge so that its implant ends there.
ring psubdiff psubdiffcont 0.125 0.125 $width-0.125 $p_top
rect nwell 0 $well_bottom $width $well_top
ring nsubdiff nsubdiffcont 0.3 $well_bottom+0.3 $width-0.3 $well_top-0.3
set p_ring_low 0.375
set p_ring_high [expr {$p_top - 0.25}]
set n_ring_low [expr {$well_bottom + 0.55}]
set n_ring_high [expr {$well_top - 0.55}]

# Schmitt stacks, upper and lower at the west end. The feedback row sits
# between the two input rows of its type, because the midpoints of two stacks
# that are off together, side by side, couple through a few attofarads, and
# ngspice then crawls through every supply step.
stack MIP1 pfet_01v8_lvt 15 $x0 $q1 above
stack MFP pfet_01v8 15 $x0 $q2 above
stack MIP2 pfet_01v8_lvt 15 $x0 $q3 above
stack MIN2 nfet_01v8 15 $x0 $r1 below
stack MFN nfet_01v8 15 $x0 $r2 below
stack MIN1 nfet_01v8 15 $x0 $r3 below

# EN gates to the west spine
set en_x 1.4
foreach {type y side} [list pfet $q1 above pfet $q3 above nfet $r1 below nfet $r3 below] {
    set y [gate_y $type $y $side]
    bar $en_x-0.13 $east-0.165 $y
    via via1 $en_x $y
}
riser $en_x [gate_y nfet $r1 below] [gate_y pfet $q3 above]
pin EN metal2 0 6.65 $en_x 7.15

# upper and lower
foreach rows [list $p_rows $n_rows] {
    foreach y $rows {via via1 $x0 $y+0.21}
    riser $x0 [lindex $rows 0]+0.21 [lindex $rows end]+0.21
}

# east ends: rails, jumpers across the rings, schmitt spine
set vss_x [expr {$east + 1.04}]
set vdd_x [expr {$east + 1.84}]
set schmitt_x [expr {$east + 2.64}]
rect metal1 $east-0.115 $n_ring_low $east+0.115 $q1
rect metal1 $east-0.115 $r3+0.42 $east+0.115 $p_ring_high
foreach {x row ring} [list $vss_x $q2+0.21 $p_ring_high $vdd_x $r2+0.21 $n_ring_low] {
    bar $east $x $row
    via via1 $x $row
    via via1 $x $ring
    riser $x $row $ring
}
foreach y [list $q3+0.21 $r1+0.21] {
    bar $east $schmitt_x $y
    via via1 $schmitt_x $y
}
foreach y [list [gate_y pfet $q2 above] [gate_y nfet $r2 below]] {
    bar $x0+0.165 $schmitt_x $y
    via via1 $schmitt_x $y
}
riser $schmitt_x $r1+0.21 $q3+0.21

# buffers, each pair on one supply strip
set eni_x [expr {$east + 3.64}]
set rail_x [expr {$eni_x + 4.29}]
set enb_x [expr {$rail_x + 4.29}]
mos MBP pfet_01v8 4 $eni_x $q1 above
mos MPV pfet_01v8 4 $rail_x $q1 below
mos MBN nfet_01v8 4 $eni_x $r2 above
mos MNV nfet_01v8 4 $rail_x $r2 below
foreach {type y} [list pfet $q1 nfet $r2] {
    set gate [gate_y $type $y above]
    bar $schmitt_x $rail_x-0.165 $gate
    via via1 $schmitt_x $gate
    foreach x [list $eni_x $rail_x $enb_x] {via via1 $x $y+0.21}
}
riser $rail_x $n_ring_low $q1+0.21
via via1 $rail_x $n_ring_low
riser $rail_x $p_ring_low $r2+0.21
via via1 $rail_x $p_ring_low

# holds, MU's source switch and MHP, by their drains
set x_net [expr {$east + 15.34}]
set mu_net [expr {$east + 16.34}]
set pg_x [expr {$east + 18.64}]
set vdd_hold_x [expr {$x_net - 1.29}]
mos MHX pfet_01v8 1 $vdd_hold_x $q1 below
set pcas_x [mos MUE pfet_01v8 1 $mu_net $q1 above]
set vddc_x [mos MHP pfet_01v8 2 $pg_x $q1 below]
foreach x [list $vdd_hold_x $x_net $mu_net $pcas_x $pg_x $vddc_x] {via via1 $x $q1+0.21}
riser $vdd_hold_x $n_ring_low $q1+0.21
via via1 $vdd_hold_x $n_ring_low

# ENI and ENB lines along the row
set mhd_x [expr {$east + 19.94}]
set mhd_gate [expr {$mhd_x + 0.18}]
set eni_y [gate_y pfet $q1 below]
set enb_y [gate_y pfet $q1 above]
bar $eni_x-0.115 $vddc_x-0.165 $eni_y
rect metal1 $eni_x-0.115 $eni_y $eni_x+0.115 $q1
bar $enb_x-0.115 $mhd_gate+0.115 $enb_y
rect metal1 $enb_x-0.115 $q1+0.42 $enb_x+0.115 $enb_y

# MU and MHD turned so that their strips run east-west, gate contact west
set row_y 11.9
set mu_x [expr {$east + 8.64}]
foreach {name type x} [list MU pfet_01v8_lvt $mu_x MHD pfet_01v8 $mhd_x] {
    box values ${x}um ${row_y}um ${x}um ${row_y}um
    magic::gencell sky130::sky130_fd_pr__$type $name w 10 l 0.5 nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0
    select cell $name
    rotate -90
    select clear
}
set strip_low [expr {$row_y + 0.325}]
set strip_high [expr {$row_y + 1.115}]
set ring_top [expr {$well_top - 0.8}]
rect metal1 $mu_x+0.065 $row_y+0.49 $mu_x+0.295 $ring_top
rect metal1 $mhd_x+0.5 $row_y+1.23 $mhd_x+10.5 $ring_top
rect metal1 $mhd_gate-0.115 $enb_y $mhd_gate+0.115 $row_y+0.49

# sense stack and injector
set mie_x [expr {$east + 13.44}]
set mi_x [mos MIE nfet_01v8 1 $mie_x $r3 below]
set pg_low [mos MI nfet_01v8 1 $mi_x $r3 above]
set ms_x [mos MS_1 nfet_01v8_lvt 5 $x_net $r1 above]
set vss_ms [mos MS_0 nfet_01v8_lvt 5 $ms_x $r1 above]

# x from MHX and MU down to MI's gate and MS
set mi_gate [gate_y nfet $r3 above]
bar $mi_x+0.165 $pg_low-0.165 $mi_gate
foreach y [list $mi_gate $r1+0.21 $strip_low] {via via1 $x_net $y}
riser $x_net $r1+0.21 $strip_low

# mu to MU's upper strip
via via1 $mu_net $strip_high
riser $mu_net $q1+0.21 $strip_high

# ENI across to MNV and MIE
set eni_low [gate_y nfet $r3 below]
set mnv_gate [gate_y nfet $r2 below]
via via1 $eni_x $r2+0.21
via via1 $eni_x $eni_low
bar $eni_x-0.13 $mi_x-0.165 $eni_low
bar $eni_x-0.115 $enb_x-0.165 $mnv_gate
rect metal1 $eni_x-0.115 $mnv_gate $eni_x+0.115 $r2

# ENI and ENB to the south edge
riser $eni_x 0 $q1+0.21
riser $enb_x 0 $q1+0.21
pin ENI metal2 $eni_x-0.15 0 $eni_x+0.15 0.6
pin ENB metal2 $enb_x-0.15 0 $enb_x+0.15 0.6

# VSS of MIE and MS
rect metal1 $mie_x-0.115 $r3+0.42 $mie_x+0.115 $p_ring_high
rect metal1 $vss_ms-0.115 $p_ring_low $vss_ms+0.115 $r1

# PG from MI up to MHP and out east
bar $pg_low $pg_x $r3+0.21
via via1 $pg_x $r3+0.21
riser $pg_x $r3+0.21 $q1+0.21
rect metal2 $pg_x-0.15 6.65 $width 7.15
pin PG metal2 $width-1.0 6.65 $width 7.15

# G4 along the sense stack
set g4_y [gate_y nfet $r1 above]
bar $x_net+0.165 $width-1.2 $g4_y
via via1 $width-1.2 $g4_y
pin G4 metal2 $width-1.33 $g4_y-0.2 $width $g4_y+0.2

# PCAS out east on metal3
set pcas_y [expr {$q1 + 0.8}]
riser $pcas_x $q1+0.21 $pcas_y
via via2 $pcas_x $pcas_y
via via2 $width-0.4 $pcas_y
rect metal3 $pcas_x $pcas_y-0.2 $width-0.4 $pcas_y+0.2
pin PCAS metal2 $width-0.6 $pcas_y-0.2 $width $pcas_y+0.2

# VDDC strap from MHD and MHP
for {set x [expr {$mhd_x + 0.8}]} {$x < $mhd_x + 10.3} {set x [expr {$x + 0.6}]} {
    via via1 $x $strip_low
}
riser $vddc_x $q1+0.21 $row_y
rect metal2 $mhd_x+0.5 $row_y-0.5 $width $strip_low+0.16
pin VDDC metal2 $width-1.0 $row_y-0.5 $width $strip_low+0.16

# VDD strap over the top of the ring, clear of the via on MU's upper strip
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    via via1 $x $n_ring_high
}
rect metal2 0 13.35 $width $well_top
pin VDD metal2 0 13.35 1.0 $well_top
box values 2um 0.125um 4um 0.625um
label VSS c metal1
port make

finish startup
