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
# code and a row of a third code, both carrying the overshoot. IOUT2 in the
# last column is IOUT times second(code).
proc sweep {current {skip -1} {supply 1.5} {second {gain 1.0}}} {
    set rows {}
    set step 5e-6
    for {set t 0.0} {$t < 1e-3 - 1e-9} {set t [expr {$t + $step}]} {
        lappend rows [list $t $supply 9.75 {*}[pins 7 $supply] 9.75]
    }
    set previous 7
    for {set code 0} {$code < 16} {incr code} {
        if {$code == $skip} continue
        set start [expr {1e-3 + $code * 3e-4}]
        set kick [expr {[{*}$current $code] + 1.0}]
        foreach glitch [list [expr {$previous | $code}] [expr {$previous & $code}] [expr {15 - $code}]] {
            if {$glitch != $previous && $glitch != $code} break
        }
        lappend rows [list [expr {$start + 0.2e-6}] $supply $kick {*}[pins $previous $supply] $kick]
        lappend rows [list [expr {$start + 0.5e-6}] $supply $kick {*}[pins $glitch $supply] $kick]
        for {set t $start} {$t < $start + 3e-4 - 1e-9} {set t [expr {$t + $step}]} {
            set value [{*}$current $code]
            if {$t - $start < 20e-6} {
                set value $kick
            }
            lappend rows [list [expr {$t + 1e-6}] $supply $value {*}[pins $code $supply] \
                [expr {$value * [{*}$second $code]}]]
        }
        set previous $code
    }
    return $rows
}

proc ideal {scale code} {
    expr {$scale * 5.0 * (21 + $code) / 28.0}
}

proc gain {value code} {
    return $value
}

# IOUT2/IOUT of each code from a list of code and gain pairs, 1 elsewhere
proc gains {pairs code} {
    if {[dict exists $pairs $code]} {
        return [dict get $pairs $code]
    }
    return 1.0
}

proc scaled {currents pairs} {
    set result {}
    set code 0
    foreach current $currents {
        lappend result [expr {$current * [gains $pairs $code]}]
        incr code
    }
    return $result
}

proc ideal_currents {} {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [ideal 1.0 $code]
    }
    return $currents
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

test code_currents-second {the last column gives IOUT2, not IOUT} -body {
    set currents [trim::code_currents [sweep {ideal 1.0} -1 1.5 {gain 1.02}] 7]
    list [near [lindex $currents 0] [expr {1.02 * [ideal 1.0 0]}]] \
        [near [lindex $currents 15] [expr {1.02 * [ideal 1.0 15]}]]
} -result {1 1}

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

# IOUT2/IOUT

test ratio-equal {equal outputs give ratios of 1} -body {
    set result [trim::ratio_figures [ideal_currents] [ideal_currents]]
    list [dict get $result iout2_ratio_0000] [dict get $result iout2_ratio_0111] \
        [dict get $result iout2_ratio_1111] [dict get $result iout2_ratio_error_pct]
} -result {1.0 1.0 1.0 0.0}

test ratio-nominal {IOUT2 3 % high at code 0111 alone} -body {
    set result [trim::ratio_figures [ideal_currents] [scaled [ideal_currents] {7 1.03}]]
    list [near [dict get $result iout2_ratio_0111] 1.03] [near [dict get $result iout2_ratio_0000] 1.0] \
        [near [dict get $result iout2_ratio_error_pct] 3.0]
} -result {1 1 1}

test ratio-worst_low_first {+1.5 % at 0000 and -2.5 % at 1111 give 2.5 %} -body {
    set result [trim::ratio_figures [ideal_currents] [scaled [ideal_currents] {0 1.015 15 0.975}]]
    near [dict get $result iout2_ratio_error_pct] 2.5
} -result 1

test ratio-worst_high_first {-2.5 % at 0000 and +1.5 % at 1111 give 2.5 %} -body {
    set result [trim::ratio_figures [ideal_currents] [scaled [ideal_currents] {0 0.975 15 1.015}]]
    near [dict get $result iout2_ratio_error_pct] 2.5
} -result 1

test ratio-half {IOUT2 at half of IOUT is 50 % off} -body {
    set result [trim::ratio_figures [ideal_currents] [scaled [ideal_currents] {0 0.5 7 0.5 15 0.5}]]
    list [near [dict get $result iout2_ratio_1111] 0.5] [near [dict get $result iout2_ratio_error_pct] 50.0]
} -result {1 1}

test ratio-other_codes {codes other than 0000, 0111 and 1111 are not judged} -body {
    set result [trim::ratio_figures [ideal_currents] [scaled [ideal_currents] {3 1.2 8 0.8}]]
    dict get $result iout2_ratio_error_pct
} -result 0.0

test ratio-dead {no IOUT at code 1111 fails instead of dividing by it} -body {
    trim::ratio_figures [lreplace [ideal_currents] 15 15 0.0] [ideal_currents]
} -returnCodes error -match glob -result {IOUT at code 1111 is 0.0 nA}

test ratio-count {fifteen IOUT2 currents fail} -body {
    trim::ratio_figures [ideal_currents] [lrange [ideal_currents] 0 14]
} -returnCodes error -match glob -result {expected 16 currents of each output*}

# the post script as signoff runs it

set trim_script [file join [file dirname [file dirname [file normalize [info script]]]] scripts trim.tcl]

proc run_post {args} {
    set code [catch {exec env SIGNOFF_DIR=$::scratch [info nameofexecutable] $::trim_script {*}$args 2>@1} output]
    list $code $output
}

test post-figures {the script prints every figure from a sweep file} -body {
    write_rows good.dat [sweep {ideal 1.1} -1 1.5 {gains {0 0.99 15 1.04}}]
    lassign [run_post good.dat] code output
    list $code [regexp -line {^best_code = 4$} $output] [regexp -line {^within_5pct = 1$} $output] \
        [regexp -line {^ratio_full_scale = 1\.71429$} $output] \
        [regexp -line {^iout2_ratio_0000 = 0\.99$} $output] [regexp -line {^iout2_ratio_0111 = 1$} $output] \
        [regexp -line {^iout2_ratio_error_pct = 4$} $output]
} -result {0 1 1 1 1 1 1}

test post-one_output {a sweep file without the IOUT2 column fails} -body {
    set rows {}
    foreach row [sweep {ideal 1.0}] {
        lappend rows [lrange $row 0 6]
    }
    write_rows one_output.dat $rows
    lindex [run_post one_output.dat] 0
} -result 1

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
