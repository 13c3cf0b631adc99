source [file join [file dirname [file normalize [info script]]] draw.tcl]

# one generated device with its origin at x y, gate contact on top only
proc device {type name x y w l} {
    global generated
    set key "$type $w $l"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0]
    }
    getcell $generated($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# metal1 from a device strip end to a metal2 track, via at the track
proc stub {x from y} {
    rect metal1 $x-0.115 min($from,$y-0.16) $x+0.115 max($from,$y+0.16)
    via via1 $x $y
}

proc track {y x1 x2} {
    rect metal2 min($x1,$x2) $y-0.16 max($x1,$x2) $y+0.16
}

# p+ substrate tap on local interconnect
proc tap {x1 y1 x2 y2} {
    foreach layer {psd locali} {rect $layer $x1 $y1 $x2 $y2}
    rect psc $x1+0.215 $y1+0.215 $x2-0.215 $y2-0.215
}

load trim_mirror

# floorplan
set pitch 9.3
set ring 0.6
set left 12.5
set width [expr {2 * $left + 19 * $pitch}]
set centre [expr {$width / 2}]
set height 101.6
set row_y {5 13 21 29 49 57 65 73}
set diode_y 39
set channel_y 75.0
set cascode_top 90.6
set switch_y 94.6
set lower_tracks {IOUT2 91.6 IOUT 92.3 sum2 93.0 sum 93.7}
set upper_tracks {TRIM3 96.4 TRIM2 97.1 TRIM1 97.8 TRIM0 98.5 ENI 99.2 ENB 99.9}

# spines at the array's sides, metal3
set spine [dict create ICOPY 2.0 uf 3.0 u3 4.0 u2 5.0 u1 6.0 u0 7.0]
foreach net {ud uf2 u3_2 u2_2 u1_2 u0_2} offset {2 3 4 5 6 7} {
    dict set spine $net [expr {$width - $offset}]
}
set west {ICOPY uf u3 u2 u1 u0}

# output units: group letters of the lower rows, columns in ABBA order
set lower {
    ffffffffffffffffff
    ffffffffffffffffff
    fff222211112222fff
    333333330033333333
}
set nets {A {f uf 3 u3 2 u2 1 u1 0 u0} B {f uf2 3 u3_2 2 u2_2 1 u1_2 0 u0_2}}
set order {uf u3 u2 u1 u0 uf2 u3_2 u2_2 u1_2 u0_2}

# The upper rows are the lower ones turned through 180 degrees, so the two
# devices of every unit lie point-symmetric about the array's centre.
set rows {}
foreach groups $lower {
    set row {}
    for {set c 0} {$c < 18} {incr c} {
        lappend row [list [expr {$c % 4 in {0 3} ? "A" : "B"}] [string index $groups $c]]
    }
    lappend rows $row
}
foreach row [lreverse $rows] {
    lappend rows [lreverse $row]
}

# array rows: channel below, devices, ICOPY bar on top
set index 0
foreach row $rows y $row_y {
    set present {}
    foreach unit $row {
        lappend present [dict get $nets {*}$unit]
    }
    set tracks [dict create VSS [expr {$y - 1.8}]]
    foreach net $order {
        if {$net in $present} {
            dict set tracks $net [expr {$y - 1.8 - 0.7 * [dict size $tracks]}]
        }
    }

    set reach [dict create]
    for {set j 0} {$j < 20} {incr j} {
        set x [expr {$left + $j * $pitch}]
        if {$j == 0 || $j == 19} {
            device nfet_01v8_lvt DUMMY_${index}_$j $x $y 2 8
            rect metal1 $x-4.26 $y+0.6 $x-3.7 $y+1.235
            set drain VSS
        } else {
            set drain [dict get $nets {*}[lindex $row $j-1]]
            device nfet_01v8_lvt M_${drain}_${index}_$j $x $y 2 8
            via via1 $x $y+1.165
            dict lappend reach $drain [expr {$x + 4.145}]
        }
        stub $x-4.145 $y-1.155 [dict get $tracks VSS]
        stub $x+4.145 $y-1.155 [dict get $tracks $drain]
    }

    set first [expr {$left + $pitch - 3.98}]
    set last [expr {$left + 18 * $pitch + 3.98}]
    rect metal1 $first $y+1.005 $last $y+1.335
    rect metal2 [dict get $spine ICOPY]-0.2 $y+1.005 $last $y+1.335
    via via2 [dict get $spine ICOPY] $y+1.17
    dict lappend ends ICOPY [expr {$y + 1.17}]

    # N-diff must lie within 15 um of a p+ tap (LU.2), so a tap strip runs
    # under every channel's tracks, tied to the ring on local interconnect.
    tap 0 $y-3.3 $width $y-2.7

    track [dict get $tracks VSS] 0 $width
    via via1 $ring/2 [dict get $tracks VSS]
    via via1 $width-$ring/2 [dict get $tracks VSS]
    dict for {net xs} $reach {
        set t [dict get $tracks $net]
        set s [dict get $spine $net]
        if {$net in $west} {
            track $t $s-0.2 [tcl::mathfunc::max {*}$xs]+0.13
        } else {
            track $t [tcl::mathfunc::min {*}$xs]-0.13 $s+0.2
        }
        via via2 $s $t
        dict lappend ends $net $t
    }
    incr index
}

# diode row through the middle, a dummy at each end
set vss_track [expr {$diode_y - 5.3}]
set ud_track [expr {$diode_y - 6.0}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$centre + 3.0 * ($k - 2.5)}]
    if {$k == 0 || $k == 5} {
        device nfet_01v8_lvt DUMMY_D$k $x $diode_y 9 1.2
        rect metal1 $x-0.86 $diode_y+4.1 $x-0.3 $diode_y+4.735
        stub $x+0.745 $diode_y-4.655 $vss_track
    } else {
        device nfet_01v8_lvt MD_$k $x $diode_y 9 1.2
        via via1 $x $diode_y+4.665
        stub $x+0.745 $diode_y-4.655 $ud_track
    }
    stub $x-0.745 $diode_y-4.655 $vss_track
}
set first [expr {$centre - 4.5 - 0.58}]
set last [expr {$centre + 4.5 + 0.58}]
rect metal1 $first $diode_y+4.505 $last $diode_y+4.835
rect metal2 [dict get $spine ICOPY]-0.2 $diode_y+4.505 $last $diode_y+4.835
via via2 [dict get $spine ICOPY] $diode_y+4.67
tap 0 $diode_y-7.8 $width $diode_y-7.2
track $vss_track 0 $width
via via1 $ring/2 $vss_track
via via1 $width-$ring/2 $vss_track
track $ud_track $centre-4.5+0.745-0.13 [dict get $spine ud]+0.2
via via2 [dict get $spine ud] $ud_track
dict lappend ends ud $ud_track

