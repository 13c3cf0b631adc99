package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts trim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim-test-[pid]]
file mkdir $scratch

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

proc pins {code supply} {
    set levels {}
    foreach weight {8 4 2 1} {
        lappend levels [expr {$code & $weight ? $supply : 0.0}]
    }
    return $levels
}

# a sweep like the bench's: code 0111 from the start, then every code for
# 0.3 ms; IOUT overshoots by 1 nA for 20 us after each change and settles to
# current(code); each change starts with a row that still decodes as the old
# code and a row of a third code, both carrying the overshoot
proc sweep {current {skip -1} {supply 1.5}} {
    set rows {}
    set step 5e-6
    for {set t 0.0} {$t < 1e-3 - 1e-9} {set t [expr {$t + $step}]} {
        lappend rows [list $t $supply 9.75 {*}[pins 7 $supply]]
    }
    set previous 7
    for {set code 0} {$code < 16} {incr code} {
        if {$code == $skip} continue
        set start [expr {1e-3 + $code * 3e-4}]
        set kick [expr {[{*}$current $code] + 1.0}]
        foreach glitch [list [expr {$previous | $code}] [expr {$previous & $code}] [expr {15 - $code}]] {
            if {$glitch != $previous && $glitch != $code} break
        }
        lappend rows [list [expr {$start + 0.2e-6}] $supply $kick {*}[pins $previous $supply]]
        lappend rows [list [expr {$start + 0.5e-6}] $supply $kick {*}[pins $glitch $supply]]
        for {set t $start} {$t < $start + 3e-4 - 1e-9} {set t [expr {$t + $step}]} {
            set value [{*}$current $code]
            if {$t - $start < 20e-6} {
                set value $kick
            }
            lappend rows [list [expr {$t + 1e-6}] $supply $value {*}[pins $code $supply]]
        }
        set previous $code
    }
    return $rows
}

proc ideal {scale code} {
    expr {$scale * 5.0 * (21 + $code) / 28.0}
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc write_rows {name rows} {
    set text ""
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    write_text $name $text
}

# currents per code

test code_currents-sweep {each code reads its settled current, not the overshoot or the start-up} -body {
    set currents [trim::code_currents [sweep {ideal 1.0}]]
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        if {![near [lindex $currents $code] [ideal 1.0 $code]]} {
            lappend wrong $code [lindex $currents $code]
        }
    }
    list [llength $currents] $wrong
} -result {16 {}}

test code_currents-missing {a code that is never held fails} -body {
    trim::code_currents [sweep {ideal 1.0} 9]
} -returnCodes error -match glob -result {code 1001 is never held*}

test code_currents-low_supply {a sweep at 1.2 V decodes the same} -body {
    lindex [trim::code_currents [sweep {ideal 1.0} -1 1.2]] 15
} -result [ideal 1.0 15]

# figures

test figures-nominal {a nominal sample needs no trim} -body {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [ideal 1.0 $code]
    }
    set result [trim::figures $currents]
    list [dict get $result best_code] [dict get $result within_5pct] \
        [near [dict get $result error_pct] 0.0 1e-9] \
        [near [dict get $result ratio_full_scale] [expr {36.0 / 21.0}]] \
        [near [dict get $result untrimmed_ratio] 1.0]
} -result {7 1 1 1 1}

test figures-high {a sample 35 % high trims down to code 0000} -body {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [ideal 1.35 $code]
    }
    set result [trim::figures $currents]
    list [dict get $result best_code] [near [dict get $result error_pct] 1.25] \
        [dict get $result within_5pct] [near [dict get $result untrimmed_ratio] 1.35] \
        [near [dict get $result untrimmed_na] 6.75]
} -result {0 1 1 1 1}

test figures-just_out {a sample 45 % high ends 8.75 % off, outside 5 %} -body {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [ideal 1.45 $code]
    }
    set result [trim::figures $currents]
    list [dict get $result best_code] [near [dict get $result error_pct] 8.75] \
        [dict get $result within_5pct]
} -result {0 1 0}

test figures-out_of_reach {a sample at half current cannot be trimmed} -body {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [ideal 0.5 $code]
    }
    set result [trim::figures $currents]
    list [dict get $result best_code] [near [dict get $result error_pct] [expr {100.0 * (1 - 0.5 * 36 / 28.0)}]] \
        [dict get $result within_5pct]
} -result {15 1 0}

test figures-stuck {a trim that does not act gives a ratio of 1} -body {
    dict get [trim::figures [lrepeat 16 5.0]] ratio_full_scale
} -result 1.0

test figures-dead {no current at code 0000 fails instead of dividing by it} -body {
    trim::figures [list 0.0 {*}[lrepeat 15 5.0]]
} -returnCodes error -match glob -result {IOUT at code 0000 is 0.0 nA}

test figures-count {fifteen currents fail} -body {
    trim::figures [lrepeat 15 5.0]
} -returnCodes error -match glob -result {expected 16 currents*}

# the post script as signoff runs it

set trim_script [file join [file dirname [file dirname [file normalize [info script]]]] scripts trim.tcl]

proc run_post {args} {
    set code [catch {exec env SIGNOFF_DIR=$::scratch [info nameofexecutable] $::trim_script {*}$args 2>@1} output]
    list $code $output
}

test post-figures {the script prints every figure from a sweep file} -body {
    write_rows good.dat [sweep {ideal 1.1}]
    lassign [run_post good.dat] code output
    list $code [regexp -line {^best_code = 4$} $output] [regexp -line {^within_5pct = 1$} $output] \
        [regexp -line {^ratio_full_scale = 1\.71429$} $output]
} -result {0 1 1 1}

test post-missing {a missing sweep file fails} -body {
    lindex [run_post nothing.dat] 0
} -result 1

test post-garbled {a garbled sweep file fails} -body {
    set rows [sweep {ideal 1.0}]
    lset rows 500 2 nan
    write_rows garbled.dat $rows
    lindex [run_post garbled.dat] 0
} -result 1

test post-columns {a sweep file without the supply column fails} -body {
    set rows {}
    foreach row [sweep {ideal 1.0}] {
        lappend rows [lreplace $row 1 1]
    }
    write_rows short.dat $rows
    lindex [run_post short.dat] 0
} -result 1

file delete -force $scratch
cleanupTests
