source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable target 5e-9
    variable ratio 20
}

proc post::data {name} {
    return [file join [measure::environment SIGNOFF_DIR] $name]
}

# codes 0111 and 1111, each held at 1.2 V and then at 1.8 V
proc post::line {} {
    variable ratio
    set rows [measure::read_table [data line_0111.dat] 9]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set temp [measure::column $rows 4]

    foreach level {1.2 1.8} end {1v2 1v8} {
        set vdd($end) [measure::plateau_mean $time $supply $supply $level 1e-3]
        foreach {index name scale unit} {
            2 iout 1e9 na
            3 vref 1e3 mv
            5 master_am 1e3 mv
            6 master_pg 1e3 mv
            7 master_d3 1e3 mv
            8 pcas 1e3 mv
        } {
            set value [measure::plateau_mean $time $supply [measure::column $rows $index] $level 1e-3]
            set mean($name,$end) $value
            measure::figure ${name}_${end}_$unit [expr {$value * $scale}]
        }
        measure::figure master_vsd_${end}_mv [expr {1e3 * ($vdd($end) - $mean(master_am,$end))}]
        measure::figure cascode_vsd_${end}_mv [expr {1e3 * ($mean(master_am,$end) - $mean(master_pg,$end))}]
        set celsius [measure::plateau_mean $time $supply $temp $level 1e-3]
        measure::figure vref_error_pct [measure::vref_error_pct $mean(vref,$end) $celsius $ratio]
    }
    set slope [measure::line_slope_pct_per_v \
        $vdd(1v2) $mean(iout,1v2) $vdd(1v8) $mean(iout,1v8)]
    measure::figure slope_pct_per_v $slope
    measure::figure sensitivity_pct_per_v [expr {abs($slope)}]

    endpoint_slope line_1111.dat 5 iout_1111_%s_na slope_1111_pct_per_v sensitivity_1111_pct_per_v
    endpoint_slope line_iout2_0111.dat 3 iout2_%s_na iout2_slope_pct_per_v iout2_sensitivity_pct_per_v
}

# one current held at 1.2 V and then at 1.8 V (columns: time, supply, then the
# current at index); prints the current at each end and the endpoint slope
proc post::endpoint_slope {name columns current slope_name sensitivity_name {index 2}} {
    set rows [measure::read_table [data $name] $columns]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set values [measure::column $rows $index]
    foreach level {1.2 1.8} end {1v2 1v8} {
        set vdd($end) [measure::plateau_mean $time $supply $supply $level 1e-3]
        set mean($end) [measure::plateau_mean $time $supply $values $level 1e-3]
        measure::figure [format $current $end] [expr {1e9 * $mean($end)}]
    }
    set slope [measure::line_slope_pct_per_v $vdd(1v2) $mean(1v2) $vdd(1v8) $mean(1v8)]
    measure::figure $slope_name $slope
    measure::figure $sensitivity_name [expr {abs($slope)}]
}

# the extracted macro at code 0111 (columns: time, supply, IOUT, IOUT2)
proc post::macro_line {} {
    endpoint_slope macro_line.dat 4 iout_%s_na slope_pct_per_v sensitivity_pct_per_v
    endpoint_slope macro_line.dat 4 iout2_%s_na iout2_slope_pct_per_v iout2_sensitivity_pct_per_v 3
}

# one ramp from 0 V, with the final value taken over the last millisecond
proc post::settle {} {
    set rows [measure::read_table [data settle.dat] 3]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set iout [measure::column $rows 2]

    set end [lindex $time end]
    set final [measure::window_mean $time $iout [expr {$end - 1e-3}] $end]
    if {$final <= 0} {
        error "IOUT ends at $final A"
    }
    set start [measure::ramp_start $time $supply]
    measure::figure t90_ms [expr {1e3 * [measure::settle_time $time $iout [expr {0.9 * $final}] $start]}]
    measure::figure settle_1pct_ms [expr {1e3 * [measure::band_settle_time $time $iout $final 0.01 $start]}]
    measure::figure iout_peak_na [expr {1e9 * [tcl::mathfunc::max {*}$iout]}]
    measure::figure ripple_pct [measure::ripple_pct $time $iout 1e-3]
    measure::figure iout_na [expr {1e9 * $final}]
}

