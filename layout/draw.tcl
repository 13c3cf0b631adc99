# drawing in um, where a coordinate may be an expression of the caller's variables
proc rect {layer args} {
    box values {*}[lmap v $args {format %.3fum [uplevel 1 [list expr $v]]}]
    paint $layer
}

# via1 is wider than the device strips, so every cut carries its own metal pads
proc via {layer x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    lassign [dict get {
        via1 {0.13 0.16 0.13 metal1 metal2}
        via2 {0.2 0.2 0.14 metal2 metal3}
        via3 {0.25 0.25 0.16 metal3 metal4}
    } $layer] pad_x pad_y half lower upper
    rect $lower [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    rect $upper [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a tap ring of 0.5 um sides, contacted to local interconnect and metal1
proc ring {tap contact x1 y1 x2 y2} {
    foreach side [list "$x1 $y1 $x2 $y1+0.5" "$x1 $y2-0.5 $x2 $y2" "$x1 $y1 $x1+0.5 $y2" "$x2-0.5 $y1 $x2 $y2"] {
        lassign $side a b c d
        foreach layer [list $tap locali metal1] {rect $layer $a $b $c $d}
        foreach layer [list $contact mcon] {rect $layer $a+0.165 $b+0.165 $c-0.165 $d-0.165}
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# magic's own drc count for the build log, then the cell with its generated
# devices to GDS
proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc list count total] drc errors"
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}
