# waveform measurements shared by the benches' post scripts

namespace eval measure {}

# a whole text file
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::environment {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set"
    }
    return $env($name)
}

# a table for plots and users, under a header naming its columns
proc measure::write_table {path columns rows} {
    set channel [open $path w]
    puts $channel "# [join $columns { }]"
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            close $channel
            error "row of [llength $row] values under [llength $columns] columns: $row"
        }
        set fields {}
        foreach value $row {
            lappend fields [format %.6g $value]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

# ngspice can exit 0 after an error in the control block, so the log is read too
proc measure::check_log {path} {
    set text [read_text $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|fatal)\M|timestep too small|simulation interrupted} $line]} {
            error "ngspice reports in $path: [string trim $line]"
        }
    }
    return $text
}

# one batch run in the current folder; returns the log
proc measure::ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck, see $log: $message"
    }
    return [check_log $log]
}

# a plain decimal number; tcl's own test takes nan and inf as doubles
proc measure::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# rows of numbers from an ngspice wrdata file
# a short, empty or garbled file is an error, and so is nan or inf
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
            if {![is_number $value]} {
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

# final window of the last stretch where the supply sits at a level
proc measure::plateau_window {times supply level width {tolerance 1e-3}} {
    set last -1
    for {set i [expr {[llength $supply] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $supply $i] - $level) <= $tolerance} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        error "supply never sits at $level V"
    }
    set first $last
    while {$first > 0 && abs([lindex $supply [expr {$first - 1}]] - $level) <= $tolerance} {
        incr first -1
    }
    set to [lindex $times $last]
    if {$to - [lindex $times $first] < $width} {
        error "supply sits at $level V for less than $width s"
    }
    return [list [expr {$to - $width}] $to]
}

proc measure::plateau_mean {times supply values level width} {
    lassign [plateau_window $times $supply $level $width] from to
    return [window_mean $times $values $from $to]
}

# endpoint slope over the mean current, in percent per volt, signed
proc measure::line_slope_pct_per_v {v_low i_low v_high i_high} {
    set mean [expr {0.5 * ($i_low + $i_high)}]
    if {$mean <= 0} {
        error "no current to take a slope of: $i_low, $i_high"
    }
    if {$v_high <= $v_low} {
        error "supply ends in the wrong order: $v_low V, $v_high V"
    }
    return [expr {100.0 * ($i_high - $i_low) / $mean / ($v_high - $v_low)}]
}

# vref against phi_t ln(ratio), in percent, signed
proc measure::vref_error_pct {vref temp_c ratio} {
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0 || $ratio <= 1} {
        error "no ptat voltage at $temp_c C with ratio $ratio"
    }
    set ideal [expr {8.617333262e-5 * $kelvin * log($ratio)}]
    return [expr {100.0 * ($vref / $ideal - 1.0)}]
}

# time at which the supply leaves its starting value
proc measure::ramp_start {times supply {tolerance 1e-3}} {
    set start [lindex $supply 0]
    set count [llength $supply]
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $supply $i] - $start) > $tolerance} {
            return [lindex $times [expr {$i - 1}]]
        }
    }
    error "supply never ramps"
}

# time after start at which the signal last crosses up through level and stays above it
proc measure::settle_time {times values level start} {
    set below -1
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $values $i] < $level} {
            set below $i
            break
        }
    }
    if {$below < 0} {
        error "signal never lies below $level, so no start was seen"
    }
    if {$below == [llength $values] - 1} {
        error "signal ends below $level"
    }
    return [expr {[crossing_after $times $values $below $level] - $start}]
}

# time between sample index and the next at which the signal passes level
proc measure::crossing_after {times values index level} {
    set after [expr {$index + 1}]
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    set v1 [lindex $values $after]
    return [expr {$t0 + ($level - $v0) * ([lindex $times $after] - $t0) / double($v1 - $v0)}]
}