# every code stepped at 27 C, 0 C and 70 C, and the code chosen at 27 C
proc post::tempco {} {
    variable target
    foreach celsius {27 0 70} {
        set means($celsius) [measure::temperature_code_means [data tempco_$celsius.dat] $celsius]
    }

    set code [measure::best_code $means(27) $target]
    measure::figure code $code
    set currents {}
    foreach celsius {0 27 70} {
        if {![dict exists $means($celsius) $code]} {
            error "code $code is not held at $celsius C"
        }
        set value [dict get $means($celsius) $code]
        lappend currents $value
        measure::figure iout_${celsius}c_na [expr {1e9 * $value}]
    }
    measure::figure tc_ppm_per_c [measure::box_tempco_ppm $currents 70.0]
}

# for each EN high stretch, the time from its rise to 90 % of the value it
# ends on, or an empty element where it did not restart. A stretch restarts
# when the signal lies under 10 % of reference 10 us before the rise and ends
# within 10 % of it. At 1.8 V the injector path opens below the half-supply
# threshold, so the signal is already rising at the crossing itself.
proc post::restart_times {time values stretches reference} {
    set result {}
    foreach stretch $stretches {
        lassign $stretch rise next
        set final [measure::window_mean $time $values [expr {$next - 1e-3}] $next]
        set t90 {}
        if {abs($final / $reference - 1.0) <= 0.1
            && [measure::value_at $time $values [expr {$rise - 1e-5}]] < 0.1 * $reference} {
            # the output switch cuts the signal at the falling edge itself, so
            # the window stops 10 us short of it
            lassign [measure::window_samples $time $values [lindex $time 0] [expr {$next - 1e-5}]] times kept
            set t90 [measure::settle_time $times $kept [expr {0.9 * $final}] $rise]
        }
        lappend result $t90
    }
    return $result
}