# cascode row: name w source drain, sources down to the channel, drains up
set cascodes {
    MCF 10.5 uf sum MC3 4 u3 c3 MC2 2 u2 c2 MC1 1 u1 c1 MC0 0.5 u0 c0
    MCD 5 ud ICOPY
    MC0_2 0.5 u0_2 c0_2 MC1_2 1 u1_2 c1_2 MC2_2 2 u2_2 c2_2 MC3_2 4 u3_2 c3_2 MCF_2 10.5 uf2 sum2
}
set channel [dict create ICOPY 0 uf 1 u3 2 u2 3 u1 4 u0 5 uf2 1 u3_2 2 u2_2 3 u1_2 4 u0_2 5 ud 6]
set k -5
foreach {name w source drain} $cascodes {
    set x [expr {$centre + $k * $pitch}]
    set bottom [expr {$cascode_top - $w - 0.16}]
    device nfet_01v8_lvt $name $x [expr {$cascode_top - $w / 2.0 - 0.005}] $w 8
    via via1 $x $cascode_top+0.165
    foreach net [list $source $drain] side {-4.145 4.145} {
        if {![dict exists $channel $net]} continue
        set t [expr {$channel_y + 0.7 * [dict get $channel $net]}]
        set s [dict get $spine $net]
        stub $x+$side $bottom $t
        track $t $x+$side $s
        via via2 $s $t
        dict lappend ends $net $t
    }
    dict set cascode_x $drain $x
    incr k
}
rect metal2 $centre-5*$pitch-3.98 $cascode_top $centre+5*$pitch+3.98 $cascode_top+0.33
tap 0 $channel_y+1.9 $width $channel_y+2.5

# spines
dict lappend ends ICOPY [expr {$height - 0.5}]
dict for {net ys} $ends {
    set s [dict get $spine $net]
    rect metal3 $s-0.2 [tcl::mathfunc::min {*}$ys] $s+0.2 [tcl::mathfunc::max {*}$ys]
}

