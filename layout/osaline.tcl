source [file join [file dirname [file normalize [info script]]] draw.tcl]

# straps: horizontal on metal3, vertical on metal2
proc across {x1 x2 y width} {
    rect metal3 $x1 $y-$width/2.0 $x2 $y+$width/2.0
}

proc down {x y1 y2 width} {
    rect metal2 $x-$width/2.0 $y1 $x+$width/2.0 $y2
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# the drawn cells, kept as their scripts wrote them
gds readonly true
foreach cell {core startup trim_mirror clock_source} {
    gds read build/layout/$cell.gds
}
load osaline

# floorplan: trim mirror below, start-up beside the core with its G4 pin on
# the core's G4 track
set width 281.0
set height 175.0
set trim_x 73.6
set trim_y 6.0
set core_x 78.6
set core_y 112.0
set start_x 7.0
set start_y [expr {$core_y + 28.5}]
place trim_mirror $trim_x $trim_y
place core $core_x $core_y
place startup $start_x $start_y
set start_east [expr {$start_x + 64.42}]

# the clock source turned and mirrored into the south-west corner, so that
# its row runs north to south from VDDC to ICLK, with PG and PCAS on its west
# side and VDDC and ENI on its east side; its own (x, y) land at
# (clock_x - y, clock_y - x)
set clock_x 18.0
set clock_y 100.0
getcell clock_source 90h child 0 0 parent ${clock_x}um ${clock_y}um
proc clock_point {x y} {
    global clock_x clock_y
    return [list [expr {$clock_x - $y}] [expr {$clock_y - $x}]]
}

# rings, VDD outside
foreach {net inner outer} {VDD 0.0 1.6 VSS 2.4 4.0} {
    down [expr {($inner + $outer) / 2}] $inner $height-$inner 1.6
    down [expr {$width - ($inner + $outer) / 2}] $inner $height-$inner 1.6
    across $inner $width-$inner [expr {($inner + $outer) / 2}] 1.6
    across $inner $width-$inner [expr {$height - ($inner + $outer) / 2}] 1.6
    foreach x [list $inner+0.5 $outer-0.5 $width-$outer+0.5 $width-$inner-0.5] {
        foreach y [list $inner+0.5 $outer-0.5 $height-$outer+0.5 $height-$inner-0.5] {
            via via2 $x $y
        }
    }
}

# core track heights
set g4_y [expr {$core_y + 30.8}]
set pg_y [expr {$core_y + 32.8}]
set ncas_y [expr {$core_y + 33.8}]
set pcas_y [expr {$core_y + 34.8}]
set vss_y [expr {$core_y + 35.8}]

# G4 runs straight into its track
via via2 $start_east-0.5 $start_y+2.295
across $start_east-0.7 $core_x+31.4 $g4_y 0.4

# PG and PCAS step down to their tracks in the gap
proc step {x from to reach} {
    via via2 $x $from
    down $x $to $from 0.4
    via via2 $x $to
    across $x-0.2 $reach $to 0.4
}

set pg_x [expr {$start_east + 1.9}]
via via2 $start_east-0.4 $start_y+6.9
across $start_east-0.6 $pg_x+0.2 $start_y+6.9 0.4
step $pg_x [expr {$start_y + 6.9}] $pg_y [expr {$core_x + 61.4}]

set pcas_x [expr {$pg_x + 1.0}]
across $start_east-0.2 $pcas_x+0.2 $start_y+9.8 0.4
step $pcas_x [expr {$start_y + 9.8}] $pcas_y [expr {$core_x + 91.0}]

# ICOPY leaves the core's channel west and drops onto the trim mirror's pin.
# It crosses VDDC once, so VSS runs on both sides of it over that stretch.
set icopy_x [expr {$trim_x + 2.0}]
set icopy_y [expr {$core_y + 28.5}]
via via2 $core_x+51.435 $icopy_y
across $icopy_x-0.2 $core_x+51.635 $icopy_y 0.4
via via2 $icopy_x $icopy_y
down $icopy_x $trim_y+100.6 $icopy_y+0.2 0.4
foreach x [list $icopy_x-0.8 $icopy_x+0.8] {
    via via1 $x $trim_y+101.3
    down $x $trim_y+101.14 $core_y+23.0 0.4
}

# VDDC climbs over the start-up cell and comes back under it to the west
# side of the core's PMOS ring, so that it crosses none of PG, PCAS and G4
set vddc_east [expr {$start_east + 0.8}]
set vddc_west 5.3
set vddc_top [expr {$start_y + 16.0}]
set vddc_low [expr {$core_y + 20.0}]
rect metal2 $start_east-0.5 $start_y+11.4 $vddc_east+0.4 $start_y+12.385
down $vddc_east $start_y+11.4 $vddc_top+0.5 0.8
across $vddc_west-0.5 $vddc_east+0.4 $vddc_top 1.0
down $vddc_west $vddc_low-0.5 $vddc_top+0.5 1.0
across $vddc_west-0.5 $core_x+0.8 $vddc_low 1.0
foreach x [list $vddc_east $vddc_west] {
    foreach dy {-0.25 0.25} {via via2 $x $vddc_top+$dy}
}
foreach dy {-0.25 0.25} {via via2 $vddc_west $vddc_low+$dy}
via via2 $core_x+0.55 $vddc_low
via via1 $core_x+0.55 $vddc_low

# ENI and ENB drop from the start-up cell to the trim mirror's west pins
foreach {net pin_x trim_pin_y reach} {ENI 36.42 99.2 0.4 ENB 45.0 99.9 1.2} {
    set x [expr {$start_x + $pin_x}]
    set y [expr {$trim_y + $trim_pin_y}]
    down $x $y-0.2 $start_y+0.6 0.3
    via via2 $x $y
    across $x-0.2 $trim_x+$reach+0.2 $y 0.3
    via via2 $trim_x+$reach $y
}

# NCAS leaves the core's channel east, with the core's VSS riser beside it,
# and runs under the core to the trim mirror's pin
set ncas_x [expr {$core_x + 189.4}]
set ncas_low [expr {$core_y - 2.0}]
set ncas_pin_x [expr {$trim_x + 101.85}]
across $core_x+184.7 $ncas_x+0.2 $ncas_y 0.4
via via2 $ncas_x $ncas_y
down $ncas_x $ncas_low $ncas_y 0.4
via via2 $ncas_x $ncas_low
across $ncas_pin_x-0.2 $ncas_x+0.2 $ncas_low 0.3
via via2 $ncas_pin_x $ncas_low
down $ncas_pin_x $trim_y+100.6 $ncas_low 0.4

# VREF from the top of the core's SCM array to the east edge
set vref_x [expr {$core_x + 60.0}]
set vref_y [expr {$core_y + 57.0}]
rect metal3 $vref_x-0.15 $core_y+53.3 $vref_x+0.15 $vref_y+0.15
across $vref_x-0.15 $width $vref_y 0.3
pin VREF metal3 $width-0.5 $vref_y-0.15 $width $vref_y+0.15

# outputs of the trim mirror to the east edge
foreach {net pin_y via_x} {IOUT2 91.6 200.95 IOUT 92.3 201.45} {
    set y [expr {$trim_y + $pin_y}]
    via via2 $trim_x+$via_x $y
    across $trim_x+$via_x $width $y 0.3
    pin $net metal3 $width-0.5 $y-0.15 $width $y+0.15
}

# trim code from the west edge
foreach {net pin_y via_x} {TRIM3 96.4 0.4 TRIM2 97.1 1.2 TRIM1 97.8 0.4 TRIM0 98.5 1.2} {
    set y [expr {$trim_y + $pin_y}]
    across 0 $trim_x+$via_x+0.2 $y 0.3
    via via2 $trim_x+$via_x $y
    pin $net metal3 0 $y-0.15 0.5 $y+0.15
}

# EN to the start-up cell's input stage
set y [expr {$start_y + 6.9}]
across 0 $start_x+0.6 $y 0.4
via via2 $start_x+0.4 $y
pin EN metal3 0 $y-0.2 0.5 $y+0.2

# VDD from the ring onto the start-up cell's top strap
set y [expr {$start_y + 13.875}]
across 0.3 $start_x+1.5 $y 0.9
foreach x [list 0.8 $start_x+0.8] {
    foreach dx {-0.25 0.25} {via via2 $x+$dx $y}
}
pin VDD metal2 0 $y-0.45 1.6 $y+0.45

# VSS from the ring onto the start-up cell's substrate ring, out to the edge
set y [expr {$start_y + 0.375}]
via via1 $start_x+0.375 $y
via via2 $start_x+0.375 $y
across 0 $start_x+0.575 $y 0.4
via via2 3.2 $y
pin VSS metal3 0 $y-0.2 0.5 $y+0.2

# VSS ring to the core's VSS track and to the trim mirror's substrate ring
across $core_x+187.7 $width-3.2 $vss_y 0.4
via via2 $width-3.2 $vss_y
foreach x {10.0 100.0 190.0} {
    via via1 $trim_x+$x $trim_y+0.3
    down $trim_x+$x 3.2 $trim_y+0.46 0.4
    via via2 $trim_x+$x 3.2
}

# PG and PCAS for the clock source leave their steps in the gap, run west
# under the start-up cell and down the corner's west side, side by side
# between two VSS guards. They cross G4, ENB, ENI, VDDC and the TRIM lines
# once each, at right angles.
set clock_pg_y 137.2
set clock_pcas_y 136.4
lassign [clock_point 11.0 7.0] pg_pin_x pg_pin_y
lassign [clock_point 9.0 7.0] pcas_pin_x pcas_pin_y
set clock_pg_x 8.2
set clock_pcas_x 9.4

# from a riser at x west along y to the column, down it to the pin's height
# and east onto the pin
proc to_clock {x y column pin_x pin_y} {
    via via2 $x $y
    across $column-0.2 $x+0.2 $y 0.4
    via via2 $column $y
    down $column $pin_y $y 0.4
    via via2 $column $pin_y
    across $column $pin_x+0.5 $pin_y 0.3
    via via2 $pin_x+0.3 $pin_y
}

set branch_x [expr {$start_east + 0.9}]
via via2 $branch_x $start_y+6.9
down $branch_x $clock_pg_y $start_y+6.9 0.3
to_clock $branch_x $clock_pg_y $clock_pg_x $pg_pin_x $pg_pin_y

down $pcas_x $clock_pcas_y $pcas_y 0.4
to_clock $pcas_x $clock_pcas_y $clock_pcas_x $pcas_pin_x $pcas_pin_y

foreach y [list [expr {$clock_pg_y + 0.8}] [expr {$clock_pcas_y - 0.8}]] {
    across 3.2 $branch_x-0.6 $y 0.4
    via via2 3.2 $y
}
foreach {x top} [list [expr {$clock_pg_x - 1.2}] [expr {$clock_pg_y + 0.8}] \
                     [expr {$clock_pcas_x + 1.2}] [expr {$clock_pcas_y - 0.8}]] {
    via via2 $x $top
    down $x $pg_pin_y-1.0 $top 0.4
}

# VDDC for the clock source drops from the core's VDDC strap
lassign [clock_point 4.0 0.3] vddc_pin_x vddc_pin_y
set vddc_drop [expr {$clock_x + 0.6}]
via via2 $vddc_drop $vddc_low
down $vddc_drop $vddc_pin_y-0.2 $vddc_low 0.3
rect metal2 $vddc_pin_x-0.3 $vddc_pin_y-0.2 $vddc_drop+0.15 $vddc_pin_y+0.2

# ENI for the clock source continues down past the trim mirror's pin
set eni_x [expr {$start_x + 36.42}]
lassign [clock_point 86.61 0.3] eni_pin_x eni_pin_y
down $eni_x $eni_pin_y $trim_y+99.2 0.3
via via2 $eni_x $eni_pin_y
across $eni_pin_x-0.2 $eni_x+0.15 $eni_pin_y 0.3
via via2 $eni_pin_x $eni_pin_y

# VSS of the clock source from its substrate ring to the west ring
lassign [clock_point 84.0 6.625] ring_x ring_y
via via1 $ring_x $ring_y
via via2 $ring_x $ring_y
across 3.2 $ring_x $ring_y 0.4
via via2 3.2 $ring_y

# ICLK down to the bottom of the corner and east to the edge, between the
# VSS ring and a VSS guard under the trim mirror. Without the guard its
# sawtooth reaches the ICOPY track of the trim mirror's lowest channel
# through 1.4 fF.
lassign [clock_point 87.51 3.95] iclk_x iclk_end
set iclk_y 5.0
down $iclk_x $iclk_y $iclk_end 0.3
via via2 $iclk_x $iclk_y
across $iclk_x-0.2 $width $iclk_y 0.3
pin ICLK metal3 $width-0.5 $iclk_y-0.15 $width $iclk_y+0.15
set guard_y [expr {$iclk_y + 0.7}]
across $trim_x-1.0 $width-3.0 $guard_y 0.3
foreach x {10.0 100.0 190.0} {
    via via2 $trim_x+$x $guard_y
}
via via2 $width-3.2 $guard_y

# pin kinds for the abstract
foreach {net class use} {
    VDD inout power VSS inout ground EN input signal
    TRIM3 input signal TRIM2 input signal TRIM1 input signal TRIM0 input signal
    IOUT output analog IOUT2 output analog VREF output analog ICLK output analog
} {
    port $net class $class
    port $net use $use
}

# the abstract, whose committed copy under lef/ must say where it comes from
file mkdir build/layout
lef write build/layout/osaline.lef -hide
set channel [open build/layout/osaline.lef r]
set abstract [read $channel]
close $channel
set channel [open build/layout/osaline.lef w]
puts -nonewline $channel "# written by layout/osaline.tcl through magic's lef write (make macro)\n$abstract"
close $channel

finish osaline
