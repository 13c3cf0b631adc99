package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch

proc write_table {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# tables

test read_table-good {rows of numbers} -body {
    measure::read_table [write_table good.dat " 0.0 1.0e-9\n 1.0e-6 2.5e-9 \n\n 2.0e-6 -3e-9\n"] 2
} -result {{0.0 1.0e-9} {1.0e-6 2.5e-9} {2.0e-6 -3e-9}}

test read_table-missing {a missing table fails} -body {
    measure::read_table [file join $scratch nothing.dat]
} -returnCodes error -match glob -result {no such table*}

test read_table-garbled {a word among the numbers fails} -body {
    measure::read_table [write_table garbled.dat "0 1\n1 nan(x)\n2 3\n"]
} -returnCodes error -match glob -result {unparsed line*}

test read_table-nan {nan and inf fail although tcl reads them as doubles} -body {
    list [catch {measure::read_table [write_table nan.dat "0 1\n1 nan\n2 3\n"]}] \
        [catch {measure::read_table [write_table inf.dat "0 1\n1 -inf\n2 3\n"]}]
} -result {1 1}

test read_table-columns {a short row fails} -body {
    measure::read_table [write_table short_row.dat "0 1 2\n1 2\n"] 3
} -returnCodes error -match glob -result {expected 3 columns*}

test read_table-empty {a table of one row fails} -body {
    measure::read_table [write_table one_row.dat "0 1\n"]
} -returnCodes error -match glob -result {*holds 1 rows}

# window mean

test window_mean-ramp {mean of a ramp between samples} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    list [measure::window_mean $times $times 2 4] [measure::window_mean $times $times 2.5 3.5]
} -result {3.0 3.0}

test window_mean-step {a step is weighted by time} -body {
    measure::window_mean {0 1 1.000001 4} {1 1 3 3} 0 4
} -match glob -result {2.49999*}

test window_mean-outside {a window past the run fails} -body {
    measure::window_mean {0 1 2} {1 1 1} 3 4
} -returnCodes error -match glob -result {window 3 to 4 holds no samples}

# supply plateaus and line slope

set plateau_times {0 1 2 3 4 5 6 7 8 9 10}
set plateau_supply {0 1.2 1.2 1.2 1.2 1.5 1.8 1.8 1.8 1.8 1.8}

test plateau_window-ends {the last stretch at each level} -body {
    list [measure::plateau_window $plateau_times $plateau_supply 1.2 2] \
        [measure::plateau_window $plateau_times $plateau_supply 1.8 3]
} -result {{2 4} {7 10}}

test plateau_window-short {a stretch shorter than the window fails} -body {
    measure::plateau_window $plateau_times $plateau_supply 1.2 3.5
} -returnCodes error -match glob -result {*for less than 3.5 s}

test plateau_window-absent {a level never reached fails} -body {
    measure::plateau_window $plateau_times $plateau_supply 1.6 1
} -returnCodes error -match glob -result {supply never sits at 1.6 V}

test plateau_mean-levels {each level takes its own values} -body {
    set values {0 9 4 4 4 7 8 6 6 6 6}
    list [measure::plateau_mean $plateau_times $plateau_supply $values 1.2 2] \
        [measure::plateau_mean $plateau_times $plateau_supply $values 1.8 3]
} -result {4.0 6.0}

test line_slope-rising {endpoint slope over the mean} -body {
    near [measure::line_slope_pct_per_v 1.2 4.0e-9 1.8 4.06e-9] 2.4813895781637716
} -result 1

test line_slope-falling {a falling current gives the same slope negative} -body {
    near [measure::line_slope_pct_per_v 1.2 4.06e-9 1.8 4.0e-9] -2.4813895781637716
} -result 1

test line_slope-dead {no current fails} -body {
    measure::line_slope_pct_per_v 1.2 0 1.8 0
} -returnCodes error -match glob -result {no current*}

test line_slope-order {supply ends given the wrong way round fail} -body {
    measure::line_slope_pct_per_v 1.8 4e-9 1.2 4.1e-9
} -returnCodes error -match glob -result {supply ends in the wrong order*}

# vref against phi_t ln(JK)

test vref_error-high {two percent above at 27 C} -body {
    set ideal [expr {8.617333262e-5 * 300.15 * log(20)}]
    near [measure::vref_error_pct [expr {1.02 * $ideal}] 27 20] 2.0 1e-9
} -result 1

