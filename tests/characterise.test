package require tcltest 2.5
namespace import ::tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] scripts characterise.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] characterise-test-[pid]]
file mkdir $scratch

proc near {a b {tolerance 1e-6}} {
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

# run a post procedure on a folder as signoff would, restoring the environment
proc in_folder {folder body} {
    set saved [info exists ::env(SIGNOFF_DIR)]
    if {$saved} {
        set previous $::env(SIGNOFF_DIR)
    }
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {uplevel 1 $body} result options]
    if {$saved} {
        set ::env(SIGNOFF_DIR) $previous
    } else {
        unset ::env(SIGNOFF_DIR)
    }
    return -options $options $result
}

proc read_plot_table {path} {
    set lines [split [string trim [measure::read_text $path]] \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 1] [lindex $lines end]
}

# a staircase as the benches drive it: initial until start, then each level
# reached over edge and held until the next step, one step each hold
proc staircase {initial levels start hold edge t} {
    if {$t < $start} {
        return $initial
    }
    set step [expr {int(($t - $start) / $hold + 1e-9)}]
    if {$step >= [llength $levels]} {
        return [lindex $levels end]
    }
    set from [expr {$step == 0 ? $initial : [lindex $levels [expr {$step - 1}]]}]
    set to [lindex $levels $step]
    set into [expr {$t - $start - $step * $hold}]
    if {$into < $edge} {
        return [expr {$from + ($to - $from) * $into / $edge}]
    }
    return $to
}

# span around a reference

test span_within-staircase {the lowest supply is the last plateau within 1 % below 1.2 V} -body {
    set levels {1.3 1.25 1.2 1.15 1.1 1.05 1.0 0.95 0.9 0.85 0.8}
    set currents {4.02 4.01 4.0 3.99 3.98 3.97 3.961 3.965 3.961 3.9 3.5}
    characterise::span_within $levels $currents 1.2 0.01
} -result {0.9 1.3}

test span_within-contiguous {a plateau out of tolerance ends the span although lower ones are back in} -body {
    set levels {1.2 1.15 1.1 1.05 1.0 0.95 0.9}
    set currents {4.0 4.0 4.0 4.0 3.92 4.0 4.0}
    lindex [characterise::span_within $levels $currents 1.2 0.01] 0
} -result 1.05

test span_within-order {points given rising or falling give the same ends} -body {
    set voltages {0.05 0.1 0.15 0.2 0.9 1.4 1.45 1.5}
    set currents {3.0 3.8 3.95 4.0 4.01 4.04 4.1 4.2}
    list [characterise::span_within $voltages $currents 0.9 0.01] \
        [characterise::span_within [lreverse $voltages] [lreverse $currents] 0.9 0.01]
} -result {{0.2 1.4} {0.2 1.4}}

test span_within-sign {1.5 % above counts as out, as 1.5 % below does, and 0.9 % either way as in} -body {
    list [characterise::span_within {0.8 0.9 1.0} {4.06 4.0 3.94} 0.9 0.01] \
        [characterise::span_within {0.8 0.9 1.0} {3.964 4.0 4.036} 0.9 0.01]
} -result {{0.9 0.9} {0.8 1.0}}

test span_within-slack {the reference matches the nearest point within the slack} -body {
    characterise::span_within {0.19996 0.89996 0.94996} {4.0 4.01 4.02} 0.9 0.01 5e-3
} -result {0.19996 0.94996}

test span_within-missing {no point at the reference fails} -body {
    characterise::span_within {1.0 1.1 1.3} {4.0 4.0 4.0} 1.2 0.01
} -returnCodes error -result {no point at 1.2}

test span_within-dead {no current at the reference fails} -body {
    characterise::span_within {1.1 1.2 1.3} {4.0 0.0 4.0} 1.2 0.01
} -returnCodes error -match glob -result {no current at 1.2*}

# noise density and its rms

