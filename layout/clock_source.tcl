source [file join [file dirname [file normalize [info script]]] draw.tcl]

# devices as in the schematic
set units 5
set unit_w 1.5
set unit_l 8.0
set cascode_w 1.5
set cascode_l 1.0
set switch_w 1.0
set switch_l 0.5

# a kit transistor with its gate contact above the channel, placed by the
# west end and the bottom of its diffusion
proc device {type name w l x y} {
    lassign [dict get {p {0.18 0.31} n {0.0 0.13}} [string index $type 0]] dx dy
    set origin [list [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]]
    box values {*}$origin {*}$origin
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0
}

# strip centres and the gate contact's height
proc west_strip {x} {return [expr {$x + 0.145}]}
proc east_strip {x l} {return [expr {$x + $l + 0.435}]}
proc gate_bar {type y w} {
    return [expr {$y + $w + ([string index $type 0] eq "p" ? 0.32 : 0.275)}]
}

load clock_source

# floorplan: one row from VDDC in the west to the switch in the east, the
# pfets in an n-well and the switch in a substrate ring of its own
set gap 0.5
set row_x 1.1
set row_y 1.3
set devices [list dummy_west $unit_l]
for {set k [expr {$units - 1}]} {$k >= 0} {incr k -1} {lappend devices MC_$k $unit_l}
lappend devices dummy_east $unit_l MCC $cascode_l
set x $row_x
foreach {name l} $devices {
    dict set west $name $x
    set x [expr {$x + $l + 0.58 + $gap}]
}
set well_east [expr {$x - $gap + 1.1}]
set switch_x [expr {$well_east + 1.3}]
set width [expr {$switch_x + $switch_l + 0.58 + 1.3}]
set height [expr {$row_y + max($unit_w, $cascode_w) + 2.1}]
set top_bar [gate_bar pfet $row_y $unit_w]
set ring_low 0.8
set ring_high [expr {$height - 0.8}]

rect nwell 0 0 $well_east $height
ring nsubdiff nsubdiffcont 0.3 0.3 $well_east-0.3 $height-0.3
ring psubdiff psubdiffcont $well_east+0.5 0.125 $width-0.125 $height-0.125

# stack, dummies and cascode
foreach {name l} $devices {
    device pfet_01v8_lvt $name [expr {$name eq "MCC" ? $cascode_w : $unit_w}] $l [dict get $west $name] $row_y
}

# series joins from VDDC at the west unit to ca at the east one
for {set k [expr {$units - 1}]} {$k > 0} {incr k -1} {
    set from [east_strip [dict get $west MC_$k] $unit_l]
    set to [west_strip [dict get $west MC_[expr {$k - 1}]]]
    rect metal1 $from $row_y $to $row_y+$unit_w
}

# dummies on VDDC, and the stack's source beside the west one
foreach name {dummy_west dummy_east} {
    set x [dict get $west $name]
    foreach strip [list [west_strip $x] [east_strip $x $unit_l]] {
        rect metal1 $strip-0.115 $ring_low $strip+0.115 $row_y+$unit_w
    }
    rect metal1 $x+0.31 $top_bar-0.115 $x+$unit_l+0.27 $ring_high
}
set source [west_strip [dict get $west MC_[expr {$units - 1}]]]
rect metal1 [east_strip [dict get $west dummy_west] $unit_l] $row_y $source $row_y+$unit_w

# ca over the east dummy on metal2
set strip_y [expr {$row_y + 0.4}]
set from [east_strip [dict get $west MC_0] $unit_l]
set mcc [dict get $west MCC]
set to [west_strip $mcc]
via via1 $from $strip_y
via via1 $to $strip_y
rect metal2 $from-0.13 $strip_y-0.16 $to+0.13 $strip_y+0.16

# PG along the units' gate contacts and up to the north edge
set first [dict get $west MC_[expr {$units - 1}]]
rect metal1 $first+0.31 $top_bar-0.115 [dict get $west MC_0]+$unit_l+0.27 $top_bar+0.115
set pg_x [expr {$first + 3.0}]
via via1 $pg_x $top_bar
rect metal2 $pg_x-0.15 $top_bar $pg_x+0.15 $height
pin PG metal2 $pg_x-0.15 $height-0.6 $pg_x+0.15 $height

# PCAS from the cascode's gate contact west above the row and up
set pcas_x [expr {$pg_x + 2.0}]
set pcas_y [expr {$top_bar + 0.6}]
set mcc_gate [expr {$mcc + $cascode_l / 2 + 0.29}]
via via1 $mcc_gate $top_bar
rect metal2 $mcc_gate-0.15 $top_bar $mcc_gate+0.15 $pcas_y+0.15
rect metal2 $pcas_x-0.15 $pcas_y-0.15 $mcc_gate+0.15 $pcas_y+0.15
rect metal2 $pcas_x-0.15 $pcas_y-0.15 $pcas_x+0.15 $height
pin PCAS metal2 $pcas_x-0.15 $height-0.6 $pcas_x+0.15 $height

# switch: cd in from the cascode's drain, ICLK out east, ENI from the north
device nfet_01v8 MSW $switch_w $switch_l $switch_x $row_y
set switch_y [expr {$row_y + $switch_w / 2}]
set cd_x [east_strip $mcc $cascode_l]
set drain_x [west_strip $switch_x]
via via1 $cd_x $strip_y
via via1 $drain_x $switch_y
rect metal2 $cd_x-0.13 $strip_y-0.16 $drain_x $strip_y+0.16
rect metal2 $drain_x-0.13 [expr {min($strip_y, $switch_y) - 0.16}] $drain_x+0.13 [expr {max($strip_y, $switch_y) + 0.16}]
set iclk_x [expr {$switch_x + $switch_l + 0.435}]
via via1 $iclk_x $switch_y
rect metal2 $iclk_x-0.13 $switch_y-0.15 $width $switch_y+0.15
pin ICLK metal2 $width-0.6 $switch_y-0.15 $width $switch_y+0.15
set eni_x [expr {$switch_x + $switch_l / 2 + 0.29}]
set eni_bar [gate_bar nfet $row_y $switch_w]
via via1 $eni_x $eni_bar
rect metal2 $eni_x-0.15 $eni_bar $eni_x+0.15 $height
pin ENI metal2 $eni_x-0.15 $height-0.6 $eni_x+0.15 $height

# VDDC on the ring's west side, VSS on the substrate ring
via via1 0.55 $height/2
pin VDDC metal2 0 $height/2-0.3 0.8 $height/2+0.3
box values [format %.3fum [expr {$switch_x - 0.5}]] 0.125um [format %.3fum [expr {$switch_x + 0.5}]] 0.625um
label VSS c metal1
port make

finish clock_source