# time after start from which the signal stays within tolerance of final, both ways
proc measure::band_settle_time {times values final tolerance start} {
    set band [expr {abs($tolerance * $final)}]
    set outside -1
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} {
            set outside $i
            break
        }
    }
    if {$outside < 0} {
        error "signal never leaves the band, so no start was seen"
    }
    if {$outside == [llength $values] - 1} {
        error "signal ends outside the band"
    }
    set edge [expr {[lindex $values $outside] > $final ? $final + $band : $final - $band}]
    return [expr {[crossing_after $times $values $outside $edge] - $start}]
}

proc measure::peak_to_peak {times values from to} {
    set window {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend window $v
        }
    }
    if {[llength $window] < 2} {
        error "window $from to $to holds [llength $window] samples"
    }
    return [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
}

# peak-to-peak over the last width of the run as a share of its mean, in percent
proc measure::ripple_pct {times values width} {
    set to [lindex $times end]
    set from [expr {$to - $width}]
    if {$from < [lindex $times 0]} {
        error "run is shorter than $width s"
    }
    set mean [window_mean $times $values $from $to]
    if {$mean <= 0} {
        error "no current to take a ripple of: mean $mean"
    }
    return [expr {100.0 * [peak_to_peak $times $values $from $to] / $mean}]
}

# trim code from the four pin voltages, msb first, high above half the supply
proc measure::trim_codes {supply pin3 pin2 pin1 pin0} {
    set codes {}
    foreach s $supply b3 $pin3 b2 $pin2 b1 $pin1 b0 $pin0 {
        set code 0
        foreach bit [list $b3 $b2 $b1 $b0] {
            set code [expr {2 * $code + ($bit > 0.5 * $s)}]
        }
        lappend codes $code
    }
    return $codes
}

# mean of the signal over width, ending guard before each stretch of constant
# code ends, which leaves the next edge out. Stretches shorter than that (edges)
# are skipped, and a later stretch of the same code wins.
proc measure::code_means {times codes values width guard} {
    set means [dict create]
    set count [llength $codes]
    set first 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $codes $i] == [lindex $codes $first]} continue
        set from [lindex $times $first]
        set to [expr {[lindex $times [expr {$i - 1}]] - $guard}]
        if {$to - $from >= $width} {
            dict set means [lindex $codes $first] \
                [window_mean $times $values [expr {$to - $width}] $to]
        }
        set first $i
    }
    if {[dict size $means] == 0} {
        error "no code is held for $width s"
    }
    return $means
}

# mean IOUT of every code held in a stepped-code run at one temperature
# (columns: time, supply, iout, temperature, then the four trim pins)
proc measure::temperature_code_means {path celsius} {
    set rows [read_table $path 8]
    set time [column $rows 0]
    set ran [window_mean $time [column $rows 3] [lindex $time 0] [lindex $time end]]
    if {abs($ran - $celsius) > 0.01} {
        error "[file tail $path] was simulated at $ran C"
    }
    set codes [trim_codes [column $rows 1] \
        [column $rows 4] [column $rows 5] [column $rows 6] [column $rows 7]]
    return [code_means $time $codes [column $rows 2] 1e-4 1e-5]
}