# EN stretches in the order the deck drives them: held low through a 10 us
# ramp, ten 1 ms lows, a 100 ms low, held low through a collapse and a 100 ms
# ramp, and a 10 ms rise
proc post::enable {} {
    set rows [measure::read_table [data enable_tied.dat] 5]
    set time [measure::column $rows 0]
    set end [lindex $time end]
    set reference [measure::window_mean $time [measure::column $rows 2] [expr {$end - 1e-3}] $end]
    if {$reference < 1e-9} {
        error "IOUT ends at $reference A with EN tied high, so the loop is not running"
    }
    measure::figure reference_iout_na [expr {1e9 * $reference}]
    set running [measure::window_mean $time [measure::column $rows 3] [expr {$end - 1e-3}] $end]
    measure::figure reference_supply_na [expr {1e9 * $running}]
    set clock_reference [measure::window_mean $time [measure::column $rows 4] [expr {$end - 1e-3}] $end]
    if {$clock_reference < 1e-9} {
        error "ICLK ends at $clock_reference A with EN tied high, so the clock source is not running"
    }
    measure::figure reference_iclk_na [expr {1e9 * $clock_reference}]

    set rows [measure::read_table [data enable.dat] 7]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set iout [measure::column $rows 3]
    set iout2 [measure::column $rows 4]
    set current [measure::column $rows 5]
    set iclk [measure::column $rows 6]
    set stretches [measure::high_stretches $time [measure::column $rows 2] $supply]
    if {[llength $stretches] != 14} {
        error "EN is high [llength $stretches] times instead of 14"
    }
    set iout_t90 [restart_times $time $iout $stretches $reference]
    set iclk_t90 [restart_times $time $iclk $stretches $clock_reference]

    # each high stretch: its own final IOUT against the tied value
    set errors {}
    set index 0
    set fall [lindex $time 0]
    foreach stretch $stretches {
        lassign $stretch rise next
        set final [measure::window_mean $time $iout [expr {$next - 1e-3}] $next]
        set error_pct [expr {100.0 * ($final / $reference - 1.0)}]
        set t90($index) [lindex $iout_t90 $index]
        set restarted($index) [expr {$t90($index) ne ""}]
        if {$index == 13} {
            measure::figure slow_error_pct $error_pct
        } else {
            lappend errors $error_pct
        }
        set low($index) [list $fall $rise]
        set fall $next
        incr index
    }
    measure::figure settled_error_pct [measure::worst_magnitude $errors]

    # held low through a supply ramp, then raised
    foreach index {0 12} {
        lassign $low($index) from to
        set to [expr {$to - 1e-5}]
        set held [measure::window_mean $time $iout [expr {$to - 1e-3}] $to]
        measure::figure held_iout_pa [expr {1e12 * $held}]
        measure::figure held_pct [expr {100.0 * $held / $reference}]
        if {$restarted($index)} {
            measure::figure t90_held_ms [expr {1e3 * $t90($index)}]
        }
    }

    # ten restarts after 1 ms low
    set restarts 0
    set times {}
    for {set index 1} {$index <= 10} {incr index} {
        if {$restarted($index)} {
            incr restarts
            lappend times $t90($index)
        }
    }
    measure::figure restarts $restarts
    if {$restarts > 0} {
        measure::figure t90_short_ms [expr {1e3 * [tcl::mathfunc::max {*}$times]}]
    }

    # no row counts ICLK's restarts, so its worst time is printed only when
    # all ten restart
    set times [lsearch -all -inline -not -exact [lrange $iclk_t90 1 10] {}]
    measure::figure iclk_restarts [llength $times]
    if {[llength $times] == 10} {
        measure::figure t90_iclk_short_ms [expr {1e3 * [tcl::mathfunc::max {*}$times]}]
    }
    if {[lindex $iclk_t90 11] ne ""} {
        measure::figure t90_iclk_long_ms [expr {1e3 * [lindex $iclk_t90 11]}]
    }

    # supply and ICLK charge above their running values and the output peaks
    # in the first millisecond after each rise, the worst of the ten cycles and
    # after 100 ms low
    set charges {}
    set peaks {}
    set clock_charges {}
    set clock_peaks {}
    for {set index 1} {$index <= 11} {incr index} {
        set rise [lindex $low($index) 1]
        set after [expr {$rise + 1e-3}]
        set charge [expr {1e-3 * ([measure::window_mean $time $current $rise $after] - $running)}]
        set clock_charge [expr {1e-3 * ([measure::window_mean $time $iclk $rise $after] - $clock_reference)}]
        lassign [measure::window_samples $time $iout $rise $after] times values
        set peak [tcl::mathfunc::max {*}$values]
        lassign [measure::window_samples $time $iclk $rise $after] times values
        set clock_peak [tcl::mathfunc::max {*}$values]
        if {$index == 11} {
            measure::figure restart_charge_long_pc [expr {1e12 * $charge}]
            measure::figure restart_peak_long_na [expr {1e9 * $peak}]
            measure::figure restart_iclk_charge_long_pc [expr {1e12 * $clock_charge}]
            measure::figure restart_iclk_peak_long_na [expr {1e9 * $clock_peak}]
        } else {
            lappend charges $charge
            lappend peaks $peak
            lappend clock_charges $clock_charge
            lappend clock_peaks $clock_peak
        }
    }
    measure::figure restart_charge_short_pc [expr {1e12 * [tcl::mathfunc::max {*}$charges]}]
    measure::figure restart_peak_short_na [expr {1e9 * [tcl::mathfunc::max {*}$peaks]}]
    measure::figure restart_iclk_charge_short_pc [expr {1e12 * [tcl::mathfunc::max {*}$clock_charges]}]
    measure::figure restart_iclk_peak_short_na [expr {1e9 * [tcl::mathfunc::max {*}$clock_peaks]}]

    # 100 ms low: decay, off state 20 ms after the fall, and the restart
    lassign $low(11) from to
    foreach delay {1 5 20} {
        set at [expr {$from + 1e-3 * $delay}]
        measure::figure decay_${delay}ms_pa [expr {1e12 * [measure::value_at $time $iout $at]}]
        measure::figure decay_iclk_${delay}ms_pa [expr {1e12 * [measure::value_at $time $iclk $at]}]
    }
    set from [expr {$from + 20e-3}]
    set to [expr {$from + 1e-3}]
    measure::figure off_supply_na [expr {1e9 * [measure::window_mean $time $current $from $to]}]
    measure::figure off_iout_pa [expr {1e12 * [measure::window_mean $time $iout $from $to]}]
    measure::figure off_iout2_pa [expr {1e12 * [measure::window_mean $time $iout2 $from $to]}]
    measure::figure off_iclk_pa [expr {1e12 * [measure::window_mean $time $iclk $from $to]}]
    if {$restarted(11)} {
        measure::figure t90_long_ms [expr {1e3 * $t90(11)}]
    }
}

