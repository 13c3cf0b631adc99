source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts characterise.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable t0 300.15
    variable nominal_supply 1.5
    variable ratio 20
    variable thermal_voltage_per_kelvin 8.617333262e-5
    variable line_levels {1.8 1.7 1.6 1.5 1.4 1.3 1.2}
    variable low_levels {1.0 0.9 0.8 0.75 0.7 0.65 0.6 0.55 0.5}
    variable temperatures {0 35 70}
    variable check_celsius 35
    variable ramp 10e-6
    variable hold 2e-3
    variable edge 10e-6
    variable plateau 1e-3
    variable window 0.4e-3
    variable drift_window 0.2e-3
    variable pin_low 0.05
    variable pin_ramp 10e-3
    variable pin_step 0.005
    variable sweep {0.5 1.8 0.05}
    variable headroom_range {0.02 0.98}
    variable enable_start 1e-3
    variable enable_rise 10e-3
    variable enable_hold 1e-3
    variable noise_band {0.1 1e3}
    variable noise_checks {1.0 1e3}
    variable exponents {0.5 2.0 0.01}
}

# supply of the transistor run: a ramp to the corner's supply and a hold there,
# then every plateau in turn; returns the pwl points and the stop time. The
# levels must fall throughout, because a plateau is found as the last stretch
# at its level and a later edge through that level would be taken for it.
proc model::staircase {supply levels} {
    variable ramp
    variable hold
    variable edge
    variable plateau
    set points [list 0 0 $ramp $supply $hold $supply]
    set time $hold
    set previous inf
    foreach level $levels {
        if {$level >= $previous} {
            error "plateau levels must fall: $level V follows $previous V"
        }
        set previous $level
        set time [expr {$time + $edge}]
        lappend points $time $level
        set time [expr {$time + $plateau}]
        lappend points $time $level
    }
    return [list $points $time]
}

proc model::pwl_text {points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs [format "%.6g %.6g" $time $value]
    }
    return [join $pairs "\n+ "]
}

proc model::render {template path substitutions} {
    set text [string map $substitutions [measure::read_text $template]]
    if {[regexp {\$[A-Z][A-Z_]+} $text token]} {
        error "$template leaves $token unset"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::simulate {folder deck} {
    set here [pwd]
    cd $folder
    set failed [catch {measure::ngspice $deck} message]
    cd $here
    if {$failed} {
        error "in $folder: $message"
    }
}

# mean of each column over the last window of every plateau, one row a level
# (rows are time, then the columns named by the caller, the supply first)
proc model::plateaus {rows levels width} {
    set times [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set count [llength [lindex $rows 0]]
    set result {}
    foreach level $levels {
        set means {}
        for {set index 1} {$index < $count} {incr index} {
            lappend means [measure::plateau_mean $times $supply \
                [measure::column $rows $index] $level $width]
        }
        lappend result $means
    }
    return $result
}

# change between the last window of a plateau and the window before it, in percent
proc model::drift_pct {times supply values level width} {
    lassign [measure::plateau_window $times $supply $level [expr {2 * $width}]] from to
    set early [measure::window_mean $times $values $from [expr {$from + $width}]]
    set late [measure::window_mean $times $values [expr {$to - $width}] $to]
    if {$late <= 0} {
        error "no current at $level V: $late"
    }
    return [expr {100.0 * abs($late - $early) / $late}]
}

# straight line through points, as {intercept slope}
proc model::least_squares {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "need two points or more with one value each, got [llength $xs] and [llength $ys]"
    }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx <= 0} {
        error "points share one abscissa: $xs"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$y_mean - $slope * $x_mean}] $slope]
}

# current at the nominal supply and line slope per volt. The slope is a least-squares
# fit over every plateau rather than the endpoint slope, because the model is
# judged at every plateau and a bow in the curve is then shared by ends and middle.
proc model::line_fit {supplies currents} {
    variable nominal_supply
    set offsets {}
    foreach supply $supplies {
        lappend offsets [expr {$supply - $nominal_supply}]
    }
    lassign [least_squares $offsets $currents] current slope
    if {$current <= 0} {
        error "no current at $nominal_supply V: $current"
    }
    return [list $current [expr {$slope / $current}]]
}

