source [file join [file dirname [file normalize [info script]]] draw.tcl]

# a kit transistor placed by the west end and the bottom of its diffusion,
# with its gate contact above (top) or below (bottom) the channel
proc device {type name w l x y {side top}} {
    set kind [string index $type 0]
    lassign [dict get {p,top {0.18 0.31} p,bottom {0.18 0.5} n,top {0.0 0.13} n,bottom {0.0 0.44}} \
        $kind,$side] dx dy
    set origin [list [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]]
    box values {*}$origin {*}$origin
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 full_metal 1 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]
    return [expr {$x + $l + 0.58}]
}

# strip centres, and the centre of a gate contact above or below
proc west_strip {x} {return [expr {$x + 0.145}]}
proc east_strip {x l} {return [expr {$x + $l + 0.435}]}
proc gate_x {x l} {return [expr {$x + $l / 2 + 0.29}]}
proc gate_y {type y w side} {
    set offset [expr {[string index $type 0] eq "p" ? 0.32 : 0.275}]
    return [expr {$side eq "top" ? $y + $w + $offset : $y - $offset}]
}

proc strip {x y1 y2} {
    rect metal1 $x-0.115 $y1 $x+0.115 $y2
}

proc bar {x1 x2 y} {
    rect metal1 $x1 $y-0.115 $x2 $y+0.115
}

proc line {x1 x2 y} {
    rect metal2 $x1 $y-0.15 $x2 $y+0.15
}

proc riser {x y1 y2} {
    rect metal2 $x-0.15 $y1 $x+0.15 $y2
}

load clock_source

# Two rows in one n-well, the main stack above the narrow one, each between
# dummies as wide as its units. The dummies are 4 um long rather than a
# unit's 17 um to 20 um, so that the cell fits the macro's corner; each end
# unit still sees a poly edge at the row's pitch.
set gap 0.5
set dummy_l 4.0
set row_x 1.3
set narrow_y 1.6
set main_y 3.2
set main {MM2 MM1 MM0}
set narrow {MN2 MN1 MN0}
set main_w 1.6
set main_l 20.0
set narrow_w 0.54
set narrow_l 17.0

proc row {names w l x y} {
    global gap dummy_l west
    foreach {name length} [list dummy_[lindex $names 0] $::dummy_l \
            {*}[concat {*}[lmap n $names {list $n $l}]] dummy_[lindex $names end] $::dummy_l] {
        dict set west $name $x
        set x [expr {$x + $length + 0.58 + $gap}]
    }
    return [expr {$x - $gap}]
}

set main_east [row $main $main_w $main_l $row_x $main_y]
row $narrow $narrow_w $narrow_l $row_x $narrow_y

# the rest of the well on the main row's line: cascode, the transmission
# gate's pfet and the inverter's pfet; the nfets sit in a substrate ring east
# of the well
set mcc [expr {$main_east + $gap}]
set mswp [expr {$mcc + 1.0 + 0.58 + $gap}]
set mip [expr {$mswp + 0.5 + 0.58 + $gap}]
set well_east [expr {$mip + 1.0 + 0.58 + 1.3}]
set min [expr {$well_east + 1.76}]
set msw [expr {$min + 1.0 + 0.58 + $gap}]
set eni_x [expr {$msw + 0.5 + 0.58 + 0.45}]
set width [expr {$eni_x + 1.2}]
set height [expr {$main_y + $main_w + 2.2}]

rect nwell 0 0 $well_east $height
ring nsubdiff nsubdiffcont 0.3 0.3 $well_east-0.3 $height-0.3
ring psubdiff psubdiffcont $well_east+0.5 0.125 $width-0.125 $height-0.125
set ring_low 0.8
set ring_high [expr {$height - 0.8}]

# stacks and dummies: gate contacts of the units face up, the main row's
# dummies' up into the ring's top and the narrow row's down into its bottom
foreach {names w l y side} [list $main $main_w $main_l $main_y top $narrow $narrow_w $narrow_l $narrow_y bottom] {
    foreach name $names {
        device pfet_01v8_lvt $name $w $l [dict get $west $name] $y top
    }
    foreach name [list dummy_[lindex $names 0] dummy_[lindex $names end]] {
        set x [dict get $west $name]
        device pfet_01v8_lvt $name $w $dummy_l $x $y $side
        set gate [gate_y pfet $y $w $side]
        if {$side eq "top"} {
            rect metal1 $x+0.31 $gate-0.115 $x+$dummy_l+0.27 $ring_high
        } else {
            rect metal1 $x+0.03 $ring_low-0.1 $x+$dummy_l+0.55 $gate+0.115
        }
        foreach strip_x [list [west_strip $x] [east_strip $x $dummy_l]] {
            strip $strip_x $ring_low $y+$w
        }
    }

    # series joins, and the top unit's source onto the west dummy's strip
    set previous dummy_[lindex $names 0]
    set length $dummy_l
    foreach name $names {
        rect metal1 [east_strip [dict get $west $previous] $length] $y [west_strip [dict get $west $name]] $y+$w
        set previous $name
        set length $l
    }

    # PG along the units' gate contacts
    set gate [gate_y pfet $y $w top]
    bar [dict get $west [lindex $names 0]]+0.31 [dict get $west [lindex $names end]]+$l+0.27 $gate
}

