source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable target_na 5.0
    variable codes 16
}

# code spelt by the TRIM pins, TRIM3 first, each taken high above half the supply
proc trim::code {supply pins} {
    if {[llength $pins] != 4} {
        error "expected four TRIM pins: $pins"
    }
    set code 0
    foreach pin $pins {
        set code [expr {2 * $code + ($pin > 0.5 * $supply)}]
    }
    return $code
}

# stretches of rows that hold one code, as {code first last}
# (rows are time, supply, IOUT, TRIM3, TRIM2, TRIM1, TRIM0)
proc trim::segments {rows} {
    set segments {}
    set previous -1
    set index 0
    foreach row $rows {
        set code [code [lindex $row 1] [lrange $row 3 6]]
        if {$code != $previous} {
            lappend segments [list $code $index $index]
            set previous $code
        } else {
            lset segments end 2 $index
        }
        incr index
    }
    return $segments
}

# mean IOUT at the end of the last long stretch of each code
# Stretches shorter than least are pin edges and are skipped. The window ends
# guard seconds early, because the last row of a stretch may see the next edge.
proc trim::code_currents {rows {span 50e-6} {least 100e-6} {guard 10e-6}} {
    variable codes
    set times [measure::column $rows 0]
    set iout [measure::column $rows 2]
    set found [dict create]
    foreach segment [segments $rows] {
        lassign $segment code first last
        set start [lindex $times $first]
        set end [lindex $times $last]
        if {$end - $start < $least} continue
        set to [expr {$end - $guard}]
        dict set found $code [measure::window_mean $times $iout [expr {$to - $span}] $to]
    }
    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $found $code]} {
            error "code [format %04b $code] is never held for [expr {$least * 1e6}] us"
        }
        lappend currents [dict get $found $code]
    }
    return $currents
}

# code whose current lies nearest the target; the lower code wins a tie
proc trim::best_code {currents target} {
    set best -1
    set code 0
    foreach current $currents {
        set distance [expr {abs($current - $target)}]
        if {$best < 0 || $distance < $nearest} {
            set best $code
            set nearest $distance
        }
        incr code
    }
    if {$best < 0} {
        error "no currents to choose from"
    }
    return $best
}

proc trim::figures {currents} {
    variable target_na
    variable codes
    if {[llength $currents] != $codes} {
        error "expected $codes currents, got [llength $currents]"
    }
    set best [best_code $currents $target_na]
    set trimmed [lindex $currents $best]
    set error [expr {100.0 * abs($trimmed - $target_na) / $target_na}]
    set lowest [lindex $currents 0]
    if {$lowest <= 0} {
        error "IOUT at code 0000 is $lowest nA"
    }
    return [dict create \
        best_code $best \
        trimmed_na $trimmed \
        error_pct $error \
        within_5pct [expr {$error <= 5.0 ? 1 : 0}] \
        untrimmed_na [lindex $currents 7] \
        untrimmed_ratio [expr {[lindex $currents 7] / $target_na}] \
        ratio_full_scale [expr {[lindex $currents 15] / $lowest}]]
}

proc trim::main {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) $name] 7]
    dict for {figure value} [figures [code_currents $rows]] {
        measure::figure $figure $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/trim.tcl SWEEP_FILE"
        exit 2
    }
    if {[catch {trim::main [lindex $argv 0]} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
