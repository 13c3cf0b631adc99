source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_pmos_bank {} {
    set stacks {MPM MP1 MP4A MP4B MPO}
    set mpb_units 5
    set cascode_length 1.0

    set place {{name w l x y} {
        box {*}[lmap v [list [expr {$x - $l / 2 - 0.47}] [expr {$y - $w / 2 - 0.5}]] {format %.3fum $v}] \
            {*}[lmap v [list [expr {$x - $l / 2 - 0.47}] [expr {$y - $w / 2 - 0.5}]] {format %.3fum $v}]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w $w l $l nf 1 m 1 guard 0 full_metal 1
    }}

    # floorplan
    # the generator puts source and drain strips at l/2 + 0.145 from the centre and gate contacts
    # 0.205 to 0.435 beyond the channel edge
    set pitch_x 10.0
    set pitch_y 4.0
    for {set j 0} {$j < 9} {incr j} {lappend column [expr {6.0 + $j * $pitch_x}]}
    for {set p 0} {$p < 5} {incr p} {lappend row [expr {3.5 + $p * $pitch_y}]}
    set x_mpa [lindex $column 7]
    set x_mpb [lindex $column 8]
    set y_cascode [expr {[lindex $row 4] + 4.5}]
    set bottom [expr {[lindex $row 0] - 2.0}]
    set top [expr {[lindex $row 4] + 2.0}]
    set width [expr {$x_mpb + 6.8}]
    set height [expr {$y_cascode + 4.0}]

    load core_pbank

    # n-well and n-tap ring
    rect nwell 0 0 $width $height
    foreach side [list "0.3 0.3 $width-0.3 0.8" "0.3 $height-0.8 $width-0.3 $height-0.3" \
                      "0.3 0.3 0.8 $height-0.3" "$width-0.8 0.3 $width-0.3 $height-0.3"] {
        lassign $side x1 y1 x2 y2
        foreach layer {nsubdiff locali metal1} {rect $layer $x1 $y1 $x2 $y2}
        foreach layer {nsubdiffcont mcon} {rect $layer $x1+0.165 $y1+0.165 $x2-0.165 $y2-0.165}
    }

    # unit roles: name w l x y
    set units {}
    for {set p 0} {$p < 5} {incr p} {
        set y [lindex $row $p]
        for {set c 0} {$c < 5} {incr c} {
            set stack [lindex $stacks [expr {($c - $p + 5) % 5}]]
            lappend units [list ${stack}_[expr {4 - $p}] 1.5 8.0 [lindex $column $c+1] $y]
        }
        lappend units [list MPA_[expr {4 - $p}] 0.75 8.0 $x_mpa $y]
        if {$p < $mpb_units} {
            lappend units [list MPB_[expr {$mpb_units - 1 - $p}] 0.5 8.0 $x_mpb $y]
        }
    }

    # units, source stub down and drain stub up to the channel centres
    foreach unit $units {
        lassign $unit name w l x y
        apply $place $name $w $l $x $y
        set source [expr {$x - $l / 2 - 0.145}]
        set drain [expr {$x + $l / 2 + 0.145}]
        via via1 $source $y
        via via1 $drain $y
        rect metal2 $source-0.13 $y-2 $source+0.13 $y
        rect metal2 $drain-0.13 $y $drain+0.13 $y+2
        rect metal1 $x-1 $y+$w/2+0.205 $x+1 $y+2
        rect metal1 $x-1 $y-2 $x+1 $y-$w/2-0.205
    }

    # dummies, every terminal on VDD
    foreach j {0 6} {
        set x [lindex $column $j]
        foreach p {0 1 2 3 4} {
            set y [lindex $row $p]
            apply $place dummy_${j}_$p 1.5 8.0 $x $y
            rect metal1 $x-4.26 $y+0.6 $x+4.26 $y+1.185
            rect metal1 $x-4.26 $y-1.185 $x+4.26 $y-0.6
            via via1 $x $y+0.89
        }
        rect metal2 $x-0.2 $bottom-0.3 $x+0.2 $top-0.9
    }

    # series joins, drain at (row, column) to source at (row + 1, column + 1)
    for {set p 0} {$p < 4} {incr p} {
        set y [expr {[lindex $row $p] + 2.0}]
        for {set c 1} {$c < 5} {incr c} {
            rect metal2 [lindex $column $c]+4.015 $y-0.15 [lindex $column $c+1]-4.015 $y+0.15
        }
        via via2 [lindex $column 5]+4.145 $y
        via via2 [lindex $column 1]-4.145 $y
        rect metal3 [lindex $column 1]-4.345 $y-0.2 [lindex $column 5]+4.345 $y+0.2
        rect metal2 $x_mpa-4.275 $y-0.15 $x_mpa+4.275 $y+0.15
        if {$p < $mpb_units - 1} {
            rect metal2 $x_mpb-4.275 $y-0.15 $x_mpb+4.275 $y+0.15
        }
    }

    # PG and PCAS bars, PG spines, VDD bus
    for {set p -1} {$p < 5} {incr p} {
        set y [expr {[lindex $row 0] + 2.0 + $p * $pitch_y}]
        rect metal1 [lindex $column 1]-5.4 $y-0.3 $x_mpa+3.98 $y+0.3
        if {$p < $mpb_units} {
            rect metal1 $x_mpb-3.98 $y-0.3 $x_mpb+5.4 $y+0.3
        }
    }
    rect metal1 [lindex $column 1]-5.4 $bottom-0.3 [lindex $column 1]-4.6 $top+0.3
    rect metal1 [lindex $column 5]+4.6 $bottom-0.3 [lindex $column 5]+5.4 $top+0.3
    rect metal2 0.3 $bottom-0.3 $width-0.3 $bottom+0.3
    via via1 0.55 $bottom
    via via1 $width-0.55 $bottom

    # MPB diode and PCAS spine
    via via1 $x_mpb+4.145 [lindex $row $mpb_units-1]+2
    rect metal1 $x_mpb+4.6 $bottom-0.3 $x_mpb+5.4 $y_cascode+2.6
    via via1 $x_mpb+5 $y_cascode+2.4
    rect metal2 $x_mpb+4.75 $y_cascode+2.2 $x_mpb+5.25 $height
    dict set pads PCAS [expr {$x_mpb + 5}]

    # cascodes: name w column drain, each source sits over its stack's output stub
    set l $cascode_length
    foreach cascode {{MP1C 1.5 1 SG} {MP4C 3.0 2 G4} {MPOC 1.5 4 ICOPY} {MPMC 1.5 5 PG}} {
        lassign $cascode name w j net
        set x [expr {[lindex $column $j] + 4.29 + $l / 2}]
        set drain [expr {$x + $l / 2 + 0.145}]
        apply $place $name $w $l $x $y_cascode
        rect metal1 $x-min(1,$l/2-0.02) $y_cascode+$w/2+0.205 $x+min(1,$l/2-0.02) $y_cascode+2.6
        via via1 $drain $y_cascode
        rect metal2 $drain-0.13 $y_cascode $drain+0.13 $height
        dict set pads $net $drain
    }
    rect metal1 [lindex $column 1]+4.3 $y_cascode+2.2 $x_mpb+5.4 $y_cascode+2.6

    # stack outputs to the cascode sources
    foreach j {1 2 4} {
        rect metal2 [lindex $column $j]+4.015 $top [lindex $column $j]+4.275 $y_cascode
    }
    rect metal2 [lindex $column 2]+4.015 $top-0.15 [lindex $column 3]+4.275 $top+0.15
    rect metal2 [lindex $column 5]+4.015 $top [lindex $column 5]+4.275 $height
    dict set pads am [expr {[lindex $column 5] + 4.145}]
    via via1 [lindex $column 1]+4.145 $y_cascode
    via via1 [lindex $column 2]+4.145 $y_cascode
    via via1 [lindex $column 5]+4.145 $y_cascode

    # MPO stack to MPOC
    via via1 [lindex $column 4]+4.145 $y_cascode

    # MPMC drain down to the top PG bar, NCAS up from MPA
    set drain [expr {[lindex $column 5] + 4.435 + $l}]
    rect metal2 $drain-0.13 $top $drain+0.13 $y_cascode
    via via1 $drain $top
    rect metal2 $x_mpa+4.015 $top $x_mpa+4.275 $height
    dict set pads NCAS [expr {$x_mpa + 4.145}]

    # connection points: pads on the top edge, VDD on the ring
    dict for {net x} $pads {
        set pad [list metal2 {*}[lmap v [list $x-0.25 $height-1 $x+0.25 $height] {format %.3f [expr $v]}]]
        rect {*}$pad
        dict set pins $net [list $pad]
    }
    foreach side [list "0.3 0.3 $width-0.3 0.8" "0.3 0.3 0.8 $height-0.3" "$width-0.8 0.3 $width-0.3 $height-0.3"] {
        dict lappend pins VDD [list metal1 {*}[lmap v $side {format %.3f [expr $v]}]]
    }
    return $pins
}