proc model::kelvin {celsius} {
    set kelvin [expr {$celsius + 273.15}]
    if {$kelvin <= 0} {
        error "no temperature below absolute zero: $celsius C"
    }
    return $kelvin
}

# exponent of (T/t0) from two currents at two temperatures
proc model::temp_exponent {cold_current cold_celsius hot_current hot_celsius} {
    if {$cold_current <= 0 || $hot_current <= 0} {
        error "no current to fit: $cold_current, $hot_current"
    }
    if {$cold_celsius == $hot_celsius} {
        error "both runs at $cold_celsius C"
    }
    return [expr {log($hot_current / $cold_current)
        / log([kelvin $hot_celsius] / [kelvin $cold_celsius])}]
}

# a current at celsius referred to t0
proc model::refer {current celsius exponent} {
    variable t0
    return [expr {$current / ([kelvin $celsius] / $t0) ** $exponent}]
}

proc model::headroom {supply knee softness} {
    return [expr {0.5 * (1.0 + tanh(($supply - $knee) / (2.0 * $softness)))}]
}

# knee and softness of a logistic, as a straight line through the logit of
# each share against its abscissa; shares near 0 or 1 only carry noise in the
# logit and are left out, and fewer than two left or a fall with rising
# abscissa is the named failure
proc model::logistic_fit {xs shares few falling} {
    variable headroom_range
    lassign $headroom_range lowest highest
    set kept_x {}
    set kept_y {}
    foreach x $xs share $shares {
        if {$share > $lowest && $share < $highest} {
            lappend kept_x $x
            lappend kept_y [expr {log($share / (1.0 - $share))}]
        }
    }
    if {[llength $kept_x] < 2} {
        error $few
    }
    lassign [least_squares $kept_x $kept_y] intercept slope
    if {$slope <= 0} {
        error $falling
    }
    return [list [expr {-$intercept / $slope}] [expr {1.0 / $slope}]]
}

# the supply's knee: the share of the fitted line that each low plateau reaches
proc model::headroom_fit {supplies currents nominal_current line_slope} {
    variable nominal_supply
    set shares {}
    foreach supply $supplies current $currents {
        set line [expr {$nominal_current * (1.0 + $line_slope * ($supply - $nominal_supply))}]
        if {$line <= 0} {
            error "the fitted line gives no current at $supply V"
        }
        lappend shares [expr {$current / $line}]
    }
    return [logistic_fit $supplies $shares \
        "fewer than two plateaus on the headroom knee among $supplies V" \
        "the current does not fall with the supply below the knee"]
}

# headroom (VDD - V(ICLK)) at which ICLK falls to half its value with the pin
# low, and the softness of that fall
proc model::dropout_fit {headrooms currents reference} {
    if {$reference <= 0} {
        error "no ICLK with the pin low: $reference"
    }
    if {[llength $headrooms] != [llength $currents]} {
        error "expected one current a headroom, got [llength $currents] and [llength $headrooms]"
    }
    set shares [lmap current $currents {expr {$current / $reference}}]
    return [logistic_fit $headrooms $shares \
        "fewer than two samples on the ICLK dropout knee" \
        "ICLK does not fall as its pin nears VDD"]
}

# time at which a rising signal first reaches level, between samples
proc model::first_crossing {times values level} {
    if {[lindex $values 0] >= $level} {
        error "signal starts at or above $level"
    }
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] >= $level} {
            return [measure::crossing_after $times $values [expr {$index - 1}] $level]
        }
    }
    error "signal never reaches $level"
}