# code whose value lies nearest the target, the lower code on a tie
proc measure::best_code {means target} {
    set best {}
    foreach code [lsort -integer [dict keys $means]] {
        set distance [expr {abs([dict get $means $code] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        error "no codes to choose from"
    }
    return $best
}

# box-method temperature coefficient in ppm per degree over span degrees
proc measure::box_tempco_ppm {values span} {
    if {[llength $values] < 2 || $span <= 0} {
        error "need two currents or more over a positive span"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "no current to take a tempco of: mean $mean"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {1e6 * $spread / ($mean * $span)}]
}

# a clock bench's table at one temperature (columns: time, reset drive,
# capacitor, VREF, ICLK, temperature), held to the temperature it should have
# run at; returns the first five columns
proc measure::clock_table {path celsius} {
    set rows [read_table $path 6]
    lassign [lmap index {0 1 2 3 4 5} {column $rows $index}] time drive capacitor vref iclk temp
    set ran [window_mean $time $temp [lindex $time 0] [lindex $time end]]
    if {abs($ran - $celsius) > 0.01} {
        error "[file tail $path] was simulated at [format %.2f $ran] C"
    }
    return [list $time $drive $capacitor $vref $iclk]
}

# value of a sampled signal at a time, interpolated
proc measure::value_at {times values t} {
    set count [llength $times]
    if {$count < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] >= $t} {
            return [interpolate [lindex $times [expr {$i - 1}]] [lindex $values [expr {$i - 1}]] \
                [lindex $times $i] [lindex $values $i] $t]
        }
    }
}

# samples from one time to another, as a list of times and a list of values
proc measure::window_samples {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    if {[llength $kept_times] < 2} {
        error "window $from to $to holds [llength $kept_times] samples"
    }
    return [list $kept_times $kept_values]
}

# stretches where a signal lies above half the supply, as pairs of crossing
# times; a stretch still high at the end of the run ends there. The threshold
# never falls below 0.25 V, so a collapsed supply reads as low.
proc measure::high_stretches {times signal supply} {
    set stretches {}
    set count [llength $times]
    set margins {}
    foreach v $signal s $supply {
        lappend margins [expr {$v - max(0.5 * $s, 0.25)}]
    }
    set high [expr {[lindex $margins 0] > 0}]
    set rise [expr {$high ? [lindex $times 0] : {}}]
    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $margins [expr {$i - 1}]]
        set present [lindex $margins $i]
        set now [expr {$present > 0}]
        if {$now == $high} continue
        set crossing [interpolate $previous [lindex $times [expr {$i - 1}]] $present [lindex $times $i] 0.0]
        if {$now} {
            set rise $crossing
        } else {
            lappend stretches [list $rise $crossing]
        }
        set high $now
    }
    if {$high} {
        lappend stretches [list $rise [lindex $times end]]
    }
    return $stretches
}

# time of the last sample before a crossing at which the signal still lay at
# or beyond level, on the side it came from; an edge that began before the
# run fails
proc measure::edge_start {times values crossing level} {
    set count [llength $times]
    set index -1
    for {set i 0} {$i < $count && [lindex $times $i] < $crossing} {incr i} {
        set index $i
    }
    if {$index < 0} {
        error "crossing at $crossing lies before the run"
    }
    set rising [expr {[value_at $times $values $crossing] > $level}]
    for {set i $index} {$i >= 0} {incr i -1} {
        set value [lindex $values $i]
        if {($rising && $value <= $level) || (!$rising && $value >= $level)} {
            return [lindex $times $i]
        }
    }
    error "the edge that crosses at $crossing starts before the run"
}

# the value of largest magnitude, with its sign
proc measure::worst_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# phases of a relaxation clock's timing element, as pairs of times: each starts
# at a release, where the reset drive falls through half its swing, and ends
# where the capacitor first rises through the reference after it. Every release
# must end in a crossing before the next one or the end of the run.
proc measure::clock_phases {times drive capacitor reference} {
    set count [llength $times]
    if {$count < 2 || [llength $drive] != $count || [llength $capacitor] != $count
            || [llength $reference] != $count} {
        error "waveforms of unequal or too short length"
    }
    set low [tcl::mathfunc::min {*}$drive]
    set high [tcl::mathfunc::max {*}$drive]
    if {$high - $low <= 0} {
        error "the reset drive never switches"
    }
    set half [expr {0.5 * ($low + $high)}]

    set releases {}
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $drive [expr {$i - 1}]]
        set after [lindex $drive $i]
        if {$before > $half && $after <= $half} {
            lappend releases [interpolate $before [lindex $times [expr {$i - 1}]] \
                $after [lindex $times $i] $half]
        }
    }
    if {[llength $releases] == 0} {
        error "the reset is never released"
    }

    set margins {}
    foreach v $capacitor r $reference {
        lappend margins [expr {$v - $r}]
    }
    set phases {}
    set index 0
    foreach release $releases next [lrange $releases 1 end] {
        if {$next eq ""} {
            set next [lindex $times end]
        }
        while {$index < $count && [lindex $times $index] < $release} {
            incr index
        }
        if {$index >= $count} {
            error "release at $release s lies past the run"
        }
        if {[value_at $times $margins $release] >= 0} {
            error "the capacitor lies above the reference at the release at $release s"
        }
        set crossing {}
        for {set i $index} {$i < $count && [lindex $times $i] <= $next} {incr i} {
            if {[lindex $margins $i] >= 0} {
                set previous [expr {max($i - 1, 0)}]
                set start [expr {max([lindex $times $previous], $release)}]
                set crossing [interpolate [value_at $times $margins $start] $start \
                    [lindex $margins $i] [lindex $times $i] 0.0]
                break
            }
        }
        if {$crossing eq ""} {
            error "the capacitor does not reach the reference after the release at $release s"
        }
        lappend phases [list $release $crossing]
    }
    return $phases
}