test vref_error-low {three percent below at 70 C} -body {
    set ideal [expr {8.617333262e-5 * 343.15 * log(20)}]
    near [measure::vref_error_pct [expr {0.97 * $ideal}] 70 20] -3.0 1e-9
} -result 1

test vref_error-value {77.48 mV is phi_t ln 20 at 27 C} -body {
    format %.2f [measure::vref_error_pct 0.07748 27 20]
} -result -0.01

test vref_error-temperature {70.51 mV is phi_t ln 20 at 0 C and 20 percent low at 70 C} -body {
    list [expr {abs([measure::vref_error_pct 0.070514 0 20]) < 0.005}] \
        [format %.2f [measure::vref_error_pct 0.070514 70 20]]
} -result {1 -20.40}

test vref_error-ratio {a ratio of one has no ptat voltage} -body {
    measure::vref_error_pct 0.08 27 1
} -returnCodes error -match glob -result {no ptat voltage*}

# start-up time and ripple

test ramp_start-delayed {the supply leaves zero at 2} -body {
    measure::ramp_start {0 1 2 3 4} {0 0 0 0.6 1.2}
} -result 2

test ramp_start-flat {a supply that never moves fails} -body {
    measure::ramp_start {0 1 2} {0 0 0}
} -returnCodes error -result {supply never ramps}

set settle_times {0 1 2 3 4 5 6}
set settle_values {0 1.0 5.0 0.5 1.0 1.0 1.0}

test settle_time-last {the spike does not count, the last crossing does} -body {
    near [measure::settle_time $settle_times $settle_values 0.9 0.5] 3.3
} -result 1

test settle_time-start {the time runs from the start of the ramp} -body {
    near [measure::settle_time $settle_times $settle_values 0.9 0] 3.8
} -result 1

test settle_time-falling {a signal that ends below the level fails} -body {
    measure::settle_time $settle_times {1 1 1 1 1 0.5 0.2} 0.9 0
} -returnCodes error -match glob -result {signal ends below*}

test settle_time-never {a signal never below the level shows no start} -body {
    measure::settle_time $settle_times {1 1 1 1 1 1 1} 0.9 0
} -returnCodes error -match glob -result {signal never lies below*}

test band_settle_time-overshoot {the last exit from the band counts, from above} -body {
    near [measure::band_settle_time $settle_times {0 1.0 5.0 0.5 1.019 1.005 1.0} 1.0 0.01 0.5] 4.1428571 1e-6
} -result 1

test band_settle_time-undershoot {a signal that creeps up enters from below} -body {
    near [measure::band_settle_time $settle_times {0 0 0.5 0.98 0.995 1.0 1.0} 1.0 0.01 0] 3.6666667 1e-6
} -result 1

test band_settle_time-wider {a band twice as wide lets the overshoot in} -body {
    near [measure::band_settle_time $settle_times {0 1.0 5.0 0.5 1.019 1.005 1.0} 1.0 0.02 0] 3.9248555 1e-6
} -result 1

test band_settle_time-ends-outside {a signal that ends outside the band fails} -body {
    measure::band_settle_time $settle_times {0 1 1 1 1 1 1.5} 1.0 0.01 0
} -returnCodes error -result {signal ends outside the band}

test band_settle_time-never {a signal that never leaves the band shows no start} -body {
    measure::band_settle_time $settle_times {1 1 1 1 1 1 1} 1.0 0.01 0
} -returnCodes error -match glob -result {signal never leaves*}

test peak_to_peak-window {only samples inside the window count} -body {
    measure::peak_to_peak {0 1 2 3 4} {9 2 3 1 -5} 1 3
} -result 2

test ripple_pct-square {a square of 0.02 on 2 is one percent} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-4}]
        lappend values [expr {$i % 2 ? 2.01 : 1.99}]
    }
    format %.4f [measure::ripple_pct $times $values 5e-3]
} -result 1.0000

test ripple_pct-dead {a current that ends at zero fails} -body {
    measure::ripple_pct {0 1 2} {0 0 0} 1
} -returnCodes error -match glob -result {no current*}

test ripple_pct-short {a run shorter than the window fails} -body {
    measure::ripple_pct {0 1 2} {1 1 1} 3
} -returnCodes error -match glob -result {run is shorter*}

# trim codes

test trim_codes-order {msb first, high above half the supply} -body {
    measure::trim_codes {1.5 1.5 1.5 1.2} {1.5 0 0 0.7} {0 1.5 0 0} {0 1.5 0 0} {0 1.5 1.5 0.5}
} -result {8 7 1 8}

