source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable target_na 5.0
    variable codes 16
}

# mean output current at the end of the last long stretch of each code, in
# code order (rows are time, supply, IOUT, TRIM3, TRIM2, TRIM1, TRIM0, IOUT2,
# and column picks the output). The window ends guard seconds early, because
# the last row of a stretch may see the next edge.
proc trim::code_currents {rows {column 2} {span 50e-6} {guard 10e-6}} {
    variable codes
    set times [measure::column $rows 0]
    set codes_held [measure::trim_codes [measure::column $rows 1] \
        [measure::column $rows 3] [measure::column $rows 4] \
        [measure::column $rows 5] [measure::column $rows 6]]
    set found [measure::code_means $times $codes_held [measure::column $rows $column] $span $guard]
    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $found $code]} {
            error "code [format %04b $code] is never held for [expr {($span + $guard) * 1e6}] us"
        }
        lappend currents [dict get $found $code]
    }
    return $currents
}

proc trim::figures {currents} {
    variable target_na
    variable codes
    if {[llength $currents] != $codes} {
        error "expected $codes currents, got [llength $currents]"
    }
    set means [dict create]
    set code 0
    foreach current $currents {
        dict set means $code $current
        incr code
    }
    set best [measure::best_code $means $target_na]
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

# IOUT2/IOUT at the lowest, nominal and highest codes, and the largest
# distance of those ratios from 1 in percent
proc trim::ratio_figures {currents second} {
    variable codes
    if {[llength $currents] != $codes || [llength $second] != $codes} {
        error "expected $codes currents of each output, got [llength $currents] and [llength $second]"
    }
    set result [dict create]
    set worst 0.0
    foreach code {0 7 15} {
        set first [lindex $currents $code]
        if {$first <= 0} {
            error "IOUT at code [format %04b $code] is $first nA"
        }
        set ratio [expr {[lindex $second $code] / $first}]
        dict set result iout2_ratio_[format %04b $code] $ratio
        set worst [expr {max($worst, 100.0 * abs($ratio - 1.0))}]
    }
    dict set result iout2_ratio_error_pct $worst
    return $result
}

proc trim::main {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) $name] 8]
    set currents [code_currents $rows]
    dict for {figure value} [figures $currents] {
        measure::figure $figure $value
    }
    dict for {figure value} [ratio_figures $currents [code_currents $rows 7]] {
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
