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
    set rows [measure::read_table [data line_0111.dat] 11]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set temp [measure::column $rows 4]

    foreach level {1.2 1.8} end {1v2 1v8} {
        set vdd($end) [measure::plateau_mean $time $supply $supply $level 1e-3]
        foreach {index name scale unit} {
            2 iout 1e9 na
            3 vref 1e3 mv
            5 injector 1e12 pa
            6 pullup 1e12 pa
            7 master_am 1e3 mv
            8 master_pg 1e3 mv
            9 master_d3 1e3 mv
            10 pcas 1e3 mv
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
    measure::figure injector_change_pa \
        [expr {1e12 * abs($mean(injector,1v8) - $mean(injector,1v2))}]

    set slope [measure::line_slope_pct_per_v \
        $vdd(1v2) $mean(iout,1v2) $vdd(1v8) $mean(iout,1v8)]
    measure::figure slope_pct_per_v $slope
    measure::figure sensitivity_pct_per_v [expr {abs($slope)}]

    set rows [measure::read_table [data line_1111.dat] 5]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set iout [measure::column $rows 2]
    foreach level {1.2 1.8} end {1v2 1v8} {
        set vdd($end) [measure::plateau_mean $time $supply $supply $level 1e-3]
        set high($end) [measure::plateau_mean $time $supply $iout $level 1e-3]
        measure::figure iout_1111_${end}_na [expr {1e9 * $high($end)}]
    }
    set slope [measure::line_slope_pct_per_v $vdd(1v2) $high(1v2) $vdd(1v8) $high(1v8)]
    measure::figure slope_1111_pct_per_v $slope
    measure::figure sensitivity_1111_pct_per_v [expr {abs($slope)}]

    set rows [measure::read_table [data line_iout2_0111.dat] 3]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set iout2 [measure::column $rows 2]
    foreach level {1.2 1.8} end {1v2 1v8} {
        set vdd($end) [measure::plateau_mean $time $supply $supply $level 1e-3]
        set second($end) [measure::plateau_mean $time $supply $iout2 $level 1e-3]
        measure::figure iout2_${end}_na [expr {1e9 * $second($end)}]
    }
    set slope [measure::line_slope_pct_per_v $vdd(1v2) $second(1v2) $vdd(1v8) $second(1v8)]
    measure::figure iout2_slope_pct_per_v $slope
    measure::figure iout2_sensitivity_pct_per_v [expr {abs($slope)}]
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

set bench [lindex $argv 0]
if {$argc != 1 || $bench ni {line settle tempco vref}} {
    puts stderr "usage: tclsh scripts/post.tcl line|settle|tempco|vref"
    exit 2
}
if {[catch {post::$bench} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