set code_times {}
set code_codes {}
set code_values {}
for {set i 0} {$i < 60} {incr i} {
    lappend code_times [expr {$i * 1e-5}]
    set code [expr {$i < 20 ? 3 : $i == 20 ? 9 : $i < 40 ? 4 : 3}]
    lappend code_codes $code
    # a coupling spike on the last sample before every edge
    lappend code_values [expr {$i == 19 || $i == 39 ? 100.0 : 10.0 * $code + ($i < 20 ? 0 : 1)}]
}

test code_means-guard {spikes before each edge are left out, a later stretch wins} -body {
    set means [measure::code_means $code_times $code_codes $code_values 1e-4 1e-5]
    list [lsort -integer [dict keys $means]] [format %.6f [dict get $means 3]] [format %.6f [dict get $means 4]]
} -result {{3 4} 31.000000 41.000000}

test code_means-short {no stretch as long as the window fails} -body {
    measure::code_means $code_times $code_codes $code_values 1e-3 1e-5
} -returnCodes error -match glob -result {no code is held*}

# a stepped-code run at 70 C: code 0011 then 1100, 0.3 ms each, supply 1.5 V
proc stepped_code_run {celsius} {
    set lines {}
    for {set i 0} {$i < 60} {incr i} {
        set time [expr {$i * 1e-5}]
        set high [expr {$i >= 30}]
        set pins [list [expr {1.5 * $high}] [expr {1.5 * $high}] [expr {1.5 * !$high}] [expr {1.5 * !$high}]]
        set iout [expr {$high ? 6e-9 : 4e-9}]
        lappend lines "$time 1.5 $iout $celsius [join $pins { }]"
    }
    return [join $lines \n]
}

test temperature_code_means-known {each code's mean IOUT from the pins} -body {
    set means [measure::temperature_code_means [write_table stepped.dat [stepped_code_run 70]] 70]
    list [lsort -integer [dict keys $means]] [format %.3g [dict get $means 3]] [format %.3g [dict get $means 12]]
} -result {{3 12} 4e-09 6e-09}

test temperature_code_means-wrong-temperature {a run at another temperature fails} -body {
    measure::temperature_code_means [write_table stepped.dat [stepped_code_run 27]] 70
} -returnCodes error -match glob -result {stepped.dat was simulated at 2* C}

test temperature_code_means-missing {a missing run fails} -body {
    measure::temperature_code_means [file join $::scratch absent.dat] 70
} -returnCodes error -match glob -result {*absent.dat*}

test best_code-nearest {the nearest code, whichever lies first} -body {
    list [measure::best_code {7 4.9e-9 8 5.2e-9} 5e-9] \
        [measure::best_code {8 5.2e-9 7 4.9e-9} 5e-9] \
        [measure::best_code {7 4.7e-9 8 5.1e-9} 5e-9] \
        [measure::best_code {8 5.1e-9 7 4.7e-9} 5e-9]
} -result {7 7 8 8}

test best_code-tie {a tie goes to the lower code} -body {
    list [measure::best_code {9 5.25 6 4.75} 5] [measure::best_code {6 4.75 9 5.25} 5]
} -result {6 6}

test best_code-empty {no codes fail} -body {
    measure::best_code {} 5e-9
} -returnCodes error -result {no codes to choose from}

# box tempco

test box_tempco-order {spread over mean and span, in any order} -body {
    list [format %.3f [measure::box_tempco_ppm {4.5e-9 5.0e-9 5.5e-9} 70]] \
        [format %.3f [measure::box_tempco_ppm {5.5e-9 4.5e-9 5.0e-9} 70]] \
        [format %.3f [measure::box_tempco_ppm {5.0e-9 5.5e-9 4.5e-9} 70]]
} -result {2857.143 2857.143 2857.143}

test box_tempco-flat {a flat current has no tempco} -body {
    measure::box_tempco_ppm {5e-9 5e-9 5e-9} 70
} -result 0.0

test box_tempco-one {one current fails} -body {
    measure::box_tempco_ppm {5e-9} 70
} -returnCodes error -match glob -result {need two currents*}

test box_tempco-dead {no current fails} -body {
    measure::box_tempco_ppm {0 0 0} 70
} -returnCodes error -match glob -result {no current*}

# enable stretches