proc draw_ptat_pair {} {
    # unit roles, left to right
    set roles {dummy m3 m3 m3 m3 m3 m4 m3 m3 m3 m3 m3 dummy}

    # gate, source and drain nets of each role
    set nets [dict create \
        m3    {G4 VREF D3} \
        m4    {G4 VSS G4} \
        dummy {VSS VSS VSS}]

    # lower buses on metal2, bottom edge of each
    set bus [dict create VSS 1.2 VREF 2.5 D3 3.8 G4 5.1]
    set bus_width 0.8
    set upper_bus 15.4
    set vss_level [dict get $bus VSS]
    set vref_level [dict get $bus VREF]
    set d3_level [dict get $bus D3]
    set g4_level [dict get $bus G4]

    # placement
    set ring 0.6
    set pitch 6.2
    set row_x 2.6
    set row_y 6.4
    set count [llength $roles]
    set row_end [expr {$row_x + ($count - 1) * $pitch + 5.58 + 0.3}]
    set cascode_x [expr {$row_x + $count * $pitch}]
    set width [expr {$cascode_x + 3.2}]
    set height 19.0

    set caller [cellname list self]
    load core_ptat

    # Offsets below are the generator's geometry for these sizes with botc 0,
    # measured from each instance's lower-left corner.
    set shapes {}
    set index 0
    foreach role $roles {
        set x [expr {$row_x + $index * $pitch}]
        box values ${x}um ${row_y}um ${x}um ${row_y}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt ${role}_$index \
            w 8 l 5 nf 1 m 1 guard 0 full_metal 1 botc 0
        lassign [dict get $nets $role] gate source drain

        # source and drain strips down to the buses
        foreach net [list $source $drain] center [list [expr {$x + 0.145}] [expr {$x + 5.435}]] {
            set left [expr {$center - 0.15}]
            set right [expr {$center + 0.15}]
            set level [dict get $bus $net]
            lappend shapes [list m1 $left $vss_level $right [expr {$row_y + 1.13}]]
            lappend shapes [list via1 $left [expr {$level + 0.1}] $right [expr {$level + 0.7}]]
        }

        # gate stub up to the gate bus, or on to the ring for a dummy
        set center [expr {$x + 2.79}]
        set left [expr {$center - 0.3}]
        set right [expr {$center + 0.3}]
        if {$gate eq "VSS"} {
            lappend shapes [list m1 $left [expr {$row_y + 8.29}] $right [expr {$height - 0.3}]]
        } else {
            lappend shapes [list m1 $left [expr {$row_y + 8.29}] $right [expr {$upper_bus + $bus_width}]]
            lappend shapes [list via1 $left [expr {$upper_bus + 0.1}] $right [expr {$upper_bus + 0.7}]]
        }
        incr index
    }

    # cascode MNC3
    box values ${cascode_x}um ${row_y}um ${cascode_x}um ${row_y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt mnc3 \
        w 10 l 1 nf 1 m 1 guard 0 full_metal 1 botc 0
    set d3_left [expr {$cascode_x - 0.005}]
    set pg_left [expr {$cascode_x + 1.285}]
    set ncas_left [expr {$cascode_x + 0.49}]
    set pg_level $vref_level
    set ncas_level 17.0
    lappend shapes [list m1 $d3_left $d3_level [expr {$d3_left + 0.3}] [expr {$row_y + 1.13}]]
    lappend shapes [list via1 $d3_left [expr {$d3_level + 0.1}] [expr {$d3_left + 0.3}] [expr {$d3_level + 0.7}]]
    lappend shapes [list m1 $pg_left $pg_level [expr {$pg_left + 0.3}] [expr {$row_y + 1.13}]]
    lappend shapes [list via1 $pg_left [expr {$pg_level + 0.1}] [expr {$pg_left + 0.3}] [expr {$pg_level + 0.7}]]
    lappend shapes [list m2 $pg_left $pg_level $width [expr {$pg_level + $bus_width}]]
    lappend shapes [list m1 $ncas_left [expr {$row_y + 10.29}] [expr {$ncas_left + 0.6}] [expr {$ncas_level + $bus_width}]]
    lappend shapes [list via1 $ncas_left [expr {$ncas_level + 0.1}] [expr {$ncas_left + 0.6}] [expr {$ncas_level + 0.7}]]
    lappend shapes [list m2 $ncas_left $ncas_level $width [expr {$ncas_level + $bus_width}]]

    # buses, with G4 closed on the left
    lappend shapes [list m2 0 $vss_level $width [expr {$vss_level + $bus_width}]]
    lappend shapes [list m2 0 $vref_level $row_end [expr {$vref_level + $bus_width}]]
    lappend shapes [list m2 0 $d3_level [expr {$d3_left + 0.4}] [expr {$d3_level + $bus_width}]]
    lappend shapes [list m2 1.2 $g4_level $row_end [expr {$g4_level + $bus_width}]]
    lappend shapes [list m2 1.2 $g4_level 2.0 [expr {$upper_bus + $bus_width}]]
    lappend shapes [list m2 0 $upper_bus $row_end [expr {$upper_bus + $bus_width}]]

    # substrate tap ring, tied to the VSS bus at both sides
    set inner_x [expr {$width - $ring}]
    set inner_y [expr {$height - $ring}]
    foreach side [list \
            [list 0 0 $width $ring] [list 0 $inner_y $width $height] \
            [list 0 0 $ring $height] [list $inner_x 0 $width $height]] {
        lassign $side x1 y1 x2 y2
        foreach layer {psd li m1} {
            lappend shapes [list $layer $x1 $y1 $x2 $y2]
        }
    }
    set low [expr {$ring + 0.1}]
    set high_x [expr {$width - $ring - 0.1}]
    set high_y [expr {$height - $ring - 0.1}]
    foreach layer {psc mcon} {
        lappend shapes [list $layer $low 0.215 $high_x 0.385]
        lappend shapes [list $layer $low [expr {$height - 0.385}] $high_x [expr {$height - 0.215}]]
        lappend shapes [list $layer 0.215 $low 0.385 $high_y]
        lappend shapes [list $layer [expr {$width - 0.385}] $low [expr {$width - 0.215}] $high_y]
    }
    lappend shapes [list via1 0.15 [expr {$vss_level + 0.1}] 0.45 [expr {$vss_level + 0.7}]]
    lappend shapes [list via1 [expr {$width - 0.45}] [expr {$vss_level + 0.1}] [expr {$width - 0.15}] [expr {$vss_level + 0.7}]]

    # paint
    foreach shape $shapes {
        rect {*}$shape
    }
    load $caller

    # connection points
    set points {}
    foreach net {VSS VREF D3} {
        set level [dict get $bus $net]
        dict lappend points $net [list metal2 0 $level 1.0 [expr {$level + $bus_width}]]
    }
    dict lappend points VSS [list metal2 [expr {$width - 1.0}] $vss_level $width [expr {$vss_level + $bus_width}]]
    dict lappend points G4 [list metal2 0 $upper_bus 1.0 [expr {$upper_bus + $bus_width}]]
    dict lappend points PG [list metal2 [expr {$width - 1.0}] $pg_level $width [expr {$pg_level + $bus_width}]]
    dict lappend points NCAS [list metal2 [expr {$width - 1.0}] $ncas_level $width [expr {$ncas_level + $bus_width}]]
    return $points
}

proc draw_scm_pair {} {
    load core_scm

    # unit roles, bottom row first
    set rows {
        mn {dummy MNA MNB MNB MNA dummy}
        0 {dummy M1 M2 M1 M2 M1 M2 M1 M2 M1 dummy}
        1 {dummy M2 M1 M2 M1 M2 M1 M2 M1 M2 dummy}
    }

    # outline (um)
    set ring 0.6
    set width 155.0
    set height 11.6
    set left 1.6
    set row_y {mn 2.3 0 5.6 1 9.05}
    set pitch {mn 25.3 0 13.8 1 13.8}

    # generator outlines with the top gate contact only
    set device {mn {w 0.42 l 20} 0 {w 0.45 l 12.5} 1 {w 0.45 l 12.5}}
    set size {mn {20.58 0.99} 0 {13.08 1.02} 1 {13.08 1.02}}

    # The generator's source and drain strips are 0.23 um wide, too narrow
    # for a via1, so every strip is widened outward to 0.29 um.
    set strip_in 0.115
    set strip_half 0.145
    set gate_in 0.31

    # strap levels under each row
    set levels [dict create]
    foreach k {0 1} {
        dict set levels mn,$k [expr {[dict get $row_y mn] - 1.0 + 0.5 * $k}]
    }
    foreach row {0 1} {
        foreach k {0 1 2 3} {
            dict set levels $row,$k [expr {[dict get $row_y $row] - 1.8 + 0.5 * $k}]
        }
    }

    set via1 {{x y} {
        box values {*}[lmap v [list $x $y $x $y] {format %.3fum $v}]
        box grow c 0.13um
        paint via1
    }}
    set stack {{x y} {
        box values {*}[lmap v [list $x $y $x $y] {format %.3fum $v}]
        box grow c 0.2um
        paint metal3
        box grow c -0.015um
        paint metal2
        box grow c -0.045um
        paint via2
    }}

    # unit outlines and strip centres
    set outline [dict create]
    set strip [dict create]
    foreach {row roles} $rows {
        lassign [dict get $size $row] w h
        set p [dict get $pitch $row]
        for {set col 0} {$col < [llength $roles]} {incr col} {
            set x [expr {$left + $col * $p + ($p - $w) / 2}]
            dict set outline $row,$col [list $x [dict get $row_y $row] $w $h]
            dict set strip S,$row,$col [expr {$x + $strip_in}]
            dict set strip D,$row,$col [expr {$x + $w - $strip_in}]
        }
    }

    # guard ring
    foreach band [list \
            [list 0 0 $width $ring] [list 0 [expr {$height - $ring}] $width $height] \
            [list 0 0 $ring $height] [list [expr {$width - $ring}] 0 $width $height]] {
        foreach layer {psd locali metal1} {
            rect $layer {*}$band
        }
    }
    foreach {layer inner outer} {psc 0.12 0.29 mcon 0.37 0.54} {
        set right [expr {$width - $inner}]
        set top [expr {$height - $inner}]
        rect $layer $inner $inner $right $outer
        rect $layer $inner [expr {$height - $outer}] $right $top
        rect $layer $inner $inner $outer $top
        rect $layer [expr {$width - $outer}] $inner $right $top
    }

    # place units
    set units [dict create M1 {} M2 {} MNA {} MNB {}]
    set dummies {}
    foreach {row roles} $rows {
        set col 0
        foreach role $roles {
            lassign [dict get $outline $row,$col] x y
            box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            if {$role eq "dummy"} {
                set name DUMMY_[llength $dummies]
                lappend dummies $row,$col
            } else {
                set name ${role}_[llength [dict get $units $role]]
                dict lappend units $role $row,$col
            }
            magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name {*}[dict get $device $row] \
                nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0
            incr col
        }
    }

    # source and drain strips down to the strap levels
    set vss_strips [list S,[lindex [dict get $units MNA] 0] S,[lindex [dict get $units MNB] 0]]
    foreach unit $dummies {
        lappend vss_strips S,$unit D,$unit
    }
    dict for {key xs} $strip {
        lassign [split $key ,] side row col
        lassign [dict get $outline $row,$col] x y w h
        if {$row ne "mn"} {
            set bottom [expr {[dict get $levels $row,0] - 0.2}]
        } elseif {$key in $vss_strips} {
            set bottom [expr {$ring / 2}]
        } else {
            set bottom [expr {$y - 1.2}]
        }
        rect metal1 [expr {$xs - $strip_half}] $bottom [expr {$xs + $strip_half}] [expr {$y + $h - 0.44}]
    }

    # gate rails over the active units
    foreach {row roles} $rows {
        lassign [dict get $outline $row,1] x1 y w h
        lassign [dict get $outline $row,[expr {[llength $roles] - 2}]] x2
        set top [expr {$row eq "mn" ? $y + $h - 0.05 : $y + 1.25}]
        rect metal1 [expr {$x1 + $gate_in}] [expr {$y + $h - 0.28}] [expr {$x2 + $w - $gate_in}] $top
    }

    # dummies to the ring
    set ring_left [expr {$ring / 2}]
    set ring_right [expr {$width - $ring / 2}]
    foreach unit $dummies {
        lassign [split $unit ,] row col
        lassign [dict get $outline $unit] x y w h
        set gate_y1 [expr {$y + $h - 0.28}]
        set gate_y2 [expr {$y + $h - 0.05}]
        if {$col == 0} {
            rect metal1 $ring_left $gate_y1 [expr {$x + $gate_in}] $gate_y2
        } else {
            rect metal1 [expr {$x + $w - $gate_in}] $gate_y1 $ring_right $gate_y2
        }
        if {$row eq "mn"} continue
        set y0 [dict get $levels $row,0]
        if {$col == 0} {
            set x1 $ring_left
            set x2 [expr {[dict get $strip D,$unit] + $strip_half}]
        } else {
            set x1 [expr {[dict get $strip S,$unit] - $strip_half}]
            set x2 $ring_right
        }
        rect metal1 $x1 [expr {$y0 - 0.15}] $x2 [expr {$y0 + 0.15}]
    }

    # series joins; a stack that changes row leaves from the top level of
    # its lower row and climbs on metal2 beside the last drain of that row
    set hop_level {mn,MNA 1 mn,MNB 0 0,M1 2 0,M2 1 1,M1 2 1,M2 3}
    set climb_level {M1 1 M2 0}
    foreach role {M1 M2 MNA MNB} {
        set chain [dict get $units $role]
        foreach from [lrange $chain 0 end-1] to [lrange $chain 1 end] {
            set row1 [lindex [split $from ,] 0]
            set row2 [lindex [split $to ,] 0]
            set xd [dict get $strip D,$from]
            set xs [dict get $strip S,$to]
            if {$row1 eq $row2} {
                set y [dict get $levels $row1,[dict get $hop_level $row1,$role]]
                rect metal2 [expr {$xd - 0.16}] [expr {$y - 0.16}] [expr {$xs + 0.16}] [expr {$y + 0.16}]
                apply $via1 $xd $y
                apply $via1 $xs $y
                continue
            }
            set y1 [dict get $levels $row1,3]
            set y2 [dict get $levels $row2,[dict get $climb_level $role]]
            rect metal2 [expr {$xd - 0.16}] [expr {$y1 - 0.16}] [expr {$xd + 0.16}] [expr {$y2 + 0.16}]
            rect metal2 [expr {$xs - 0.16}] [expr {$y2 - 0.16}] [expr {$xd + 0.16}] [expr {$y2 + 0.16}]
            apply $via1 $xd $y1
            apply $via1 $xs $y2
        }
    }

    # M1 bottom source to the dummy tie
    set unit [lindex [dict get $units M1] 0]
    set y0 [dict get $levels [lindex [split $unit ,] 0],0]
    rect metal1 $ring_left [expr {$y0 - 0.15}] [expr {[dict get $strip S,$unit] + $strip_half}] [expr {$y0 + 0.15}]

    # VREF: M2 bottom source and M1 top drain up to a bus over the top ring
    set bus_y [expr {$height - $ring / 2}]
    set first [lindex [dict get $units M2] 0]
    set last [lindex [dict get $units M1] end]
    set vref_x [list [dict get $strip S,$first] [dict get $strip D,$last]]
    foreach x $vref_x y [list \
            [dict get $levels [lindex [split $first ,] 0],3] \
            [dict get $levels [lindex [split $last ,] 0],2]] {
        apply $via1 $x $y
        apply $stack $x $y
        rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $bus_y
        apply $stack $x $bus_y
    }
    set vref_bus [list metal2 [expr {[lindex $vref_x 0] - 0.5}] [expr {$height - $ring}] \
        [expr {[lindex $vref_x 1] + 0.5}] $height]
    rect {*}$vref_bus

    # SG: M2 top drain onto its rail, both rails joined on metal3 in the gap
    # between two columns so that no channel lies under it
    set unit [lindex [dict get $units M2] end]
    lassign [dict get $outline $unit] x y w
    rect metal1 [expr {$x + $w - $gate_in}] [expr {$y + 0.13}] [expr {$x + $w + 0.03}] [expr {$y + 1.25}]
    set rail_y [lmap row {0 1} {expr {[dict get $row_y $row] + 0.995}}]
    set xj [expr {$left + 6 * [dict get $pitch 0]}]
    foreach y $rail_y {
        apply $via1 $xj $y
        apply $stack $xj $y
    }
    rect metal3 [expr {$xj - 0.2}] [lindex $rail_y 0] [expr {$xj + 0.2}] [lindex $rail_y 1]
    set xg [expr {$x + $w / 2}]
    set y [lindex $rail_y 1]
    rect metal2 [expr {$xg - 0.25}] [expr {$y - 0.16}] [expr {$xg + 0.25}] $height
    apply $via1 $xg $y
    set sg_pin [list metal2 [expr {$xg - 0.25}] [expr {$height - $ring}] [expr {$xg + 0.25}] $height]

    # NCAS diode onto its rail, NCAS and PCAS down to the bottom edge
    set unit [lindex [dict get $units MNA] end]
    lassign [dict get $outline $unit] x y w h
    rect metal1 [expr {$x + $w - $gate_in}] [expr {$y + 0.13}] [expr {$x + $w + 0.03}] [expr {$y + $h - 0.05}]
    set y [dict get $levels mn,0]
    set pins [dict create \
        VSS [list [list metal1 0 0 $ring $height] [list metal1 [expr {$width - $ring}] 0 $width $height]] \
        SG [list $sg_pin] \
        VREF [list $vref_bus]]
    foreach {net role} {NCAS MNA PCAS MNB} {
        set xd [dict get $strip D,[lindex [dict get $units $role] end]]
        rect metal2 [expr {$xd - 0.25}] 0 [expr {$xd + 0.25}] [expr {$y + 0.16}]
        apply $via1 $xd $y
        dict set pins $net [list [list metal2 [expr {$xd - 0.25}] 0 [expr {$xd + 0.25}] $ring]]
    }
    return $pins
}

# a vertical strap of width 0.4 centred on x
proc riser {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# arrays
load core
set bank [draw_pmos_bank]
load core
set ptat [draw_ptat_pair]
load core
set scm [draw_scm_pair]
load core

set ptat_x 96.8
set scm_y 42.0
place core_pbank 0 0
place core_ptat $ptat_x 0
place core_scm 0 $scm_y

# centre x of an array's first connection point on a net
proc pin_x {points net} {
    lassign [lindex [dict get $points $net] 0] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# routing channel between the bank and the scm: metal3 tracks, metal2 and metal4 risers
set track [dict create SG 29.8 G4 30.8 VREF 31.8 PG 32.8 NCAS 33.8 PCAS 34.8 VSS 35.8]
proc track {net x1 x2} {
    set y [dict get $::track $net]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# bank pins rise on metal2 to their tracks
foreach net {SG G4 PG NCAS PCAS} {
    set x [pin_x $bank $net]
    set y [dict get $track $net]
    riser metal2 $x 27.0 [expr {$y + 0.2}]
    via via2 $x $y
    set bank_x($net) $x
}

# ptat pins leave its sides on metal2 stubs, the higher pin on the inner riser
foreach {net side x} {G4 left 95.4 VREF left 93.6 NCAS right 184.7 PG right 186.2 VSS right 187.7} {
    lassign [lindex [dict get $ptat $net] [expr {$side eq "left" ? 0 : "end"}]] layer x1 y1 x2 y2
    set y [dict get $track $net]
    if {$side eq "left"} {
        rect metal2 $x-0.2 $y1 $ptat_x+$x2 $y2
    } else {
        rect metal2 $ptat_x+$x1 $y1 $x+0.2 $y2
    }
    riser metal2 $x $y1 [expr {$y + 0.2}]
    via via2 $x $y
    set ptat_riser($net) $x
}

# scm bottom pins drop on metal2, its top pins come down on metal4 over the array
set scm_top [expr {$scm_y + 11.3}]
foreach net {NCAS PCAS} {
    set x [pin_x $scm $net]
    set y [dict get $track $net]
    riser metal2 $x [expr {$y - 0.2}] [expr {$scm_y + 0.6}]
    via via2 $x $y
    set scm_x($net) $x
}
set scm_x(SG) [pin_x $scm SG]
set scm_x(VREF) 60.0
foreach net {SG VREF} {
    set x $scm_x($net)
    set y [dict get $track $net]
    via via2 $x $scm_top
    via via3 $x $scm_top
    riser metal4 $x [expr {$y - 0.2}] [expr {$scm_top + 0.2}]
    via via3 $x $y
}

# scm guard ring to the VSS track
set ring_x 154.7
riser metal2 $ring_x [expr {[dict get $track VSS] - 0.2}] [expr {$scm_y + 0.5}]
via via2 $ring_x [dict get $track VSS]
via via1 $ring_x [expr {$scm_y + 0.3}]

# tracks
track SG $bank_x(SG) $scm_x(SG)
track G4 $bank_x(G4) $ptat_riser(G4)
track VREF $scm_x(VREF) $ptat_riser(VREF)
track PG $bank_x(PG) $ptat_riser(PG)
track NCAS $bank_x(NCAS) $ptat_riser(NCAS)
track PCAS $bank_x(PCAS) $scm_x(PCAS)
track VSS $ring_x $ptat_riser(VSS)

# ports on the tracks, the pins and the rings
foreach {net x} {VREF 75.0 G4 75.0 PCAS 95.0 PG 170.0 NCAS 170.0 VSS 170.0} {
    set y [dict get $track $net]
    box values ${x}um [expr {$y - 0.2}]um ${x}um [expr {$y + 0.2}]um
    label $net c metal3
    port make
}
lassign [lindex [dict get $bank ICOPY] 0] layer x1 y1 x2 y2
rect metal2 $x1 $y1 $x2 $y2+1.0
label ICOPY c metal2
port make
rect metal1 10.0 0.3 12.0 0.8
label VDD c metal1
port make

# probed inner nets
set y [dict get $track SG]
box values 40.0um [expr {$y - 0.2}]um 40.0um [expr {$y + 0.2}]um
label SG c metal3
lassign [lindex [dict get $bank am] 0] layer x1 y1 x2 y2
rect metal2 $x1 $y1 $x2 $y2
label am c metal2
lassign [lindex [dict get $ptat D3] 0] layer x1 y1 x2 y2
rect metal2 $ptat_x+$x1 $y1 $ptat_x+$x2 $y2
label D3 c metal2

finish core