# EN swept from VSS to VDD and back; the thresholds are read where ENI
# crosses half the supply
proc post::enable_level {} {
    set rows [measure::read_table [data enable_level.dat] 7]
    lassign [lmap index {0 1 2 3 4 5 6} {measure::column $rows $index}] \
        time supply enable eni iout iout2 current

    # ENI is undefined while the supply ramps, so its switching is read from
    # the end of the ramp's window on
    set ramp [measure::ramp_start $time $supply]
    set first [lsearch -bisect -real $time [expr {$ramp + 1e-3}]]
    set stretches [measure::high_stretches [lrange $time $first end] \
        [lrange $eni $first end] [lrange $supply $first end]]
    if {[llength $stretches] != 1} {
        error "ENI switches high [llength $stretches] times instead of once"
    }
    lassign [lindex $stretches 0] rise fall
    set vdd [measure::value_at $time $supply $rise]
    set on [expr {[measure::value_at $time $enable $rise] / $vdd}]
    set off [expr {[measure::value_at $time $enable $fall] / $vdd}]
    measure::figure en_on_v [expr {$on * $vdd}]
    measure::figure en_off_v [expr {$off * $vdd}]
    measure::figure en_on_fraction $on
    measure::figure en_off_fraction $off
    measure::figure hysteresis_fraction [expr {$on - $off}]

    # running outputs at the top of the sweep, where EN sits at VDD
    set top [lindex $time [lsearch -exact $enable [tcl::mathfunc::max {*}$enable]]]
    foreach name {iout iout2} {
        set running($name) [measure::window_mean $time [set $name] [expr {$top - 5e-4}] [expr {$top + 5e-4}]]
        if {$running($name) < 1e-9} {
            error "$name is $running($name) A with EN at VDD, so the loop is not running"
        }
        measure::figure ${name}_running_na [expr {1e9 * $running($name)}]
    }

    # ENI's edge takes about a microsecond and the output gates couple its
    # first millivolts into IOUT, so each window opens where ENI moves 0.1 %
    # of the supply off its rail
    set starts [list $ramp \
        [measure::edge_start $time $eni $rise [expr {0.001 * $vdd}]] \
        [measure::edge_start $time $eni $fall [expr {0.999 * $vdd}]]]
    set peak {}
    set errors(iout) {}
    set errors(iout2) {}
    foreach t $time present $current out $iout out2 $iout2 {
        set settled 1
        foreach start $starts {
            if {$t >= $start && $t < $start + 1e-3} {
                set settled 0
            }
        }
        if {!$settled} continue
        lappend peak $present
        foreach name {iout iout2} value [list $out $out2] {
            if {abs($value) > 10e-12} {
                lappend errors($name) [expr {100.0 * ($value / $running($name) - 1.0)}]
            }
        }
    }
    measure::figure supply_peak_ua [expr {1e6 * [tcl::mathfunc::max {*}$peak]}]
    foreach name {iout iout2} {
        measure::figure ${name}_error_pct [measure::worst_magnitude $errors($name)]
    }
}

# VREF over the last millisecond of one ramp to the corner's supply
proc post::vref {} {
    variable ratio
    set rows [measure::read_table [data core_vref.dat] 5]
    set time [measure::column $rows 0]
    set end [lindex $time end]
    set from [expr {$end - 1e-3}]
    set vref [measure::window_mean $time [measure::column $rows 2] $from $end]
    set celsius [measure::window_mean $time [measure::column $rows 3] $from $end]
    set iout [measure::window_mean $time [measure::column $rows 4] $from $end]
    if {$iout < 1e-9} {
        error "IOUT ends at $iout A, so the loop is not running"
    }
    measure::figure vref_mv [expr {1e3 * $vref}]
    measure::figure iout_na [expr {1e9 * $iout}]
    measure::figure vref_error_pct [measure::vref_error_pct $vref $celsius $ratio]
}