test high_stretches-edges {rise and fall interpolated at half the supply, a last stretch open to the end} -body {
    measure::high_stretches {0 1 2 3 4 5 6} {0 0 1.2 1.2 0 0 1.2} {1.2 1.2 1.2 1.2 1.2 1.2 1.2}
} -result {{1.5 3.5} {5.5 6}}

test high_stretches-supply {the threshold follows the supply} -body {
    measure::high_stretches {0 1 2 3} {0 1.0 1.0 0} {1.8 1.8 1.8 1.8}
} -result {{0.9 2.1}}

test high_stretches-collapse {a signal above half of a collapsed supply stays low} -body {
    measure::high_stretches {0 1 2 3} {0 1e-3 1e-3 0} {1.2 0 0 1.2}
} -result {}

test high_stretches-start {a signal high from the start opens a stretch there} -body {
    measure::high_stretches {0 1 2} {1.2 0 0} {1.2 1.2 1.2}
} -result {{0 0.5}}

test edge_start-rising {the last sample at or under the level before a rising crossing} -body {
    measure::edge_start {0 1 2 3 4 5} {0 0.001 0.002 0.4 1.2 1.2} 3.5 0.0015
} -result 1

test edge_start-falling {the last sample at or over the level before a falling crossing} -body {
    measure::edge_start {0 1 2 3 4 5} {1.2 1.2 1.1995 0.9 0 0} 3.5 1.199
} -result 2

test edge_start-early {an edge under way from the first sample fails} -body {
    measure::edge_start {0 1 2 3} {0.3 0.5 0.9 1.2} 1.5 0.001
} -returnCodes error -match glob -result {*starts before the run}

test value_at-between {a value between samples is interpolated} -body {
    list [measure::value_at {0 1 2} {0 10 30} 1.5] [measure::value_at {0 1 2} {0 10 30} 0]
} -result {20.0 0}

test value_at-outside {a time past the run fails} -body {
    measure::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the run}

test window_samples-cut {samples inside the window only} -body {
    measure::window_samples {0 1 2 3 4} {5 6 7 8 9} 1 3
} -result {{1 2 3} {6 7 8}}

test window_samples-short {a window of one sample fails} -body {
    measure::window_samples {0 1 2 3 4} {5 6 7 8 9} 1.5 2.5
} -returnCodes error -match glob -result {*holds 1 samples}

test worst_magnitude-order {the largest magnitude keeps its sign, in either order} -body {
    list [measure::worst_magnitude {0.4 -0.6 0.1}] [measure::worst_magnitude {-0.6 0.4 0.1}] \
        [measure::worst_magnitude {0.1 0.6 -0.4}]
} -result {-0.6 -0.6 0.6}

test worst_magnitude-empty {no values fail} -body {
    measure::worst_magnitude {}
} -returnCodes error -result {no values to pick the worst of}

# a timing element reset for 2 s every 10 s from 5 s on, its capacitor rising
# at 0.02 per second after each release to a reference of 0.06, so every
# phase lasts 3 s; the drive falls over one sample, so a release lies half way

proc clock_waves {{slope 0.02} {reference 0.06} {cycles 3}} {
    set times {}
    set drive {}
    set capacitor {}
    set references {}
    for {set i 0} {$i <= 200 * (5 + 10 * $cycles)} {incr i} {
        set t [expr {$i * 0.005}]
        set local [expr {$t < 5 ? -1 : fmod($t - 5, 10)}]
        if {$local < 0.001 || $local >= 8} {
            lappend drive 1.2
            lappend capacitor 0.0
        } else {
            lappend drive 0.0
            lappend capacitor [expr {$slope * ($local - 0.0025)}]
        }
        lappend times $t
        lappend references $reference
    }
    return [list $times $drive $capacitor $references]
}

test clock_phases-known {each phase runs from half way down the falling drive to the crossing} -body {
    lassign [clock_waves] times drive capacitor references
    lmap phase [measure::clock_phases $times $drive $capacitor $references] {
        lmap value $phase {format %.4f $value}
    }
} -result {{5.0025 8.0025} {15.0025 18.0025} {25.0025 28.0025}}

test clock_phases-slope {a capacitor rising half as fast gives phases twice as long} -body {
    lassign [clock_waves 0.01] times drive capacitor references
    format %.4f [measure::phase_mean [measure::clock_phases $times $drive $capacitor $references]]
} -result 6.0000

test clock_phases-short {a capacitor that never reaches the reference fails} -body {
    lassign [clock_waves 0.005] times drive capacitor references
    measure::clock_phases $times $drive $capacitor $references
} -returnCodes error -match glob -result {*does not reach the reference*}

