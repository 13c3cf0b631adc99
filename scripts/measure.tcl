# waveform measurements shared by the benches' post scripts

namespace eval measure {}

# rows of numbers from an ngspice wrdata file; a short, empty or garbled file is an error
proc measure::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "no such table: $path"
    }
    set rows {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "unparsed line in $path: $line"
            }
        }
        if {$columns && [llength $line] != $columns} {
            close $channel
            error "expected $columns columns in $path: $line"
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 2} {
        error "table $path holds [llength $rows] rows"
    }
    return $rows
}

# one column of a table
proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# mean of a signal over a time window, by the trapezoid rule
proc measure::window_mean {times values from to} {
    set area 0.0
    set span 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} continue
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} continue
        set v0 [interpolate $t0 [lindex $values [expr {$i - 1}]] $t1 [lindex $values $i] $a]
        set v1 [interpolate $t0 [lindex $values [expr {$i - 1}]] $t1 [lindex $values $i] $b]
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span <= 0} {
        error "window $from to $to holds no samples"
    }
    return [expr {$area / $span}]
}

proc measure::interpolate {t0 v0 t1 v1 t} {
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# print a figure the way the benches do
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