# drain jogs clear of the gate contact, then rise to the switch or to sum
dict for {net x} $cascode_x {
    if {$net eq "ICOPY"} continue
    rect metal1 $x+4.03 $cascode_top-0.46 $x+4.6 $cascode_top-0.16
    if {$net in {sum sum2}} {
        set t [dict get $lower_tracks $net]
        rect metal1 $x+4.3 $cascode_top-0.46 $x+4.6 $t
        via via1 $x+4.45 $t
    } else {
        rect metal1 $x+4.3 $cascode_top-0.46 $x+4.6 $switch_y-0.1
    }
}

# trim switches above their cascodes
foreach bit {3 2 1 0} {
    foreach suffix {"" _2} sum {sum sum2} {
        set x [expr {[dict get $cascode_x c$bit$suffix] + 6.595}]
        device nfet_01v8_lvt MS$bit$suffix $x $switch_y 0.42 4
        stub $x+2.145 $switch_y-0.365 [dict get $lower_tracks $sum]
        stub $x $switch_y+0.215 [dict get $upper_tracks TRIM$bit]
        lappend reach_x(TRIM$bit) $x
        lappend reach_x($sum) [expr {$x + 2.145}]
    }
}
lappend reach_x(sum) [expr {[dict get $cascode_x sum] + 4.45}]
lappend reach_x(sum2) [expr {[dict get $cascode_x sum2] + 4.45}]

# output gates, each pfet in its own well on its output
foreach suffix {"" 2} offset {58 70} {
    set xn [expr {$centre + $offset}]
    set xp [expr {$xn + 4}]
    device nfet_01v8 MSN$suffix $xn $switch_y 0.42 1
    device pfet_01v8 MSP$suffix $xp $switch_y 1 0.5
    rect nwell $xp-1.2 $switch_y-1.2 $xp+2.5 $switch_y+1.0
    foreach layer {nsubdiff locali metal1} {
        rect $layer $xp+1.3 $switch_y-0.7 $xp+2.0 $switch_y+0.3
    }
    foreach layer {nsubdiffcont mcon} {
        rect $layer $xp+1.565 $switch_y-0.5 $xp+1.735 $switch_y+0.1
    }
    rect metal1 $xp+0.28 $switch_y-0.68 $xp+2.0 $switch_y-0.38
    foreach {x from net} [list \
            $xn-0.645 $switch_y-0.365 sum$suffix $xn+0.645 $switch_y-0.365 IOUT$suffix \
            $xp-0.395 $switch_y-0.68 sum$suffix $xp+0.395 $switch_y-0.68 IOUT$suffix] {
        stub $x $from [dict get $lower_tracks $net]
        lappend reach_x($net) [expr $x]
    }
    stub $xn $switch_y+0.215 [dict get $upper_tracks ENI]
    stub $xp $switch_y+0.525 [dict get $upper_tracks ENB]
    lappend reach_x(ENI) $xn
    lappend reach_x(ENB) $xp
}

# tracks above and below the switch row; inputs start at the west edge,
# outputs end at the east edge
foreach {net y} [concat $lower_tracks $upper_tracks] {
    set xs $reach_x($net)
    if {$net in {IOUT IOUT2}} {
        track $y [tcl::mathfunc::min {*}$xs]-0.13 $width
        pin $net metal2 $width-1.0 $y-0.16 $width $y+0.16
    } elseif {$net in {sum sum2}} {
        track $y [tcl::mathfunc::min {*}$xs]-0.13 [tcl::mathfunc::max {*}$xs]+0.13
    } else {
        track $y 0 [tcl::mathfunc::max {*}$xs]+0.15
        pin $net metal2 0 $y-0.16 1.0 $y+0.16
    }
}

# NCAS from its bar up to the north edge
set x [expr {$centre + 1.0}]
via via2 $x $cascode_top+0.165
rect metal3 $x-0.2 $cascode_top+0.165 $x+0.2 $height-0.5
via via2 $x $height-0.5
pin NCAS metal2 $x-0.25 $height-1.0 $x+0.25 $height
set x [dict get $spine ICOPY]
via via2 $x $height-0.5
pin ICOPY metal2 $x-0.25 $height-1.0 $x+0.25 $height

# substrate tap ring
foreach side [list "0 0 $width $ring" "0 $height-$ring $width $height" \
                  "0 0 $ring $height" "$width-$ring 0 $width $height"] {
    lassign $side x1 y1 x2 y2
    tap $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect mcon $x1+0.215 $y1+0.215 $x2-0.215 $y2-0.215
}
pin VSS metal1 10.0 0 12.0 $ring

finish trim_mirror