namespace eval post {
    variable clock_temperatures {0 23 47 70}
    variable clock_window 2e-4
    variable minimum_phases 3
    variable compliance_levels {0.05 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
}

# clock phases at each temperature (columns: time, reset drive, capacitor,
# VREF, ICLK, temperature)
proc post::clock_temperature {} {
    variable clock_temperatures
    variable minimum_phases
    foreach name {lengths currents references spreads} {
        set $name {}
    }
    foreach celsius $clock_temperatures {
        set path [data clock_temperature_$celsius.dat]
        lassign [measure::clock_table $path $celsius] time drive capacitor vref iclk
        set phases [measure::clock_phases $time $drive $capacitor $vref]
        set point [measure::clock_point $time $vref $iclk $phases [lindex $time 0] [lindex $time end] $minimum_phases]
        foreach {key name scale unit} {length t 1e6 us current iclk 1e9 na reference vref 1e3 mv} {
            measure::figure ${name}_${celsius}c_$unit [expr {$scale * [dict get $point $key]}]
        }
        lappend lengths [dict get $point length]
        lappend currents [dict get $point current]
        lappend references [dict get $point reference]
        lappend spreads [dict get $point spread]
    }

    set span [expr {[lindex $clock_temperatures end] - [lindex $clock_temperatures 0]}]
    measure::figure t_spread_pct [tcl::mathfunc::max {*}$spreads]
    measure::figure t_drift_pct [expr {100.0 * ([lindex $lengths end] - [lindex $lengths 0])
        / ([tcl::mathop::+ {*}$lengths] / [llength $lengths])}]
    measure::figure t_tc_ppm_per_c [measure::box_tempco_ppm $lengths $span]
    measure::figure iclk_tc_ppm_per_c [measure::box_tempco_ppm $currents $span]
    measure::figure vref_tc_ppm_per_c [measure::box_tempco_ppm $references $span]
}

# the supply held at 1.2 V and then at 1.8 V with the clock running (columns:
# time, supply, reset drive, capacitor, VREF, ICLK); each end is read from the
# phases in the last clock_window of its plateau
proc post::clock_line {} {
    variable clock_window
    variable minimum_phases
    set rows [measure::read_table [data clock_line.dat] 6]
    lassign [lmap index {0 1 2 3 4 5} {measure::column $rows $index}] \
        time supply drive capacitor vref iclk
    set phases [measure::clock_phases $time $drive $capacitor $vref]

    foreach level {1.2 1.8} end {1v2 1v8} {
        lassign [measure::plateau_window $time $supply $level $clock_window] from to
        if {[catch {measure::clock_point $time $vref $iclk $phases $from $to $minimum_phases} point]} {
            error "at $level V: $point"
        }
        set vdd($end) [measure::window_mean $time $supply $from $to]
        set length($end) [dict get $point length]
        set current($end) [dict get $point current]
        measure::figure t_${end}_us [expr {1e6 * $length($end)}]
        measure::figure iclk_${end}_na [expr {1e9 * $current($end)}]
        measure::figure vref_${end}_mv [expr {1e3 * [dict get $point reference]}]
    }
    set slope [measure::line_slope_pct_per_v $vdd(1v2) $length(1v2) $vdd(1v8) $length(1v8)]
    measure::figure slope_pct_per_v $slope
    measure::figure sensitivity_pct_per_v [expr {abs($slope)}]
    measure::figure iclk_slope_pct_per_v [measure::line_slope_pct_per_v \
        $vdd(1v2) $current(1v2) $vdd(1v8) $current(1v8)]
}

# ICLK with its pin driven through 10k by a source stepped over the compliance
# levels, against its value at 0.05 V (columns: time, drive, pin, ICLK)
proc post::iclk_compliance {} {
    variable compliance_levels
    set rows [measure::read_table [data iclk_compliance.dat] 4]
    lassign [lmap index {0 1 2 3} {measure::column $rows $index}] time drive pin iclk

    lassign [measure::level_window $time $drive 0.05 5e-5] from to
    set reference [measure::window_mean $time $iclk $from $to]
    if {$reference < 1e-9} {
        error "ICLK is $reference A at 0.05 V, so the loop is not running"
    }
    set errors {}
    foreach level $compliance_levels {
        set name [string map {. v} [format %.2f $level]]
        lassign [measure::level_window $time $drive $level 5e-5] from to
        set current [measure::window_mean $time $iclk $from $to]
        measure::figure iclk_${name}_na [expr {1e9 * $current}]
        measure::figure pin_${name}_v [measure::window_mean $time $pin $from $to]
        if {$level != 0.05} {
            lappend errors [expr {100.0 * ($current / $reference - 1.0)}]
        }
    }
    measure::figure error_pct [measure::worst_magnitude $errors]
}

set bench [lindex $argv 0]
if {$argc != 1 || $bench ni {line macro_line settle tempco vref enable enable_level
        clock_temperature clock_line iclk_compliance}} {
    puts stderr "usage: tclsh scripts/post.tcl line|macro_line|settle|tempco|vref|enable|enable_level|clock_temperature|clock_line|iclk_compliance"
    exit 2
}
if {[catch {post::$bench} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