# EN levels at which IOUT crosses half its value at the top of the sweep,
# first while EN rises slowly and then while it falls (rows of time, supply,
# EN and IOUT); the fall starts at top, after a hold of width
proc model::enable_thresholds {rows top width} {
    set times [measure::column $rows 0]
    set enables [measure::column $rows 2]
    set currents [measure::column $rows 3]
    set final [measure::window_mean $times $currents [expr {$top - $width}] $top]
    if {$final <= 0} {
        error "no current once EN is high: $final"
    }
    foreach enable $enables current $currents {
        if {$enable > 0.01} {
            if {$current >= 0.1 * $final} {
                error "IOUT runs before EN rises: $current A with EN at $enable V"
            }
            break
        }
    }
    set rise [first_crossing $times $currents [expr {0.5 * $final}]]
    set first [lsearch -bisect -real $times $top]
    set fall [first_crossing [lrange $times $first end] \
        [lmap current [lrange $currents $first end] {expr {-$current}}] [expr {-0.5 * $final}]]
    return [list [measure::value_at $times $enables $rise] [measure::value_at $times $enables $fall]]
}

# rising and falling thresholds as shares of the supply
proc model::enable_fit {thresholds supply} {
    lassign $thresholds rising falling
    if {$supply <= 0} {
        error "no supply to take a share of: $supply"
    }
    if {$falling > $rising} {
        error "EN turns off at $falling V, above where it turned on at $rising V"
    }
    return [list [expr {$rising / $supply}] [expr {$falling / $supply}]]
}