# phases that lie wholly inside a time window
proc measure::phases_within {phases from to} {
    set kept {}
    foreach phase $phases {
        lassign $phase start end
        if {$start >= $from && $end <= $to} {
            lappend kept $phase
        }
    }
    return $kept
}

# phase length, ICLK and VREF over the phases that lie inside a window, of
# which there must be minimum or more
proc measure::clock_point {time vref iclk phases from to minimum} {
    set kept [phases_within $phases $from $to]
    if {[llength $kept] < $minimum} {
        error "[llength $kept] clock phases from $from s to $to s, fewer than $minimum"
    }
    return [dict create \
        length [phase_mean $kept] \
        current [phase_signal_mean $time $iclk $kept] \
        reference [phase_signal_mean $time $vref $kept] \
        spread [phase_spread_pct $kept]]
}

# mean phase length, and the mean of a signal over the phases, weighted by length
proc measure::phase_mean {phases} {
    if {[llength $phases] == 0} {
        error "no phases to average"
    }
    set total 0.0
    foreach phase $phases {
        lassign $phase start end
        set total [expr {$total + $end - $start}]
    }
    return [expr {$total / [llength $phases]}]
}

proc measure::phase_signal_mean {times values phases} {
    if {[llength $phases] == 0} {
        error "no phases to average over"
    }
    set area 0.0
    set span 0.0
    foreach phase $phases {
        lassign $phase start end
        set area [expr {$area + [window_mean $times $values $start $end] * ($end - $start)}]
        set span [expr {$span + $end - $start}]
    }
    return [expr {$area / $span}]
}

# largest less smallest phase over their mean, in percent
proc measure::phase_spread_pct {phases} {
    set lengths {}
    foreach phase $phases {
        lassign $phase start end
        lappend lengths [expr {$end - $start}]
    }
    set mean [phase_mean $phases]
    return [expr {100.0 * ([tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]) / $mean}]
}

# final window of the longest stretch where a stepped drive sits at a level, so
# that an edge passing through the level is never taken for it
proc measure::level_window {times drive level width {tolerance 1e-4}} {
    set best_from {}
    set best_to {}
    set start {}
    set count [llength $times]
    for {set i 0} {$i <= $count} {incr i} {
        set at [expr {$i < $count && abs([lindex $drive $i] - $level) <= $tolerance}]
        if {$at && $start eq ""} {
            set start $i
        } elseif {!$at && $start ne ""} {
            set from [lindex $times $start]
            set to [lindex $times [expr {$i - 1}]]
            if {$best_to eq "" || $to - $from > $best_to - $best_from} {
                set best_from $from
                set best_to $to
            }
            set start {}
        }
    }
    if {$best_to eq ""} {
        error "drive never sits at $level V"
    }
    if {$best_to - $best_from < $width} {
        error "drive sits at $level V for less than $width s"
    }
    return [list [expr {$best_to - $width}] $best_to]
}
