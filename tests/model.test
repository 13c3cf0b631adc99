package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc write_rows {path rows} {
    set text ""
    foreach row $rows {
        append text " [join $row { }]\n"
    }
    write_text $path $text
}

# supply of a pwl at a time
proc pwl_at {points time} {
    set previous_time 0.0
    set previous_value [lindex $points 1]
    foreach {t v} $points {
        if {$time <= $t} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# a known circuit: 5 nA (1 + 0.8 %/V (vdd - 1.5)) (T / t0)^0.75 with a logistic
# knee at 0.62 V, 40 mV soft
proc known_current {vdd celsius} {
    expr {5e-9 * (1.0 + 0.008 * ($vdd - 1.5)) * (($celsius + 273.15) / 300.15) ** 0.75
        * [model::headroom $vdd 0.62 0.04]}
}

# its clock current: 4.8 nA (1 + 1.5 %/V (vdd - 1.5)) (T / t0)^0.9 under the
# same knee, halved where the pin comes within 0.55 V of the supply, 20 mV soft
proc known_clock {vdd celsius {pin 0.05}} {
    expr {4.8e-9 * (1.0 + 0.015 * ($vdd - 1.5)) * (($celsius + 273.15) / 300.15) ** 0.9
        * [model::headroom $vdd 0.62 0.04] * [model::headroom [expr {$vdd - $pin}] 0.55 0.02]}
}

# the bench's files for the known circuit, sampled every 5 us, with IOUT2 at
# 0.99 of IOUT and the loop on once EN rises within 0.5 V of the supply
proc known_runs {path supply celsius {columns 8} {temperature_columns 5}} {
    lassign [model::staircase $supply [concat $model::line_levels $model::low_levels]] points stop
    set rows {}
    for {set t 0.0} {$t <= $stop + 1e-12} {set t [expr {$t + 5e-6}]} {
        set vdd [pwl_at $points $t]
        set current [known_current $vdd $celsius]
        set clock [known_clock $vdd $celsius]
        set row [list $t $vdd $current [expr {20e-9 + 6e-9 * $vdd + $clock}] 0.078 $celsius \
            [expr {0.99 * $current}] $clock]
        lappend rows [lrange $row 0 [expr {$columns - 1}]]
    }
    write_rows [file join $path staircase.dat] $rows

    set stop [expr {$model::hold + $model::pin_ramp}]
    set rows {}
    for {set t 0.0} {$t <= $stop + 1e-12} {set t [expr {$t + 5e-6}]} {
        set vdd [pwl_at [list 0 0 10e-6 $supply] $t]
        set pin [pwl_at [list 0 $model::pin_low $model::hold $model::pin_low $stop $supply] $t]
        lappend rows [list $t $vdd $pin [known_clock $vdd $celsius $pin] $celsius]
    }
    write_rows [file join $path clock_pin.dat] $rows
    set rows {}
    set top [expr {$model::enable_start + $model::enable_rise + $model::enable_hold}]
    set stop [expr {$top + $model::enable_rise + $model::enable_hold}]
    for {set t 0.0} {$t <= $stop + 1e-12} {set t [expr {$t + 5e-6}]} {
        if {$t < $top} {
            set enable [expr {$supply * min(1.0, max(0.0, ($t - $model::enable_start) / $model::enable_rise))}]
            set on [expr {$enable >= 0.6 * $supply}]
        } else {
            set enable [expr {$supply * max(0.0, 1.0 - ($t - $top) / $model::enable_rise)}]
            set on [expr {$enable > 0.4 * $supply}]
        }
        lappend rows [list $t $supply $enable [expr {$on * [known_current $supply $celsius]}] $celsius]
    }
    write_rows [file join $path enable.dat] $rows
    foreach run $model::temperatures {
        set rows {}
        for {set t 0.0} {$t <= $model::hold + 1e-12} {set t [expr {$t + 5e-6}]} {
            set vdd [pwl_at $points $t]
            set row [list $t $vdd [known_current $vdd $run] $run [known_clock $vdd $run]]
            lappend rows [lrange $row 0 [expr {$temperature_columns - 1}]]
        }
        write_rows [file join $path temperature_$run.dat] $rows
    }
    return $path
}

# supply staircase

test staircase-points {ramp, hold at the corner's supply, then each plateau after a 10 us edge} -body {
    lassign [model::staircase 1.5 {1.8 1.2}] points stop
    set expected {0 0 1e-05 1.5 0.002 1.5 0.00201 1.8 0.00301 1.8 0.00302 1.2 0.00402 1.2}
    set wrong {}
    foreach got $points want $expected {
        if {![near $got $want]} {
            lappend wrong $got $want
        }
    }
    list $wrong [near $stop 0.00402]
} -result {{} 1}

test staircase-rising {a level above the one before fails} -body {
    model::staircase 1.5 {1.2 1.3}
} -returnCodes error -result {plateau levels must fall: 1.3 V follows 1.2 V}

test render-unset {a template token left unset fails} -body {
    set path [folder render]
    write_text [file join $path deck.sp] "tran 5u \$STOP\n.include \$ROOT/x\n"
    model::render [file join $path deck.sp] [file join $path out.sp] [list {$ROOT} /project]
} -returnCodes error -match glob -result {*leaves $STOP unset}

# fits

test least_squares-line {intercept and slope of an exact line} -body {
    lassign [model::least_squares {1 2 3 4} {5 3 1 -1}] intercept slope
    list [near $intercept 7.0] [near $slope -2.0]
} -result {1 1}

test least_squares-one {one point fails} -body {
    model::least_squares {1} {2}
} -returnCodes error -match glob -result {need two points*}

test line_fit-rising {current at 1.5 V and slope of a rising line} -body {
    set currents {}
    foreach vdd $model::line_levels {
        lappend currents [expr {5e-9 * (1.0 + 0.008 * ($vdd - 1.5))}]
    }
    lassign [model::line_fit $model::line_levels $currents] current slope
    list [near $current 5e-9] [near $slope 0.008]
} -result {1 1}

test line_fit-falling {a falling line keeps its sign} -body {
    set currents {}
    foreach vdd $model::line_levels {
        lappend currents [expr {4e-9 * (1.0 - 0.02 * ($vdd - 1.5))}]
    }
    lassign [model::line_fit $model::line_levels $currents] current slope
    list [near $current 4e-9] [near $slope -0.02]
} -result {1 1}

test line_fit-bow {a bow is shared by every plateau, where an endpoint slope would leave it all in the middle} -body {
    set currents {}
    foreach vdd {1.2 1.5 1.8} {
        lappend currents [expr {5e-9 + 1e-10 * ($vdd - 1.5) ** 2 / 0.09}]
    }
    lassign [model::line_fit {1.2 1.5 1.8} $currents] current slope
    list [near $current [expr {5e-9 + 2e-10 / 3.0}]] [near $slope 0.0 1e-6]
} -result {1 1}

test temp_exponent-known {exponent of a power law in kelvin, either pair first} -body {
    set cold [expr {273.15 ** 0.75}]
    set hot [expr {343.15 ** 0.75}]
    list [near [model::temp_exponent $cold 0 $hot 70] 0.75] \
        [near [model::temp_exponent $hot 70 $cold 0] 0.75]
} -result {1 1}

test temp_exponent-falling {a current that falls with temperature gives a negative exponent} -body {
    near [model::temp_exponent [expr {273.15 ** -0.5}] 0 [expr {343.15 ** -0.5}] 70] -0.5
} -result 1

test temp_exponent-zero {no current fails} -body {
    model::temp_exponent 0 0 5e-9 70
} -returnCodes error -match glob -result {no current to fit*}

test refer-t0 {a current at 27 C is its own i0, one at 70 C is scaled back} -body {
    list [near [model::refer 5e-9 27 0.75] 5e-9] \
        [near [model::refer 5e-9 70 1.0] [expr {5e-9 * 300.15 / 343.15}]]
} -result {1 1}

test headroom-shape {one half at the knee, 1 within 0.1 % from 1.2 V up, 0 far below} -body {
    list [near [model::headroom 0.62 0.62 0.04] 0.5] \
        [expr {[model::headroom 1.2 0.62 0.04] > 0.999}] \
        [expr {[model::headroom 0.2 0.62 0.04] < 1e-4}]
} -result {1 1 1}

test headroom_fit-known {knee and softness of a logistic below a rising line} -body {
    set currents {}
    foreach vdd $model::low_levels {
        lappend currents [expr {5e-9 * (1.0 + 0.01 * ($vdd - 1.5)) * [model::headroom $vdd 0.62 0.04]}]
    }
    lassign [model::headroom_fit $model::low_levels $currents 5e-9 0.01] knee softness
    list [near $knee 0.62 1e-6] [near $softness 0.04 1e-6]
} -result {1 1}

test headroom_fit-flat {plateaus that all sit on the line leave no knee to fit} -body {
    model::headroom_fit {1.0 0.9 0.8} {5e-9 5e-9 5e-9} 5e-9 0.0
} -returnCodes error -match glob -result {fewer than two plateaus*}

# comparison

test worst_error-order {the largest error wins wherever it stands} -body {
    list [near [model::worst_error_pct {5 5 5} {5.05 4.8 5}] 4.0] \
        [near [model::worst_error_pct {5 5 5} {5 4.8 5.05}] 4.0] \
        [near [model::worst_error_pct {4 5} {4.4 5.1}] 10.0] \
        [near [model::worst_error_pct {5 4} {5.1 4.4}] 10.0]
} -result {1 1 1 1}

test worst_error-lengths {unequal lists fail} -body {
    model::worst_error_pct {5 5} {5}
} -returnCodes error -match glob -result {expected as many*}

test worst_error-zero {no transistor current fails} -body {
    model::worst_error_pct {0 5} {5 5}
} -returnCodes error -match glob -result {no transistor current*}

test at_supply-absent {a supply missing from the sweep fails} -body {
    model::at_supply {{1.2 1.2 5e-9} {1.3 1.3 5.1e-9}} 1.25 2
} -returnCodes error -result {the model sweep never sits at 1.25 V}

# bench files

test transistor_results-known {plateaus, drift and temperature runs of a known circuit} -body {
    set path [known_runs [folder known] 1.5 27]
    set results [model::transistor_results $path 1.5 27]
    set wrong {}
    foreach row [dict get $results line] level $model::line_levels {
        if {![near [lindex $row 1] [known_current $level 27]]} {
            lappend wrong $level [lindex $row 1]
        }
        if {![near [lindex $row 6] [known_clock $level 27]]} {
            lappend wrong clock $level [lindex $row 6]
        }
    }
    foreach row [dict get $results low] level $model::low_levels {
        if {![near [lindex $row 1] [known_current $level 27]]} {
            lappend wrong $level [lindex $row 1]
        }
    }
    foreach run $model::temperatures {
        if {![near [dict get $results current $run] [known_current 1.5 $run]]} {
            lappend wrong ${run}C [dict get $results current $run]
        }
        if {![near [dict get $results clock $run] [known_clock 1.5 $run]]} {
            lappend wrong clock ${run}C [dict get $results clock $run]
        }
    }
    list $wrong [near [lindex [dict get $results nominal] 2] [expr {29e-9 + [known_clock 1.5 27]}]] \
        [expr {[dict get $results drift] < 1e-9}]
} -result {{} 1 1}

test fit-known {fitted parameters of a known circuit at 27 C and at 0 C} -body {
    set wrong {}
    foreach celsius {27 0} {
        set path [known_runs [folder fit_$celsius] 1.5 $celsius]
        set params [model::fit [model::transistor_results $path 1.5 $celsius] $celsius]
        foreach {name value tolerance} [list i0 5e-9 1e-4 temp_exponent 0.75 1e-6 \
                line_slope 0.008 1e-3 headroom_knee 0.62 1e-3 headroom_softness 0.04 1e-2 \
                vref_offset [expr {0.078 - 8.617333262e-5 * ($celsius + 273.15) * log(20)}] 1e-6 \
                quiescent_current 29e-9 1e-9 second_ratio 0.99 1e-9 \
                clock_current 4.8e-9 1e-4 clock_temp_exponent 0.9 1e-6 clock_line_slope 0.015 1e-3 \
                clock_dropout 0.55 1e-6 clock_dropout_softness 0.02 1e-6] {
            if {![near [dict get $params $name] $value $tolerance]} {
                lappend wrong $celsius $name [dict get $params $name]
            }
        }
    }
    set wrong
} -result {}

test transistor_results-missing {a missing temperature run fails} -body {
    set path [known_runs [folder missing] 1.5 27]
    file delete [file join $path temperature_35.dat]
    model::transistor_results $path 1.5 27
} -returnCodes error -match glob -result {no such table*temperature_35.dat}

test transistor_results-column {a staircase without its ICLK column fails} -body {
    set path [known_runs [folder column] 1.5 27 7]
    model::transistor_results $path 1.5 27
} -returnCodes error -match glob -result {expected 8 columns*}

test transistor_results-clock_column {a temperature run without its ICLK column fails} -body {
    set path [known_runs [folder clock_column] 1.5 27 8 4]
    model::transistor_results $path 1.5 27
} -returnCodes error -match glob -result {expected 5 columns*temperature_0.dat*}

test transistor_results-pin_missing {a missing run of ICLK against its pin fails} -body {
    set path [known_runs [folder pin_missing] 1.5 27]
    file delete [file join $path clock_pin.dat]
    model::transistor_results $path 1.5 27
} -returnCodes error -match glob -result {no such table*clock_pin.dat}

test transistor_results-pin_garbled {a garbled number in the pin run fails} -body {
    set path [known_runs [folder pin_garbled] 1.5 27]
    set name [file join $path clock_pin.dat]
    set text [measure::read_text $name]
    write_text $name [string map {" 27\n" " 2?\n"} $text]
    model::transistor_results $path 1.5 27
} -returnCodes error -match glob -result {unparsed line*clock_pin.dat*}

test transistor_results-pin_supply {a pin run at another supply fails} -body {
    set path [known_runs [folder pin_supply] 1.2 27]
    file copy -force [file join [known_runs [folder pin_supply_high] 1.5 27] clock_pin.dat] $path
    model::transistor_results $path 1.2 27
} -returnCodes error -match glob -result {clock_pin.dat holds 1.5 V before the pin rises, not 1.2 V}

test transistor_results-enable {a missing enable run fails} -body {
    set path [known_runs [folder enable_missing] 1.5 27]
    file delete [file join $path enable.dat]
    model::transistor_results $path 1.5 27
} -returnCodes error -match glob -result {no such table*enable.dat}

# clock current against its pin

# shares of a logistic in the headroom, sampled every millivolt from 0 V to 1.5 V
proc dropout_samples {reference dropout softness} {
    set headrooms {}
    set currents {}
    for {set index 0} {$index <= 1500} {incr index} {
        set headroom [expr {1e-3 * $index}]
        lappend headrooms $headroom
        lappend currents [expr {$reference * [model::headroom $headroom $dropout $softness]}]
    }
    return [list $headrooms $currents]
}

test dropout_fit-known {headroom at half current and softness of a known fall} -body {
    lassign [dropout_samples 5e-9 0.58 0.021] headrooms currents
    lassign [model::dropout_fit $headrooms $currents 5e-9] dropout softness
    list [near $dropout 0.58 1e-6] [near $softness 0.021 1e-6]
} -result {1 1}

test dropout_fit-reference {the share is taken of the given current, so half of it moves the knee} -body {
    lassign [dropout_samples 5e-9 0.58 0.021] headrooms currents
    set dropout [lindex [model::dropout_fit $headrooms $currents 1e-8] 0]
    near $dropout 0.58 1e-6
} -result 0

test dropout_fit-flat {a current that never falls leaves no knee to fit} -body {
    model::dropout_fit {0.1 0.5 1.0} {5e-9 5e-9 5e-9} 5e-9
} -returnCodes error -match glob -result {fewer than two samples*}

test dropout_fit-rising {a current that rises as the pin nears VDD fails} -body {
    model::dropout_fit {0.5 0.6 0.7} {4.5e-9 2.5e-9 0.5e-9} 5e-9
} -returnCodes error -match glob -result {ICLK does not fall*}

test dropout_fit-zero {no current with the pin low fails} -body {
    model::dropout_fit {0.5 0.6} {1e-9 2e-9} 0
} -returnCodes error -match glob -result {no ICLK with the pin low*}

test dropout_fit-lengths {unequal lists fail} -body {
    model::dropout_fit {0.5 0.6 0.7} {1e-9 2e-9} 5e-9
} -returnCodes error -match glob -result {expected one current a headroom*}

test pairs-clock {ICLK's columns are paired, not IOUT's} -body {
    set plateaus {{1.2 5.0e-9 30e-9 0.078 27 5.0e-9 4.7e-9} {1.8 5.1e-9 31e-9 0.078 27 5.1e-9 4.9e-9}}
    set sweep {{1.2 1.2 5.0e-9 30e-9 0.078 27 5.0e-9 4.6e-9} {1.8 1.8 5.1e-9 31e-9 0.078 27 5.1e-9 4.8e-9}}
    model::pairs $plateaus $sweep 6 7
} -result {{1.2 4.7e-9 4.6e-9} {1.8 4.9e-9 4.8e-9}}

test model_results-clock {a model sweep without its ICLK column fails} -body {
    set path [folder model_column]
    write_rows [file join $path model_27.dat] {{0.5 0.5 1e-9 2e-8 0.077 27 1e-9} {0.55 0.55 2e-9 2e-8 0.077 27 2e-9}}
    model::model_results $path 27
} -returnCodes error -match glob -result {expected 8 columns*model_27.dat*}

# enable

test first_crossing-between {the crossing lies between samples} -body {
    near [model::first_crossing {0 1 2 3} {0 1 3 2} 2] 1.5
} -result 1

test first_crossing-first {a later crossing after a fall does not count} -body {
    near [model::first_crossing {0 1 2 3 4} {0 3 0 3 3} 1.5] 0.5
} -result 1

test first_crossing-above {a signal that starts above the level fails} -body {
    model::first_crossing {0 1} {2 3} 1
} -returnCodes error -result {signal starts at or above 1}

test first_crossing-never {a signal that never reaches the level fails} -body {
    model::first_crossing {0 1} {0 0.5} 1
} -returnCodes error -result {signal never reaches 1}

test enable_thresholds-known {a Schmitt input that turns on at 0.6 and off at 0.4 of a 1.5 V supply} -body {
    set path [known_runs [folder enable] 1.5 27]
    set results [model::transistor_results $path 1.5 27]
    set top [expr {$model::enable_start + $model::enable_rise + $model::enable_hold}]
    lassign [model::enable_thresholds [dict get $results enable] $top $model::enable_hold] rising falling
    list [near $rising 0.9 1e-3] [near $falling 0.6 1e-3]
} -result {1 1}

test enable_fit-known {thresholds as shares of the supply} -body {
    lassign [model::enable_fit {0.9 0.6} 1.5] rising falling
    list [near $rising 0.6] [near $falling 0.4]
} -result {1 1}

test enable_fit-supply {no supply fails} -body {
    model::enable_fit {0.9 0.6} 0
} -returnCodes error -match glob -result {no supply*}

test enable_fit-order {a falling threshold above the rising one fails} -body {
    model::enable_fit {0.6 0.9} 1.5
} -returnCodes error -match glob -result {EN turns off at 0.9 V, above*}

test enable_thresholds-early {a loop that runs with EN low fails} -body {
    model::enable_thresholds {{0 1.5 0 0} {1 1.5 0 5e-9} {2 1.5 0.5 5e-9} {3 1.5 1.5 5e-9} {4 1.5 0 0}} 3 1
} -returnCodes error -match glob -result {IOUT runs before EN rises*}

test enable_thresholds-dead {no current once EN is high fails} -body {
    model::enable_thresholds {{0 1.5 0 0} {1 1.5 1.5 0} {2 1.5 1.5 0} {3 1.5 0 0}} 2 1
} -returnCodes error -match glob -result {no current once EN is high*}

test enable_thresholds-stuck {a loop that never turns off fails} -body {
    model::enable_thresholds {{0 1.5 0 0} {1 1.5 0.75 0} {2 1.5 1.5 5e-9} {3 1.5 1.5 5e-9} {4 1.5 0 5e-9}} 3 1
} -returnCodes error -match glob -result {signal never reaches*}

# noise

proc spectrum {white flicker exponent} {
    set frequencies {}
    set densities {}
    for {set index -10} {$index <= 50} {incr index} {
        set frequency [expr {10.0 ** ($index / 10.0)}]
        lappend frequencies $frequency
        lappend densities [expr {sqrt($white + $flicker * $frequency ** -$exponent)}]
    }
    return [list $frequencies $densities]
}

test noise_fit-known {white floor, flicker at 1 Hz and exponent of a known spectrum} -body {
    lassign [spectrum 1.56e-26 4.6e-25 1.18] frequencies densities
    lassign [model::noise_fit $frequencies $densities {0.1 1e3} {0.5 2.0 0.01}] white flicker exponent
    list [near $white 1.56e-26 1e-6] [near $flicker 4.6e-25 1e-6] [near $exponent 1.18 1e-9]
} -result {1 1 1}

test noise_fit-white {a flat spectrum has no flicker} -body {
    lassign [spectrum 4e-26 0 1.0] frequencies densities
    lassign [model::noise_fit $frequencies $densities {0.1 1e3} {0.5 2.0 0.01}] white flicker exponent
    list [near $white 4e-26 1e-6] [expr {$flicker < 1e-40}]
} -result {1 1}

test noise_fit-band {a band holding too few points fails} -body {
    lassign [spectrum 4e-26 0 1.0] frequencies densities
    model::noise_fit $frequencies $densities {2e5 3e5} {0.5 2.0 0.01}
} -returnCodes error -match glob -result {fewer than three noise points*}

test noise_fit-negative {a density at zero fails} -body {
    model::noise_fit {0.1 1 10 100} {1e-13 0 1e-13 1e-13} {0.1 1e3} {0.5 2.0 0.01}
} -returnCodes error -match glob -result {density at or below zero at 1 Hz}

test transistor_results-garbled {a garbled number fails} -body {
    set path [known_runs [folder garbled] 1.5 27]
    set name [file join $path temperature_70.dat]
    set text [measure::read_text $name]
    write_text $name [string map {" 70 " " 7O "} $text]
    model::transistor_results $path 1.5 27
} -returnCodes error -match glob -result {unparsed line*}

test transistor_results-temperature {a run at the wrong temperature fails} -body {
    set path [known_runs [folder temperature] 1.5 27]
    model::transistor_results $path 1.5 0
} -returnCodes error -match glob -result {staircase.dat was simulated at 27.0 C, not 0 C}

test model_results-missing {a missing model sweep fails} -body {
    model::model_results [folder empty] {27 35}
} -returnCodes error -match glob -result {no such table*model_27.dat}

test check_log-error {an ngspice error in the log fails} -body {
    set path [write_text [file join [folder log] error.log] \
        "Circuit: osaline model bench\n\nError: no such vector iout\nNo. of Data Rows : 28\n"]
    measure::check_log $path
} -returnCodes error -match glob -result {ngspice reports*Error: no such vector iout}

test check_log-clean {a clean log passes and is returned} -body {
    set path [write_text [file join [folder log] clean.log] \
        "Circuit: osaline model bench\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 28\n"]
    llength [split [string trim [measure::check_log $path]] \n]
} -result 3

test check_log-missing {a missing log fails} -body {
    measure::check_log [file join $scratch nothing.log]
} -returnCodes error -match glob -result {no such file*}

test main-unset {the bench fails outside signoff} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    model::main
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

file delete -force $scratch
cleanupTests