proc grid {from decades} {
    set frequencies {}
    for {set i 0} {$i <= 10 * $decades} {incr i} {
        lappend frequencies [expr {$from * 10 ** ($i / 10.0)}]
    }
    return $frequencies
}

test band_rms-flat {a flat 100 fA/sqrt(Hz) from 0.1 Hz to 1 kHz is 3.162 pA rms} -body {
    set frequencies [grid 0.1 6]
    set densities [lmap f $frequencies {expr {100e-15}}]
    format %.4e [characterise::band_rms $frequencies $densities 0.1 1e3]
} -result 3.1621e-12

test band_rms-flicker {100 fA/sqrt(Hz) at 1 Hz falling as 1/sqrt(f) is 303.5 fA rms from 0.1 Hz to 1 kHz} -body {
    set frequencies [grid 0.1 6]
    set densities [lmap f $frequencies {expr {100e-15 / sqrt($f)}}]
    format %.4e [characterise::band_rms $frequencies $densities 0.1 1e3]
} -result 3.0349e-13

test band_rms-steep {a density falling as 1/f integrates to K (1/f1 - 1/f2)} -body {
    set frequencies [grid 1 3]
    set densities [lmap f $frequencies {expr {1e-12 / $f}}]
    near [characterise::band_rms $frequencies $densities 1 1e3] [expr {1e-12 * sqrt(1 - 1e-3)}] 1e-9
} -result 1

test band_rms-clipped {a band between grid points is clipped, not rounded out} -body {
    set frequencies [grid 0.1 6]
    set densities [lmap f $frequencies {expr {100e-15}}]
    near [characterise::band_rms $frequencies $densities 0.15 700] [expr {100e-15 * sqrt(699.85)}] 1e-9
} -result 1

test band_rms-outside {a band beyond the sweep fails} -body {
    characterise::band_rms {1 10 100} {1e-13 1e-13 1e-13} 0.1 100
} -returnCodes error -match glob -result {band 0.1 Hz to 100 Hz lies outside*}

test band_rms-zero {a zero density fails} -body {
    characterise::band_rms {1 10 100} {1e-13 0.0 1e-13} 1 100
} -returnCodes error -match glob -result {density at or below zero*}

test density_at-points {read at a point and between points on log scales} -body {
    set frequencies [grid 0.1 6]
    set densities [lmap f $frequencies {expr {100e-15 / sqrt($f)}}]
    list [format %.4e [characterise::density_at $frequencies $densities 1.0]] \
        [format %.4e [characterise::density_at $frequencies $densities 3.0]]
} -result {1.0000e-13 5.7735e-14}

test density_at-outside {a frequency beyond the sweep fails} -body {
    characterise::density_at {1 10 100} {1e-13 1e-13 1e-13} 1e3
} -returnCodes error -result {1e3 Hz lies outside the sweep}

# tables for the plots

test write_table-header {a header line naming the columns, then plain numbers} -body {
    set path [file join [folder table] plot.dat]
    measure::write_table $path {vout_v iout_na} {{0.05 3.5} {0.1 3.8999999}}
    measure::read_text $path
} -result "# vout_v iout_na\n0.05 3.5\n0.1 3.9\n"

test write_table-width {a row of the wrong width fails} -body {
    measure::write_table [file join [folder table] short.dat] {vout_v iout_na} {{0.05}}
} -returnCodes error -match glob -result {row of 1 values*}

# supply staircase: 4 nA at 1.2 V rising 0.5 %/V, 1.5 % low at 0.85 V, 5 % low at 0.8 V

proc supply_rows {} {
    set levels {}
    for {set step 1} {$step <= 24} {incr step} {
        lappend levels [expr {1.8 - 0.05 * $step}]
    }
    set rows {}
    for {set i 0} {$i <= 2600} {incr i} {
        set t [expr {$i * 5e-6}]
        set vdd [expr {$t < 1e-5 ? 1.8 * $t / 1e-5 : [staircase 1.8 $levels 1e-3 5e-4 1e-5 $t]}]
        set iout [expr {4e-9 * (1 + 0.005 * ($vdd - 1.2))}]
        if {$vdd < 0.875} {
            set iout [expr {$iout * 0.985}]
        }
        if {$vdd < 0.825} {
            set iout [expr {$iout * 0.95 / 0.985}]
        }
        lappend rows [list $t $vdd $iout 0.0712]
    }
    return $rows
}

