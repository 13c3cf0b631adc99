source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval layout_png {
    variable drawn {NWELL DIFF TAP POLY LI MET1 MET2 MET3 MET4}
}

# CIF layer name -> GDS layer/datatype. Magic names the CIF layers as in the
# tech file's gdsii output style, which also gives each layer's GDS number.
proc layout_png::gds_numbers {tech} {
    set numbers [dict create]
    set inside 0
    set layer ""
    foreach line [split $tech \n] {
        set line [string trim $line]
        if {$line eq "cifoutput"} {
            set inside 1
        } elseif {$inside && [regexp {^style\s+(\S+)} $line -> style] && $style ne "gdsii"} {
            break
        } elseif {$inside && $line eq "end"} {
            break
        } elseif {$inside && [regexp {^layer\s+(\S+)} $line -> layer]} {
        } elseif {$inside && $layer ne "" && [regexp {^calma\s+(\d+)\s+(\d+)} $line -> number type]} {
            dict set numbers $layer $number/$type
            set layer ""
        }
    }
    if {[dict size $numbers] == 0} {
        error "no gdsii output style in the tech file"
    }
    return $numbers
}

# GDS layer/datatype -> fill colour, from the KLayout layer properties
proc layout_png::colours {lyp} {
    set colours [dict create]
    foreach block [regexp -all -inline {<properties>.*?</properties>} $lyp] {
        if {[regexp {<fill-color>(#[0-9a-fA-F]{6})</fill-color>} $block -> colour]
                && [regexp {<source>(\d+/\d+)@} $block -> source]} {
            dict set colours $source $colour
        }
    }
    if {[dict size $colours] == 0} {
        error "no layer colours in the layer properties"
    }
    return $colours
}

# boxes of a flat CIF as layer -> list of {x1 y1 x2 y2} in um
proc layout_png::boxes {cif} {
    if {![regexp {DS\s+\d+\s+(\d+)\s+(\d+);} $cif -> scale_a scale_b]} {
        error "no symbol definition in the CIF"
    }
    set scale [expr {0.01 * $scale_a / double($scale_b)}]
    set result [dict create]
    set layer ""
    foreach command [split $cif \;] {
        set command [string trim $command]
        if {[regexp {^L\s+(\S+)$} $command -> layer]} {
            continue
        }
        if {[regexp {^P\s} $command] || [regexp {^W\s} $command]} {
            error "the CIF holds polygons or wires, which this drawing does not read"
        }
        if {[regexp {^B\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $command -> length width x y]} {
            if {$layer eq ""} {
                error "a box comes before any layer"
            }
            dict lappend result $layer [list \
                [expr {($x - $length / 2.0) * $scale}] [expr {($y - $width / 2.0) * $scale}] \
                [expr {($x + $length / 2.0) * $scale}] [expr {($y + $width / 2.0) * $scale}]]
        }
    }
    return $result
}

proc layout_png::script {boxes numbers colours png title} {
    variable drawn
    set xs {}
    set ys {}
    set objects {}
    set index 0
    foreach layer $drawn {
        if {![dict exists $boxes $layer]} {
            continue
        }
        if {![dict exists $numbers $layer] || ![dict exists $colours [dict get $numbers $layer]]} {
            error "no colour for layer $layer"
        }
        set colour [dict get $colours [dict get $numbers $layer]]
        foreach box [dict get $boxes $layer] {
            lassign $box x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
            lappend objects "set object [incr index] rect from $x1,$y1 to $x2,$y2 fc rgb \"$colour\" fs transparent solid 0.45 noborder"
        }
    }
    if {$index == 0} {
        error "nothing to draw"
    }
    set x_low [tcl::mathfunc::min {*}$xs]
    set x_high [tcl::mathfunc::max {*}$xs]
    set y_low [tcl::mathfunc::min {*}$ys]
    set y_high [tcl::mathfunc::max {*}$ys]
    set width 1400
    set height [expr {int(120 + 1240 * ($y_high - $y_low) / ($x_high - $x_low))}]
    return [join [list \
        "set terminal pngcairo size $width,$height font \"sans,11\"" \
        "set output \"$png\"" \
        "set title \"$title\"" \
        "set xlabel \"x (um)\"" \
        "set ylabel \"y (um)\"" \
        "set size ratio -1" \
        "set xrange \[$x_low:$x_high\]" \
        "set yrange \[$y_low:$y_high\]" \
        "unset key" \
        {*}$objects \
        "plot NaN notitle"] \n]
}

proc layout_png::main {cif tech lyp png title} {
    set plot [script [boxes [measure::read_text $cif]] [gds_numbers [measure::read_text $tech]] \
        [colours [measure::read_text $lyp]] $png $title]
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel $plot
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh scripts/layout_png.tcl CIF TECH LYP PNG TITLE"
        exit 2
    }
    if {[catch {layout_png::main {*}$argv} message]} {
        puts stderr "layout_png: $message"
        exit 1
    }
}