# white and flicker power densities and flicker exponent, least squares on the
# relative error over the band; each exponent on the grid gets its own linear fit
proc model::noise_fit {frequencies densities band grid} {
    lassign $band from to
    lassign $grid first last step
    set points {}
    foreach frequency $frequencies density $densities {
        if {$frequency >= $from * (1 - 1e-9) && $frequency <= $to * (1 + 1e-9)} {
            if {$density <= 0} {
                error "density at or below zero at $frequency Hz"
            }
            lappend points $frequency [expr {$density ** 2}]
        }
    }
    if {[llength $points] < 6} {
        error "fewer than three noise points from $from Hz to $to Hz"
    }
    set best {}
    set count [expr {int(round(($last - $first) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set exponent [expr {$first + $index * $step}]
        set saa 0.0
        set sab 0.0
        set sbb 0.0
        set sa 0.0
        set sb 0.0
        foreach {frequency power} $points {
            set a [expr {1.0 / $power}]
            set b [expr {$frequency ** -$exponent / $power}]
            set saa [expr {$saa + $a * $a}]
            set sab [expr {$sab + $a * $b}]
            set sbb [expr {$sbb + $b * $b}]
            set sa [expr {$sa + $a}]
            set sb [expr {$sb + $b}]
        }
        set determinant [expr {$saa * $sbb - $sab * $sab}]
        set white [expr {$determinant > 0 ? ($sa * $sbb - $sb * $sab) / $determinant : -1.0}]
        set flicker [expr {$determinant > 0 ? ($saa * $sb - $sab * $sa) / $determinant : -1.0}]
        if {$white < 0} {
            set white 0.0
            set flicker [expr {$sb / $sbb}]
        } elseif {$flicker < 0} {
            set flicker 0.0
            set white [expr {$sa / $saa}]
        }
        set error 0.0
        foreach {frequency power} $points {
            set modelled [expr {$white + $flicker * $frequency ** -$exponent}]
            if {$modelled <= 0} {
                set error inf
                break
            }
            set error [expr {$error + log($modelled / $power) ** 2}]
        }
        if {![llength $best] || $error < [lindex $best 0]} {
            set best [list $error $white $flicker $exponent]
        }
    }
    return [lrange $best 1 end]
}

proc model::error_pct {transistor model} {
    if {$transistor <= 0} {
        error "no transistor current to compare with: $transistor"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# largest error over pairs of currents
proc model::worst_error_pct {transistors models} {
    if {[llength $transistors] == 0 || [llength $transistors] != [llength $models]} {
        error "expected as many model currents as transistor currents, got [llength $models] and [llength $transistors]"
    }
    set worst 0.0
    foreach transistor $transistors model $models {
        set worst [expr {max($worst, [error_pct $transistor $model])}]
    }
    return $worst
}

# value in a column of the model sweep at a supply
proc model::at_supply {rows level index} {
    foreach row $rows {
        if {abs([lindex $row 1] - $level) < 1e-6} {
            return [lindex $row $index]
        }
    }
    error "the model sweep never sits at $level V"
}

# the run's temperature, read back from the deck's temper source
proc model::check_temperature {rows index celsius name} {
    set values [measure::column $rows $index]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {abs($mean - $celsius) > 0.01} {
        error "$name was simulated at $mean C, not $celsius C"
    }
}

proc model::write_params {path corner params} {
    set channel [open $path w]
    puts $channel "* osaline model parameters fitted to the transistors at $corner by the model bench"
    dict for {name value} $params {
        puts $channel [format ".param osaline_%s = %.8g" $name $value]
    }
    close $channel
}

# the transistor runs in a folder: plateau means (rows of supply, IOUT, supply
# current, VREF, temperature, IOUT2 and ICLK), the largest drift over the
# compared plateaus, IOUT and ICLK at the end of the hold at each temperature,
# and ICLK against the headroom of its pin as the pin rises to VDD
proc model::transistor_results {folder supply celsius} {
    variable line_levels
    variable low_levels
    variable temperatures
    variable window
    variable drift_window
    variable hold
    set rows [measure::read_table [file join $folder staircase.dat] 8]
    check_temperature $rows 5 $celsius staircase.dat
    set times [measure::column $rows 0]
    set supplies [measure::column $rows 1]
    set currents [measure::column $rows 2]
    set drift 0.0
    foreach level $line_levels {
        set drift [expr {max($drift, [drift_pct $times $supplies $currents $level $drift_window])}]
    }
    set results [dict create \
        line [plateaus $rows $line_levels $window] \
        low [plateaus $rows $low_levels $window] \
        held [lindex [plateaus $rows [list $supply] $window] 0] \
        nominal [lindex [plateaus $rows 1.5 $window] 0] \
        drift $drift]

    foreach run $temperatures {
        set name temperature_$run.dat
        set rows [measure::read_table [file join $folder $name] 5]
        check_temperature $rows 3 $run $name
        set times [measure::column $rows 0]
        set end [lindex $times end]
        set from [expr {$end - $window}]
        set held_supply [measure::window_mean $times [measure::column $rows 1] $from $end]
        if {abs($held_supply - $supply) > 1e-3} {
            error "$name ends at $held_supply V, not $supply V"
        }
        dict set results current $run [measure::window_mean $times [measure::column $rows 2] $from $end]
        dict set results clock $run [measure::window_mean $times [measure::column $rows 4] $from $end]
    }

    set rows [measure::read_table [file join $folder clock_pin.dat] 5]
    check_temperature $rows 4 $celsius clock_pin.dat
    set times [measure::column $rows 0]
    set currents [measure::column $rows 3]
    set held_supply [measure::window_mean $times [measure::column $rows 1] [expr {$hold - $window}] $hold]
    if {abs($held_supply - $supply) > 1e-3} {
        error "clock_pin.dat holds [format %.4g $held_supply] V before the pin rises, not $supply V"
    }
    set reference [measure::window_mean $times $currents [expr {$hold - $window}] $hold]
    set headrooms {}
    set ramp {}
    foreach row $rows {
        lassign $row time vdd pin current
        if {$time > $hold} {
            lappend headrooms [expr {$vdd - $pin}]
            lappend ramp $current
        }
    }
    dict set results pin [list $headrooms $ramp $reference]

    set rows [measure::read_table [file join $folder enable.dat] 5]
    check_temperature $rows 4 $celsius enable.dat
    dict set results enable [lmap row $rows {lrange $row 0 3}]
    return $results
}

# model parameters from the transistor results at a corner's temperature
proc model::fit {results celsius} {
    variable ratio
    variable thermal_voltage_per_kelvin
    set line [dict get $results line]
    set low [dict get $results low]
    lassign [line_fit [measure::column $line 0] [measure::column $line 1]] nominal_current line_slope
    set exponent [temp_exponent [dict get $results current 0] 0 [dict get $results current 70] 70]
    lassign [headroom_fit [measure::column $low 0] [measure::column $low 1] \
        $nominal_current $line_slope] knee softness
    set ideal_vref [expr {$thermal_voltage_per_kelvin * [kelvin $celsius] * log($ratio)}]
    lassign [line_fit [measure::column $line 0] [measure::column $line 6]] clock_nominal clock_slope
    set clock_exponent [temp_exponent [dict get $results clock 0] 0 [dict get $results clock 70] 70]
    lassign [dropout_fit {*}[dict get $results pin]] dropout dropout_softness
    # ICLK leaves the model through its own pin, so it is taken out of the supply current here
    set nominal [dict get $results nominal]
    return [dict create \
        i0 [refer $nominal_current $celsius $exponent] \
        temp_exponent $exponent \
        line_slope $line_slope \
        headroom_knee $knee \
        headroom_softness $softness \
        vref_offset [expr {[lindex [dict get $results held] 3] - $ideal_vref}] \
        quiescent_current [expr {[lindex $nominal 2] - [lindex $nominal 6]}] \
        second_ratio [expr {[lindex [dict get $results held] 5] / [lindex [dict get $results held] 1]}] \
        clock_current [refer $clock_nominal $celsius $clock_exponent] \
        clock_temp_exponent $clock_exponent \
        clock_line_slope $clock_slope \
        clock_dropout $dropout \
        clock_dropout_softness $dropout_softness]
}

# the model's sweeps in a folder, as celsius -> rows of sweep, supply, IOUT,
# supply current, VREF, temperature, IOUT2 and ICLK
proc model::model_results {folder runs} {
    set results [dict create]
    foreach run $runs {
        set name model_$run.dat
        set rows [measure::read_table [file join $folder $name] 8]
        check_temperature $rows 5 $run $name
        dict set results $run $rows
    }
    return $results
}

# rows of supply, transistor current and model current at every plateau, in
# amperes, IOUT unless the columns of another output are given
proc model::pairs {plateaus sweep {plateau_column 1} {sweep_column 2}} {
    set pairs {}
    foreach row $plateaus {
        set supply [lindex $row 0]
        lappend pairs [list $supply [lindex $row $plateau_column] [at_supply $sweep $supply $sweep_column]]
    }
    return $pairs
}

proc model::main {} {
    variable root
    variable line_levels
    variable low_levels
    variable temperatures
    variable check_celsius
    variable hold
    variable sweep
    variable enable_start
    variable enable_rise
    variable enable_hold
    variable noise_band
    variable noise_checks
    variable exponents
    variable pin_low
    variable pin_ramp
    variable pin_step
    set folder [measure::environment SIGNOFF_DIR]
    set corner [measure::environment SIGNOFF_CORNER]
    set supply [measure::environment SIGNOFF_VDD]
    set celsius [measure::environment SIGNOFF_TEMP]
    foreach value [list $supply $celsius] {
        if {![measure::is_number $value]} {
            error "corner $corner has a garbled supply or temperature: $value"
        }
    }

    # ngspice settings for the kit's models
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    # transistors
    lassign [staircase $supply [concat $line_levels $low_levels]] points stop
    set enable_top [expr {$enable_start + $enable_rise + $enable_hold}]
    set enable_bottom [expr {$enable_top + $enable_rise}]
    set enable_points [list 0 0 $enable_start 0 [expr {$enable_top - $enable_hold}] $supply \
        $enable_top $supply $enable_bottom 0]
    render [file join $root benches model transistors.sp] [file join $folder transistors.sp] [list \
        {$SIGNOFF_HEADER} [measure::environment SIGNOFF_HEADER] \
        {$SIGNOFF_NETLIST} [measure::environment SIGNOFF_NETLIST] \
        {$ROOT} $root \
        {$SUPPLY} [pwl_text $points] \
        {$STOP} $stop \
        {$HOLD} $hold \
        {$TEMPERATURES} $temperatures \
        {$CELSIUS} $celsius \
        {$LEVEL} $supply \
        {$ENABLE_STOP} [expr {$enable_bottom + $enable_hold}] \
        {$ENABLE} [pwl_text $enable_points] \
        {$PIN_STOP} [expr {$hold + $pin_ramp}] \
        {$PIN_LOW} $pin_low]
    simulate $folder transistors.sp
    set results [transistor_results $folder $supply $celsius]
    set thresholds [enable_thresholds [dict get $results enable] $enable_top $enable_hold]

    # noise of the transistors, from an operating point set by a transient
    set noise [characterise::noise]
    set rows [measure::read_table [file join $folder noise_run.dat] 3]
    set frequencies [measure::column $rows 0]
    set densities [lmap value [measure::column $rows 1] {expr {1e-9 * $value}}]
    set operating_current [expr {1e-9 * [dict get $noise iout_na]}]

    # fit
    set params [fit $results $celsius]
    lassign [enable_fit $thresholds $supply] rising falling
    dict set params enable_rising $rising
    dict set params enable_falling $falling
    lassign [noise_fit $frequencies $densities $noise_band $exponents] white flicker exponent
    dict set params white_noise_density [expr {sqrt($white) / $operating_current}]
    dict set params flicker_noise_density [expr {sqrt($flicker) / $operating_current}]
    dict set params flicker_exponent $exponent
    write_params [file join $folder model.param] "$corner ($supply V, $celsius C)" $params

    # model, compiled here so that the bench always judges the source as it stands
    exec openvaf [file join $root model osaline.va] -o [file join $folder osaline.osdi] 2>@1
    set runs [lsort -unique -real [list $celsius $check_celsius]]
    render [file join $root benches model model.sp] [file join $folder model.sp] [list \
        {$TEMPERATURES} $runs \
        {$SWEEP} $sweep \
        {$CELSIUS} $celsius \
        {$LEVEL} $supply \
        {$ENABLE_STOP} [expr {$enable_bottom + $enable_hold}] \
        {$ENABLE} [pwl_text $enable_points] \
        {$PIN_LOW} $pin_low \
        {$PIN_SWEEP} "$pin_low $supply $pin_step"]
    simulate $folder model.sp
    set sweeps [model_results $folder $runs]

    # comparison
    set line [pairs [dict get $results line] [dict get $sweeps $celsius]]
    set low [pairs [dict get $results low] [dict get $sweeps $celsius]]
    set table {}
    foreach row [concat $line $low] {
        lassign $row level transistor modelled
        lappend table [list $level [expr {1e9 * $transistor}] [expr {1e9 * $modelled}]]
    }
    measure::write_table [file join $folder model.dat] {vdd_v transistor_na model_na} \
        [lsort -real -index 0 $table]
    set check_current [dict get $results current $check_celsius]
    set check_model [at_supply [dict get $sweeps $check_celsius] $supply 2]

    measure::figure error_pct [worst_error_pct [measure::column $line 1] [measure::column $line 2]]
    measure::figure slope_pct_per_v [expr {100.0 * abs([dict get $params line_slope])}]
    measure::figure temperature_error_pct [error_pct $check_current $check_model]
    measure::figure i0_na [expr {1e9 * [dict get $params i0]}]
    measure::figure temp_exponent [dict get $params temp_exponent]
    measure::figure line_slope_pct_per_v [expr {100.0 * [dict get $params line_slope]}]
    measure::figure knee_v [dict get $params headroom_knee]
    measure::figure softness_mv [expr {1e3 * [dict get $params headroom_softness]}]
    measure::figure headroom_loss_1v2_pct [expr {100.0 * (1.0 - [headroom 1.2 \
        [dict get $params headroom_knee] [dict get $params headroom_softness]])}]
    measure::figure vref_offset_mv [expr {1e3 * [dict get $params vref_offset]}]
    measure::figure quiescent_na [expr {1e9 * [dict get $params quiescent_current]}]
    set cold [dict get $results current 0]
    set hot [dict get $results current 70]
    measure::figure rise_0c_to_70c_pct [expr {100.0 * ($hot / $cold - 1.0)}]
    foreach run $temperatures {
        measure::figure iout_${run}c_na [expr {1e9 * [dict get $results current $run]}]
    }
    measure::figure settle_drift_pct [dict get $results drift]

    # second output, enable and noise
    set second [at_supply [dict get $sweeps $celsius] $supply 6]
    set first [at_supply [dict get $sweeps $celsius] $supply 2]
    measure::figure second_ratio [dict get $params second_ratio]
    measure::figure second_error_pct [error_pct [expr {[dict get $params second_ratio] * $first}] $second]
    set rows [measure::read_table [file join $folder model_enable.dat] 5]
    check_temperature $rows 4 $celsius model_enable.dat
    set modelled [enable_thresholds [lmap row $rows {lrange $row 0 3}] $enable_top $enable_hold]
    set worst 0.0
    foreach edge {rising falling} transistor $thresholds model $modelled {
        measure::figure enable_${edge}_v $transistor
        measure::figure model_enable_${edge}_v $model
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    measure::figure enable_threshold_error_mv [expr {1e3 * $worst}]
    set rows [measure::read_table [file join $folder model_noise.dat] 2]
    set model_frequencies [measure::column $rows 0]
    set model_densities [lmap value [measure::column $rows 1] {expr {1e-9 * $value}}]
    set worst 0.0
    foreach frequency $noise_checks {
        set transistor [characterise::density_at $frequencies $densities $frequency]
        set modelled [characterise::density_at $model_frequencies $model_densities $frequency]
        set name [expr {$frequency < 10 ? "1hz" : "1khz"}]
        measure::figure noise_${name}_fa [expr {1e15 * $transistor}]
        measure::figure model_noise_${name}_fa [expr {1e15 * $modelled}]
        set worst [expr {max($worst, [error_pct $transistor $modelled])}]
    }
    measure::figure noise_error_pct $worst
    measure::figure white_noise_fa [expr {1e15 * sqrt($white)}]
    measure::figure flicker_noise_1hz_fa [expr {1e15 * sqrt($flicker)}]
    measure::figure flicker_exponent $exponent
    measure::figure low_supply_error_pct [worst_error_pct [measure::column $low 1] [measure::column $low 2]]

    # clock current
    set clock_line [pairs [dict get $results line] [dict get $sweeps $celsius] 6 7]
    set clock_check [at_supply [dict get $sweeps $check_celsius] $supply 7]
    set rows [measure::read_table [file join $folder model_clock_pin.dat] 5]
    check_temperature $rows 4 $celsius model_clock_pin.dat
    set currents [measure::column $rows 3]
    set headrooms [lmap row $rows {expr {[lindex $row 1] - [lindex $row 2]}}]
    set model_dropout [lindex [dropout_fit $headrooms $currents [lindex $currents 0]] 0]
    measure::figure iclk_error_pct [worst_error_pct [measure::column $clock_line 1] [measure::column $clock_line 2]]
    measure::figure clock_current_na [expr {1e9 * [dict get $params clock_current]}]
    measure::figure clock_temp_exponent [dict get $params clock_temp_exponent]
    measure::figure clock_line_slope_pct_per_v [expr {100.0 * [dict get $params clock_line_slope]}]
    measure::figure iclk_temperature_error_pct [error_pct [dict get $results clock $check_celsius] $clock_check]
    foreach run $temperatures {
        measure::figure iclk_${run}c_na [expr {1e9 * [dict get $results clock $run]}]
    }
    measure::figure iclk_dropout_v [dict get $params clock_dropout]
    measure::figure iclk_dropout_softness_mv [expr {1e3 * [dict get $params clock_dropout_softness]}]
    measure::figure model_iclk_dropout_v $model_dropout
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