test supply-figures {lowest supply, the 1.2 V current and the change at 0.8 V, and the plot table} -body {
    set path [folder supply]
    write_rows [file join $path supply_run.dat] [supply_rows]
    set figures [in_folder $path characterise::supply]
    list [format %.4f [dict get $figures iout_1v2_na]] [format %.3f [dict get $figures lowest_supply_v]] \
        [format %.3f [dict get $figures iout_0v8_change_pct]] \
        [read_plot_table [file join $path supply.dat]]
} -result {4.0000 0.900 -5.190 {{# vdd_v iout_na vref_mv} 26 {1.8 4.012 71.2} {0.6 3.7886 71.2}}}

test supply-garbled {a nan in the staircase fails} -body {
    set path [folder supply_garbled]
    set rows [supply_rows]
    lset rows 1000 2 nan
    write_rows [file join $path supply_run.dat] $rows
    in_folder $path characterise::supply
} -returnCodes error -match glob -result {unparsed line*}

test supply-missing {a folder without the staircase fails} -body {
    in_folder [folder supply_empty] characterise::supply
} -returnCodes error -match glob -result {no such table*}

test supply-short {a staircase that stops above 0.8 V fails} -body {
    set path [folder supply_short]
    write_rows [file join $path supply_run.dat] [lrange [supply_rows] 0 2050]
    in_folder $path characterise::supply
} -returnCodes error -match glob -result {supply never sits at 0.80 V}

# compliance at 1.5 V: 5 nA with a knee of 40 mV, rising 0.3 %/V, 3 % low above 1.3 V

proc compliance_rows {supply} {
    set levels {}
    for {set step 1} {$step <= 36} {incr step} {
        lappend levels [expr {min(0.05 * $step, $supply)}]
    }
    set rows {}
    for {set i 0} {$i <= 2360} {incr i} {
        set t [expr {$i * 5e-6}]
        set load [staircase 0.9 $levels 1e-3 3e-4 1e-5 $t]
        set iout [expr {5e-9 * (1 - exp(-$load / 0.04)) * (1 + 0.003 * ($load - 0.9))}]
        if {$load > 1.325} {
            set iout [expr {0.97 * $iout}]
        }
        lappend rows [list $t $supply $load [expr {$load - 1e4 * $iout}] $iout]
    }
    return $rows
}

test compliance-figures {range within 1 % of the 0.9 V current, both ends, and the plot table} -body {
    set path [folder compliance]
    write_rows [file join $path compliance_run.dat] [compliance_rows 1.5]
    set figures [in_folder $path characterise::compliance]
    list [format %.4f [dict get $figures iout_0v9_na]] \
        [format %.3f [dict get $figures compliance_low_v]] \
        [format %.3f [dict get $figures compliance_high_v]] \
        [read_plot_table [file join $path compliance.dat]]
} -result {5.0000 0.200 1.300 {{# vout_v iout_na} 31 {0.0499644 3.55838} {1.49995 4.85873}}}

test compliance-supply {levels above a 1.2 V supply merge into one plateau at the supply} -body {
    set path [folder compliance_low]
    write_rows [file join $path compliance_run.dat] [compliance_rows 1.2]
    set figures [in_folder $path characterise::compliance]
    list [format %.3f [dict get $figures compliance_high_v]] \
        [lindex [read_plot_table [file join $path compliance.dat]] 1]
} -result {1.200 25}

test compliance-missing {a folder without the steps fails} -body {
    in_folder [folder compliance_empty] characterise::compliance
} -returnCodes error -match glob -result {no such table*}

# temperature: code 0111 rises from 4.0 nA by 10 pA/C, code 1100 is
# 5.0 nA at 27 C and rises by 2 pA/C, the others sit far from 5 nA

proc code_current {code celsius {slope 1e-11}} {
    if {$code == 7} {
        return [expr {4.0e-9 + $slope * $celsius}]
    }
    if {$code == 12} {
        return [expr {5.0e-9 + 2e-12 * ($celsius - 27)}]
    }
    return [expr {3.0e-9 + 0.1e-9 * $code}]
}

proc made_up_means {{slope 1e-11}} {
    set means [dict create]
    foreach celsius $::characterise::temperatures {
        for {set code 0} {$code < 16} {incr code} {
            dict set means $celsius $code [code_current $code $celsius $slope]
        }
    }
    return $means
}

# VREF proportional to absolute temperature, 78.3 mV at 27 C
proc made_up_vrefs {} {
    set vrefs [dict create]
    foreach celsius $::characterise::temperatures {
        dict set vrefs $celsius [expr {0.0783 * ($celsius + 273.15) / 300.15}]
    }
    return $vrefs
}

test temperature_figures-trim {code chosen at 27 C, box tempco before and after trim} -body {
    set result [characterise::temperature_figures [made_up_means] [made_up_vrefs]]
    set figures [dict get $result figures]
    list [dict get $figures best_code] [format %.2f [dict get $figures tc_untrimmed_ppm_per_c]] \
        [format %.2f [dict get $figures tc_trimmed_ppm_per_c]] \
        [format %.3f [dict get $figures trimmed_27c_na]] \
        [lmap value [lindex [dict get $result table] 0] {format %.4g $value}] \
        [lmap value [lindex [dict get $result table] end] {format %.4g $value}]
} -result {12 2303.56 398.87 5.000 {0 4 4.946 71.26} {70 4.7 5.086 89.52}}

test temperature_figures-ratio {a ptat VREF gives the trimmed IOUT over VREF its own falling coefficient} -body {
    set figures [dict get [characterise::temperature_figures [made_up_means] [made_up_vrefs]] figures]
    list [format %.2f [dict get $figures tc_vref_ppm_per_c]] [format %.2f [dict get $figures tc_ratio_ppm_per_c]]
} -result {3254.56 2863.74}

test temperature_figures-no_vref {a temperature without VREF fails} -body {
    characterise::temperature_figures [made_up_means] [dict remove [made_up_vrefs] 40]
} -returnCodes error -result {no VREF at 40 C}

test temperature_figures-falling {a falling current gives a positive box tempco of its own size} -body {
    set falling [made_up_means -1e-11]
    format %.2f [dict get [characterise::temperature_figures $falling [made_up_vrefs]] figures tc_untrimmed_ppm_per_c]
} -result 2733.07

test temperature_figures-no_27 {without a run at 27 C no code is chosen} -body {
    characterise::temperature_figures [dict remove [made_up_means] 27] [made_up_vrefs]
} -returnCodes error -result {no run at 27 C to choose the code}

test temperature_figures-missing_code {a chosen code not held at one temperature fails} -body {
    set means [made_up_means]
    dict unset means 50 12
    characterise::temperature_figures $means [made_up_vrefs]
} -returnCodes error -result {code 1100 is not held at 50 C}

proc vref_rows {celsius} {
    set rows {}
    for {set i 0} {$i < 580} {incr i} {
        lappend rows [list [expr {$i * 1e-5}] [expr {0.0783 * ($celsius + 273.15) / 300.15}]]
    }
    return $rows
}

proc temperature_rows {celsius {ran {}}} {
    if {$ran eq ""} {
        set ran $celsius
    }
    set rows {}
    for {set i 0} {$i < 580} {incr i} {
        set t [expr {$i * 1e-5}]
        set code [expr {$t < 1.3e-3 ? 0 : int(($t - 1e-3) / 3e-4 + 1e-9)}]
        set pins {}
        foreach bit {3 2 1 0} {
            lappend pins [expr {($code >> $bit) & 1 ? 1.5 : 0.0}]
        }
        lappend rows [list $t 1.5 [code_current $code $celsius] $ran {*}$pins]
    }
    return $rows
}

test temperature-files {every temperature read from its run and the plot table written} -body {
    set path [folder temperature]
    foreach celsius $characterise::temperatures {
        write_rows [file join $path temperature_$celsius.dat] [temperature_rows $celsius]
        write_rows [file join $path temperature_vref_$celsius.dat] [vref_rows $celsius]
    }
    set figures [in_folder $path characterise::temperature]
    list [dict get $figures best_code] [format %.2f [dict get $figures tc_untrimmed_ppm_per_c]] \
        [format %.2f [dict get $figures tc_ratio_ppm_per_c]] \
        [read_plot_table [file join $path temperature.dat]]
} -result {12 2303.56 2863.74 {{# temp_c untrimmed_na trimmed_na vref_mv} 10 {0 4 4.946 71.2565} {70 4.7 5.086 89.5174}}}

test temperature-vref_missing {a temperature without its VREF run fails} -body {
    set path [folder temperature_no_vref]
    foreach celsius $characterise::temperatures {
        write_rows [file join $path temperature_$celsius.dat] [temperature_rows $celsius]
        if {$celsius != 50} {
            write_rows [file join $path temperature_vref_$celsius.dat] [vref_rows $celsius]
        }
    }
    in_folder $path characterise::temperature
} -returnCodes error -match glob -result {no such table*temperature_vref_50.dat}

test temperature-wrong {a run at another temperature than its name fails} -body {
    set path [folder temperature_wrong]
    foreach celsius $characterise::temperatures {
        write_rows [file join $path temperature_$celsius.dat] \
            [temperature_rows $celsius [expr {$celsius == 40 ? 27 : $celsius}]]
    }
    in_folder $path characterise::temperature
} -returnCodes error -match glob -result {temperature_40.dat was simulated at 27*}

test temperature-missing {a missing temperature fails} -body {
    set path [folder temperature_gap]
    foreach celsius $characterise::temperatures {
        if {$celsius != 60} {
            write_rows [file join $path temperature_$celsius.dat] [temperature_rows $celsius]
        }
    }
    in_folder $path characterise::temperature
} -returnCodes error -match glob -result {no such table*temperature_60.dat}

# clock phases: a 1 pF capacitor released every 40 us from 0.6 ms, as in the
# benches, charged by ICLK up to VREF; ICLK and VREF follow the supply or the
# temperature through the given commands

proc clock_grid {end breaks} {
    set times {}
    for {set i 0} {$i * 1e-6 <= $end + 1e-12} {incr i} {
        lappend times [expr {$i * 1e-6}]
    }
    for {set release 6e-4} {$release < $end} {set release [expr {$release + 4e-5}]} {
        foreach offset {0 5e-8 1e-7 3.79e-5 3.795e-5 3.8e-5} {
            lappend breaks [expr {$release + $offset}]
        }
    }
    return [lsort -real -unique [lmap t [concat $times $breaks] {
        if {$t > $end} continue
        format %.10g $t
    }]]
}

# rows of time, supply, reset drive, capacitor, VREF and ICLK; the phase
# released at disturbed charges 1 % faster
proc clock_wave {times supply_of current_of reference_of {disturbed -1}} {
    set rows {}
    set capacitor 0.0
    set previous 0.0
    set current_before 0.0
    foreach t $times {
        set vdd [{*}$supply_of $t]
        set current [{*}$current_of $vdd]
        set reference [{*}$reference_of $vdd]
        set drive 1.5
        set charging 0
        if {$t >= 6e-4} {
            set release [expr {6e-4 + 4e-5 * floor(($t - 6e-4) / 4e-5 + 1e-9)}]
            set into [expr {$t - $release}]
            if {$into < 1e-7} {
                set drive [expr {1.5 * (1 - $into / 1e-7)}]
            } elseif {$into < 3.79e-5} {
                set drive 0.0
            } elseif {$into < 3.8e-5} {
                set drive [expr {1.5 * ($into - 3.79e-5) / 1e-7}]
            }
            set charging [expr {$into > 5e-8 + 1e-12 && $into <= 3.795e-5 + 1e-12}]
        }
        if {$charging} {
            set gain [expr {abs($release - $disturbed) < 1e-9 ? 1.01 : 1.0}]
            set capacitor [expr {$capacitor + $gain * 0.5 * ($current + $current_before) * ($t - $previous) / 1e-12}]
        } else {
            set capacitor 0.0
        }
        set previous $t
        set current_before $current
        lappend rows [list $t $vdd $drive $capacitor $reference $current]
    }
    return $rows
}

# the supply bench: 1.2 V from a 10 us ramp, then 0.1 V steps over 10 us
# every 0.6 ms from 0.88 ms
proc bench_supply {t} {
    if {$t < 1e-5} {
        return [expr {1.2 * $t / 1e-5}]
    }
    staircase 1.2 {1.3 1.4 1.5 1.6 1.7 1.8} 8.8e-4 6e-4 1e-5 $t
}

# 5 nA at 1.5 V rising 0.5 %/V, VREF 78 mV rising 0.1 %/V, so t falls 0.4 %/V
proc supply_current {vdd} {
    expr {5e-9 * (1 + 0.005 * ($vdd - 1.5))}
}

proc supply_reference {vdd} {
    expr {0.078 * (1 + 0.001 * ($vdd - 1.5))}
}

proc clock_supply_rows {{disturbed -1} {end 4.48e-3}} {
    set breaks {}
    for {set step 0} {$step <= 6} {incr step} {
        lappend breaks [expr {8.8e-4 + $step * 6e-4}] [expr {8.8e-4 + $step * 6e-4 + 1e-5}]
    }
    clock_wave [clock_grid $end $breaks] bench_supply supply_current supply_reference $disturbed
}

test clock_supply-figures {t on each plateau, its slope and the plot table} -body {
    set path [folder clock_supply]
    write_rows [file join $path clock_supply_run.dat] [clock_supply_rows]
    set figures [in_folder $path characterise::clock_supply]
    list [lmap name {t_1v2_us t_1v8_us slope_pct_per_v t_range_pct} {format %.4f [dict get $figures $name]}] \
        [format %.3f [dict get $figures t_spread_pct]] \
        [read_plot_table [file join $path clock_supply.dat]]
} -result {{15.6187 15.5813 -0.4000 0.2400} 0.000 {{# vdd_v t_us iclk_na vref_mv} 8 {1.2 15.6187 4.9925 77.9766} {1.8 15.5813 5.0075 78.0234}}}

test clock_supply-disturbed {a phase 1 % short on the 1.3 V plateau or on the 1.7 V one gives the same spread} -body {
    set spreads {}
    foreach disturbed {1.36e-3 3.76e-3} name {early late} {
        set path [folder clock_supply_$name]
        write_rows [file join $path clock_supply_run.dat] [clock_supply_rows $disturbed]
        lappend spreads [format %.3f [dict get [in_folder $path characterise::clock_supply] t_spread_pct]]
    }
    set spreads
} -result {0.992 0.992}

test clock_supply-short {a run that stops on the 1.7 V plateau fails} -body {
    set path [folder clock_supply_short]
    write_rows [file join $path clock_supply_run.dat] [clock_supply_rows -1 3.86e-3]
    in_folder $path characterise::clock_supply
} -returnCodes error -match glob -result {supply never sits at 1.8 V}

test clock_supply-few {a reset held from 4.3 ms leaves two whole phases in the last window, which fails} -body {
    set path [folder clock_supply_few]
    set rows [lmap row [clock_supply_rows] {
        expr {[lindex $row 0] > 4.3e-3 ? [lreplace $row 2 3 1.5 0.0] : $row}
    }]
    write_rows [file join $path clock_supply_run.dat] $rows
    in_folder $path characterise::clock_supply
} -returnCodes error -match glob -result {2 clock phases from * fewer than 5}

test clock_supply-garbled {a nan among the phases fails} -body {
    set path [folder clock_supply_garbled]
    set rows [clock_supply_rows]
    lset rows 2000 3 nan
    write_rows [file join $path clock_supply_run.dat] $rows
    in_folder $path characterise::clock_supply
} -returnCodes error -match glob -result {unparsed line*nan*}

test clock_supply-columns {a run without its ICLK column fails} -body {
    set path [folder clock_supply_columns]
    write_rows [file join $path clock_supply_run.dat] [lmap row [clock_supply_rows] {lrange $row 0 4}]
    in_folder $path characterise::clock_supply
} -returnCodes error -match glob -result {expected 6 columns*}

test clock_supply-missing {a folder without the run fails} -body {
    in_folder [folder clock_supply_empty] characterise::clock_supply
} -returnCodes error -match glob -result {no such table*clock_supply_run.dat}

# the temperature curve: VREF proportional to absolute temperature and ICLK
# to its power 0.98, so t rises as T^0.02

proc held {value t} {
    return $value
}

proc curve_current {celsius vdd} {
    expr {5e-9 * (($celsius + 273.15) / 300.15) ** 0.98}
}

proc curve_reference {celsius vdd} {
    expr {0.0783 * ($celsius + 273.15) / 300.15}
}

# rows of time, reset drive, capacitor, VREF, ICLK and temperature
proc clock_curve_rows {celsius {ran {}} {disturbed -1} {end 8e-4}} {
    if {$ran eq ""} {
        set ran $celsius
    }
    set rows {}
    foreach row [clock_wave [clock_grid $end {}] {held 1.5} [list curve_current $celsius] \
            [list curve_reference $celsius] $disturbed] {
        lappend rows [list {*}[lreplace $row 1 1] $ran]
    }
    return $rows
}

proc write_clock_curve {path {skip {}} {wrong {}} {disturbed {}}} {
    foreach celsius $characterise::clock_temperatures {
        if {$celsius == $skip} continue
        set ran [expr {$celsius == $wrong ? 27 : $celsius}]
        set phase [expr {$celsius == $disturbed ? 6.8e-4 : -1}]
        write_rows [file join $path clock_curve_$celsius.dat] [clock_curve_rows $celsius $ran $phase]
    }
}

test clock_curve-figures {t, ICLK and VREF at every temperature, their box coefficients and the plot table} -body {
    set path [folder clock_curve]
    write_clock_curve $path
    set figures [in_folder $path characterise::clock_curve]
    list [lmap name {t_0c_us t_70c_us t_tc_ppm_per_c iclk_tc_ppm_per_c vref_tc_ppm_per_c} {
            format %.4f [dict get $figures $name]
        }] [format %.3f [dict get $figures t_spread_pct]] \
        [read_plot_table [file join $path clock_curve.dat]]
} -result {{15.6305 15.7020 65.1799 3180.5820 3245.1728} 0.000 {{# temp_c t_us iclk_na vref_mv} 9 {0 15.6305 4.55881 71.2565} {70 15.702 5.70102 89.5174}}}

test clock_curve-disturbed {a phase 1 % short at 10 C or at 60 C gives the same spread} -body {
    set spreads {}
    foreach celsius {10 60} {
        set path [folder clock_curve_$celsius]
        write_clock_curve $path {} {} $celsius
        lappend spreads [format %.3f [dict get [in_folder $path characterise::clock_curve] t_spread_pct]]
    }
    set spreads
} -result {0.992 0.992}

test clock_curve-wrong {a run at another temperature than its name fails} -body {
    set path [folder clock_curve_wrong]
    write_clock_curve $path {} 40
    in_folder $path characterise::clock_curve
} -returnCodes error -match glob -result {clock_curve_40.dat was simulated at 27.00 C}

test clock_curve-missing {a missing temperature fails} -body {
    set path [folder clock_curve_gap]
    write_clock_curve $path 60
    in_folder $path characterise::clock_curve
} -returnCodes error -match glob -result {no such table*clock_curve_60.dat}

test clock_curve-short {a run that ends after four phases fails} -body {
    set path [folder clock_curve_short]
    write_clock_curve $path
    write_rows [file join $path clock_curve_30.dat] [clock_curve_rows 30 30 -1 7.6e-4]
    in_folder $path characterise::clock_curve
} -returnCodes error -match glob -result {4 clock phases from * fewer than 5}

test clock_curve-garbled {a word among the numbers fails} -body {
    set path [folder clock_curve_garbled]
    write_clock_curve $path
    set rows [clock_curve_rows 20]
    lset rows 700 4 x
    write_rows [file join $path clock_curve_20.dat] $rows
    in_folder $path characterise::clock_curve
} -returnCodes error -match glob -result {unparsed line*}

# transient end point for the noise bench's nodesets

set raw_text {Title: made up
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(vdd)	voltage
	2	v(xdut.xcore.am)	voltage
	3	i(vload)	current
	4	v(xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt#body)	voltage
Values:
 0	2.9e-03
	1.500000000000000e+00
	1.300000000000000e+00
	-4.900000000000000e-09
	1.000000000000000e-01

 1	3.0e-03
	1.500000000000000e+00
	1.312345678901234e+00
	-4.975000000000000e-09
	2.000000000000000e-01

}

test raw_final-last {every vector at the last point} -body {
    set final [characterise::raw_final [write_text [file join $scratch good.raw] $raw_text]]
    list [dict get $final time] [dict get $final v(xdut.xcore.am)] [dict get $final i(vload)]
} -result {3.0e-03 1.312345678901234e+00 -4.975000000000000e-09}

test raw_final-truncated {a last point cut short fails} -body {
    set text [string range $raw_text 0 [string last "\t-4.975" $raw_text]]
    characterise::raw_final [write_text [file join $scratch short.raw] $text]
} -returnCodes error -match glob -result {last point of * holds 3 of 5 values}

test raw_final-garbled {a word among the values fails} -body {
    set text [string map {1.312345678901234e+00 nan} $raw_text]
    characterise::raw_final [write_text [file join $scratch garbled.raw] $text]
} -returnCodes error -match glob -result {unparsed value*}

test raw_final-binary {a file that is no ascii raw fails} -body {
    characterise::raw_final [write_text [file join $scratch binary.raw] "Title: x\nBinary:\n"]
} -returnCodes error -match glob -result {no ascii raw file*}

test raw_final-missing {a missing raw file fails} -body {
    characterise::raw_final [file join $scratch nothing.raw]
} -returnCodes error -match glob -result {no such file*}

test nodesets-nodes {node voltages only, without currents or device nodes} -body {
    characterise::nodesets [characterise::raw_final [file join $scratch good.raw]]
} -result {{.nodeset v(vdd)=1.5} {.nodeset v(xdut.xcore.am)=1.3123456789}}

test nodesets-none {a transient without node voltages fails} -body {
    characterise::nodesets {time 1e-3 i(vload) -5e-9}
} -returnCodes error -result {no node voltages to set}

test noise-environment {the noise bench outside signoff fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set failed [catch {characterise::noise} message]
    array set env $saved
    list $failed $message
} -result {1 {SIGNOFF_HEADER is not set}}

# the script as signoff runs it

test script-usage {an unknown bench exits 2} -body {
    list [catch {exec [info nameofexecutable] $script power 2>@1} output options] \
        [lindex [dict get $options -errorcode] 2]
} -result {1 2}

test script-missing {a post without its data exits 1} -body {
    set failed [catch {exec env SIGNOFF_DIR=[folder script_empty] [info nameofexecutable] $script compliance 2>@1} output options]
    list $failed [lindex [dict get $options -errorcode] 2] [string match {*no such table*} $output]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