# PG pin, both rows' gate lines joined
set pg_x 11.0
set narrow_gate [gate_y pfet $narrow_y $narrow_w top]
set main_gate [gate_y pfet $main_y $main_w top]
via via1 $pg_x $narrow_gate
via via1 $pg_x $main_gate
riser $pg_x $narrow_gate $height
pin PG metal2 $pg_x-0.15 $height-0.6 $pg_x+0.15 $height

# ca: both stacks' drains onto the cascode's source, over the east dummies
set ca_y [expr {$main_y + 0.8}]
set main_drain [east_strip [dict get $west MM0] $main_l]
set narrow_drain [east_strip [dict get $west MN0] $narrow_l]
device pfet_01v8_lvt MCC 1.5 1.0 $mcc $main_y bottom
via via1 $main_drain $ca_y
via via1 $narrow_drain $narrow_y+$narrow_w/2
via via1 [west_strip $mcc] $ca_y
riser $narrow_drain $narrow_y+$narrow_w/2 $ca_y
line $narrow_drain-0.15 [west_strip $mcc]+0.13 $ca_y

# PCAS from the cascode's gate contact down over the ring's bottom side,
# west under both rows, and up to the north edge beside PG
set pcas_x 9.0
set pcas_y 0.55
set mcc_gate [gate_y pfet $main_y 1.5 bottom]
via via1 [gate_x $mcc 1.0] $mcc_gate
riser [gate_x $mcc 1.0] $pcas_y-0.15 $mcc_gate
line $pcas_x-0.15 [gate_x $mcc 1.0]+0.15 $pcas_y
riser $pcas_x $pcas_y-0.15 $height
pin PCAS metal2 $pcas_x-0.15 $height-0.6 $pcas_x+0.15 $height

# transmission gate: MSWP in the well beside the cascode, MSW in the ring
device pfet_01v8 MSWP 1.0 0.5 $mswp $main_y top
device pfet_01v8 MIP 0.42 1.0 $mip $main_y bottom
device nfet_01v8 MIN 0.42 1.0 $min $main_y bottom
device nfet_01v8 MSW 1.0 0.5 $msw $main_y bottom
set low [expr {$main_y + 0.25}]
set high [expr {$main_y + 0.75}]

# cd: cascode's drain to MSWP's west strip, and on to MSW's
rect metal1 [east_strip $mcc 1.0] $main_y [west_strip $mswp] $main_y+1.0
via via1 [west_strip $mswp] $low
via via1 [west_strip $msw] $low
line [west_strip $mswp] [west_strip $msw] $low

# ICLK from MSWP and MSW out to the east edge
via via1 [east_strip $mswp 0.5] $high
via via1 [east_strip $msw 0.5] $high
line [east_strip $mswp 0.5] $width $high
pin ICLK metal2 $width-0.6 $high-0.15 $width $high+0.15

# inverter: MIP from VDDC, MIN to VSS, its output on MSWP's gate
set enb_y [gate_y pfet $main_y 1.0 top]
bar [gate_x $mswp 0.5]-0.2 [west_strip $mip]+0.115 $enb_y
strip [west_strip $mip] $main_y $enb_y+0.115
strip [west_strip $min] $main_y $enb_y+0.115
via via1 [west_strip $mip] $enb_y
via via1 [west_strip $min] $enb_y
line [west_strip $mip] [west_strip $min] $enb_y
rect metal1 [east_strip $mip 1.0]-0.115 $main_y $well_east-0.3 $main_y+0.42
strip [east_strip $min 1.0] $main_y $height-0.125

# ENI onto the three gate contacts below the row, and down to the south edge
set eni_y [expr {$main_y - 0.3}]
foreach {type x l} [list pfet $mip 1.0 nfet $min 1.0 nfet $msw 0.5] {
    via via1 [gate_x $x $l] [gate_y $type $main_y 0 bottom]
}
line [gate_x $mip 1.0] $eni_x+0.15 $eni_y
riser $eni_x 0 $eni_y
pin ENI metal2 $eni_x-0.15 0 $eni_x+0.15 0.6

# VDDC on the ring's south side, VSS on the substrate ring's top
set vddc_x 4.0
via via1 $vddc_x $pcas_y
riser $vddc_x 0 $pcas_y
pin VDDC metal2 $vddc_x-0.3 0 $vddc_x+0.3 0.6
box values [format %.3fum [expr {$min + 0.3}]] [format %.3fum [expr {$height - 0.625}]] \
    [format %.3fum [expr {$min + 1.3}]] [format %.3fum [expr {$height - 0.125}]]
label VSS c metal1
port make

finish clock_source