test clock_phases-held {a drive that never switches fails} -body {
    lassign [clock_waves] times drive capacitor references
    measure::clock_phases $times [lrepeat [llength $times] 1.2] $capacitor $references
} -returnCodes error -result {the reset drive never switches}

test clock_phases-unreset {a capacitor above the reference at a release fails} -body {
    lassign [clock_waves] times drive capacitor references
    measure::clock_phases $times $drive [lrepeat [llength $times] 0.2] $references
} -returnCodes error -match glob -result {*lies above the reference*}

test clock_phases-lengths {waveforms of unequal length fail} -body {
    lassign [clock_waves] times drive capacitor references
    measure::clock_phases $times $drive [lrange $capacitor 1 end] $references
} -returnCodes error -result {waveforms of unequal or too short length}

test phases_within-window {only phases wholly inside the window} -body {
    measure::phases_within {{1 3} {11 13} {21 23}} 2 23
} -result {{11 13} {21 23}}

test phase_signal_mean-weighted {the mean of a signal weighs each phase by its length} -body {
    format %.4f [measure::phase_signal_mean {0 1 2 3 4 5 6} {1 1 1 1 4 4 4} {{0 3} {4 5}}]
} -result 1.7500

test phase_mean-empty {no phases fail} -body {
    measure::phase_mean {}
} -returnCodes error -result {no phases to average}

test phase_spread_pct-order {the spread is the same whichever phase is longest} -body {
    list [format %.4f [measure::phase_spread_pct {{0 4} {10 15} {20 24}}]] \
        [format %.4f [measure::phase_spread_pct {{0 5} {10 14} {20 24}}]]
} -result {23.0769 23.0769}

test level_window-longest {an edge passing through the level is not taken for it} -body {
    measure::level_window {0 1 2 3 4 5 6 7 8} {0.05 0.05 0.05 0.05 0 0 0.05 0.1 0.1} 0.05 2
} -result {1 3}

test level_window-missing {a level the drive never sits at fails} -body {
    measure::level_window {0 1 2 3} {0 0 0.1 0.1} 0.05 1
} -returnCodes error -result {drive never sits at 0.05 V}

test level_window-short {a level held too briefly fails} -body {
    measure::level_window {0 1 2 3} {0.05 0.05 0.1 0.1} 0.05 2
} -returnCodes error -result {drive sits at 0.05 V for less than 2 s}

test clock_table-known {the five columns of a clock table at its temperature} -body {
    set path [write_table clock_23.dat "0 1.5 0 0.077 5e-9 23\n1e-6 0 0.005 0.077 5e-9 23\n2e-6 0 0.01 0.078 5.1e-9 23\n"]
    lassign [measure::clock_table $path 23] time drive capacitor vref iclk
    list $time $drive [lindex $capacitor end] [lindex $vref 2] [lindex $iclk 2]
} -result {{0 1e-6 2e-6} {1.5 0 0} 0.01 0.078 5.1e-9}

test clock_table-temperature {a table simulated at another temperature fails} -body {
    measure::clock_table [write_table clock_70.dat "0 1.5 0 0.077 5e-9 47\n1e-6 0 0.005 0.077 5e-9 47\n"] 70
} -returnCodes error -match glob -result {clock_70.dat was simulated at 47.00 C}

test clock_table-short {a row without its temperature column fails} -body {
    measure::clock_table [write_table clock_0.dat "0 1.5 0 0.077 5e-9\n1e-6 0 0.005 0.077 5e-9\n"] 0
} -returnCodes error -match glob -result {expected 6 columns in *}


test clock_point-known {length, ICLK and VREF over the phases inside the window only} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set iclk {5 5 5 5 5 5 6 6 6 6 6}
    set vref {1 1 1 1 1 1 1 1 1 1 1}
    set point [measure::clock_point $times $vref $iclk {{0 2} {4 5} {6 9}} 3.5 10 2]
    list [dict get $point length] [dict get $point current] [dict get $point reference]
} -result {2.0 5.75 1.0}

test clock_point-few {a window with fewer phases than asked for fails} -body {
    measure::clock_point {0 1 2 3} {1 1 1 1} {5 5 5 5} {{0 1} {2 3}} 1.5 3 2
} -returnCodes error -result {1 clock phases from 1.5 s to 3 s, fewer than 2}

file delete -force $scratch
cleanupTests
