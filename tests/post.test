package require tcltest 2.5
namespace import ::tcltest::*

set post [file join [file dirname [file dirname [file normalize [info script]]]] scripts post.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] post-test-[pid]]

# run the post script on a folder; returns its exit status and output
proc run_post {bench folder} {
    set saved [info exists ::env(SIGNOFF_DIR)]
    if {$saved} {
        set previous $::env(SIGNOFF_DIR)
    }
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set failed [catch {exec [info nameofexecutable] $::post {*}$bench 2>@1} output options]
    if {$saved} {
        set ::env(SIGNOFF_DIR) $previous
    } else {
        unset -nocomplain ::env(SIGNOFF_DIR)
    }
    set status 0
    if {$failed} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
}

proc measure_rows {path} {
    set channel [open $path r]
    set rows [lmap line [split [string trim [read $channel]] \n] {string trim $line}]
    close $channel
    return $rows
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    return $result
}

# settle: zero until 0.1 ms, with a charging spike before, then 5 nA (1 - exp(-t / 0.2 ms))

set settle_rows {}
for {set i 0} {$i <= 800} {incr i} {
    set t [expr {$i * 1e-5}]
    set vdd [expr {min(1.2, 1.2 * $t / 1e-5)}]
    if {$i == 3} {
        set iout 2e-8
    } elseif {$t < 1e-4} {
        set iout 0.0
    } else {
        set iout [expr {5e-9 * (1 - exp(-($t - 1e-4) / 2e-4))}]
    }
    lappend settle_rows [list $t $vdd $iout]
}
write_rows [file join [folder settle] settle.dat] $settle_rows

test post-settle {t90 from the last crossing, ripple and final current} -body {
    lassign [run_post settle [file join $scratch settle]] status output
    set values [figures $output]
    list $status [format %.3f [dict get $values t90_ms]] \
        [format %.4f [dict get $values ripple_pct]] [format %.3f [dict get $values iout_na]]
} -result {0 0.561 0.0000 5.000}

test post-settle-band {1 % settling after the exponential, and the charging spike as the peak} -body {
    lassign [run_post settle [file join $scratch settle]] status output
    set values [figures $output]
    list $status [format %.2f [dict get $values settle_1pct_ms]] [format %.1f [dict get $values iout_peak_na]]
} -result {0 1.02 20.0}

# line: 4.00 nA at 1.2 V and 4.06 nA at 1.8 V for 0111, 5.14 nA falling to 5.00 nA for 1111

set ideal [expr {8.617333262e-5 * 300.15 * log(20)}]
set line_rows {}
set high_rows {}
for {set i 0} {$i <= 240} {incr i} {
    set t [expr {$i * 5e-5}]
    if {$i == 0} {
        set vdd 0.0
    } elseif {$t <= 6e-3} {
        set vdd 1.2
    } elseif {$t < 6.1e-3} {
        set vdd 1.5
    } else {
        set vdd 1.8
    }
    set upper [expr {$vdd > 1.5}]
    set iout [expr {$upper ? 4.06e-9 : 4.0e-9}]
    set am [expr {$vdd - 0.12}]
    lappend line_rows [list $t $vdd $iout [expr {1.01 * $ideal}] 27 \
        $am [expr {$am - 0.15}] 0.17 [expr {$vdd - 0.5}]]
    lappend high_rows [list $t $vdd [expr {$upper ? 5.0e-9 : 5.14e-9}] [expr {1.01 * $ideal}] 27]
}
write_rows [file join [folder line] line_0111.dat] $line_rows
write_rows [file join [folder line] line_1111.dat] $high_rows

# IOUT2: 5.00 nA at 1.2 V falling to 4.94 nA at 1.8 V, and the same run without its file
set second_rows {}
foreach row $line_rows {
    lassign $row t vdd
    lappend second_rows [list $t $vdd [expr {$vdd > 1.5 ? 4.94e-9 : 5.0e-9}]]
}
write_rows [file join [folder line] line_iout2_0111.dat] $second_rows
foreach name {line_0111.dat line_1111.dat} {
    file copy -force [file join $scratch line $name] [folder line_one_output]
}

test post-line {slopes of both codes, vref error at both ends, master and cascode vsd} -body {
    lassign [run_post line [file join $scratch line]] status output
    set values [figures $output]
    list $status [dict get $values iout_1v2_na] [dict get $values iout_1v8_na] \
        [dict get $values sensitivity_pct_per_v] [format %.4f [dict get $values slope_1111_pct_per_v]] \
        [format %.4f [dict get $values sensitivity_1111_pct_per_v]] \
        [regexp -all {vref_error_pct = 1\n} $output] \
        [format %.1f [dict get $values master_vsd_1v8_mv]] [format %.1f [dict get $values cascode_vsd_1v2_mv]] \
        [format %.1f [dict get $values pcas_1v8_mv]]
} -result {0 4 4.06 2.48139 -4.6022 4.6022 2 120.0 150.0 1300.0}

test post-line-iout2 {IOUT2 slope keeps its sign apart from IOUT's} -body {
    lassign [run_post line [file join $scratch line]] status output
    set values [figures $output]
    list $status [dict get $values iout2_1v2_na] [dict get $values iout2_1v8_na] \
        [format %.4f [dict get $values iout2_slope_pct_per_v]] \
        [format %.4f [dict get $values iout2_sensitivity_pct_per_v]]
} -result {0 5 4.94 -2.0121 2.0121}

test post-line-iout2-missing {a line run without the IOUT2 table fails} -body {
    lassign [run_post line [file join $scratch line_one_output]] status output
    list $status [string match {*no such table*line_iout2_0111.dat*} $output]
} -result {1 1}

# macro line: IOUT and IOUT2 of the same run side by side
set macro_rows {}
foreach row $line_rows second $second_rows {
    lassign $row t vdd iout
    lappend macro_rows [list $t $vdd $iout [lindex $second 2]]
}
write_rows [file join [folder macro_line] macro_line.dat] $macro_rows
write_rows [file join [folder macro_line_short] macro_line.dat] [lmap row $line_rows {lrange $row 0 2}]

test post-macro-line {both outputs of the macro from one table} -body {
    lassign [run_post macro_line [file join $scratch macro_line]] status output
    set values [figures $output]
    list $status [dict get $values iout_1v2_na] [dict get $values iout_1v8_na] \
        [dict get $values sensitivity_pct_per_v] \
        [format %.4f [dict get $values iout2_slope_pct_per_v]]
} -result {0 4 4.06 2.48139 -2.0121}

test post-macro-line-columns {a macro table without IOUT2 fails} -body {
    lassign [run_post macro_line [file join $scratch macro_line_short]] status output
    list $status [string match {*macro_line.dat*} $output]
} -result {1 1}

# tempco: 4.8, 5.2 and 5.6 nA at code 7 at 0, 27 and 70 C, scaled by (21 + code) / 28

proc tempco_rows {full celsius} {
    set rows {}
    for {set i 0} {$i < 480} {incr i} {
        set code [expr {$i / 30}]
        set pins {}
        foreach bit {3 2 1 0} {
            lappend pins [expr {($code >> $bit) & 1 ? 1.5 : 0.0}]
        }
        lappend rows [list [expr {$i * 1e-5}] 1.5 [expr {$full * (21 + $code) / 28.0}] $celsius {*}$pins]
    }
    return $rows
}

foreach {celsius full} {0 4.8e-9 27 5.2e-9 70 5.6e-9} {
    write_rows [file join [folder tempco] tempco_$celsius.dat] [tempco_rows $full $celsius]
}

test post-tempco {code chosen at 27 C, box tempco at that code} -body {
    lassign [run_post tempco [file join $scratch tempco]] status output
    set values [figures $output]
    list $status [dict get $values code] [dict get $values iout_0c_na] \
        [dict get $values iout_70c_na] [dict get $values tc_ppm_per_c]
} -result {0 6 4.62857 5.4 2197.8}

test post-tempco-temperature {a run at the wrong temperature fails} -body {
    set path [folder tempco_wrong]
    foreach celsius {0 27 70} {
        write_rows [file join $path tempco_$celsius.dat] [tempco_rows 5e-9 [expr {$celsius == 70 ? 27 : $celsius}]]
    }
    lassign [run_post tempco $path] status output
    list $status [string match {*simulated at 27*} $output]
} -result {1 1}

# vref: 2 % above phi_t ln 20 at 70 C, after a start that settles to 5 nA

proc vref_rows {scale iout} {
    set ideal [expr {8.617333262e-5 * 343.15 * log(20)}]
    set rows {}
    for {set i 0} {$i <= 160} {incr i} {
        set t [expr {$i * 5e-5}]
        set settled [expr {$t > 2e-3}]
        lappend rows [list $t 1.8 [expr {$settled ? $scale * $ideal : 0.0}] 70 [expr {$settled ? $iout : 0.0}]]
    }
    return $rows
}

test post-vref {vref error at the run temperature over the last millisecond} -body {
    set path [folder vref]
    write_rows [file join $path core_vref.dat] [vref_rows 1.02 5e-9]
    lassign [run_post vref $path] status output
    set values [figures $output]
    list $status [format %.3f [dict get $values vref_error_pct]] [format %.3f [dict get $values iout_na]] \
        [format %.2f [dict get $values vref_mv]]
} -result {0 2.000 5.000 90.36}

test post-vref-low {a vref 3 % low reads negative} -body {
    set path [folder vref_low]
    write_rows [file join $path core_vref.dat] [vref_rows 0.97 5e-9]
    lassign [run_post vref $path] status output
    list $status [format %.3f [dict get [figures $output] vref_error_pct]]
} -result {0 -3.000}

test post-vref-stopped {a loop that never started fails} -body {
    set path [folder vref_stopped]
    write_rows [file join $path core_vref.dat] [vref_rows 1.0 2e-12]
    lassign [run_post vref $path] status output
    list $status [string match {*not running*} $output]
} -result {1 1}

test post-vref-missing {a folder without the vref data fails} -body {
    lassign [run_post vref [folder vref_empty]] status output
    list $status [string match {*no such table*} $output]
} -result {1 1}

# enable: 14 EN high stretches as the deck drives them, on a 50 us grid, with
# IOUT and ICLK ramping linearly from each rise to their final values; EN sits
# at the threshold on each edge sample, so the edges fall on the grid

proc enable_stretches {overrides} {
    set stretches {}
    foreach {rise fall} {20 24 25 29 30 34 35 39 40 44 45 49 50 54 55 59 60 64 65 69 70 74 174 179 301 305} {
        lappend stretches [dict create rise $rise fall $fall ramp 1.01 final 5e-9 clock_ramp 0.51 clock 4e-9]
    }
    foreach {index key value} $overrides {
        lset stretches $index [dict replace [lindex $stretches $index] $key $value]
    }
    return $stretches
}

proc enable_rows {overrides} {
    set stretches [enable_stretches $overrides]
    set rows {}
    for {set i 0} {$i <= 6440} {incr i} {
        set ms [expr {$i * 0.05}]
        set vdd 1.2
        if {$ms > 180 && $ms <= 181} {
            set vdd 0.0
        } elseif {$ms > 181 && $ms < 281} {
            set vdd [expr {1.2 * ($ms - 181) / 100.0}]
        }
        set en 0.0
        set iout 50e-12
        set iclk 20e-12
        set supply 30e-9
        if {$ms <= 20} {
            set iout 1e-12
            set iclk 0.3e-12
        } elseif {$ms > 179 && $ms <= 301} {
            set iout 2e-12
            set iclk 0.6e-12
        } elseif {$ms > 74 && $ms < 174} {
            foreach {from to a b} {74 75 5e-9 50e-12 75 79 50e-12 10e-12 79 94 10e-12 3e-12 94 174 3e-12 3e-12} {
                if {$ms > $from && $ms <= $to} {
                    set iout [expr {$a + ($b - $a) * ($ms - $from) / ($to - $from)}]
                }
            }
            foreach {from to a b} {74 75 4e-9 20e-12 75 79 20e-12 4e-12 79 94 4e-12 0.5e-12 94 174 0.5e-12 0.5e-12} {
                if {$ms > $from && $ms <= $to} {
                    set iclk [expr {$a + ($b - $a) * ($ms - $from) / ($to - $from)}]
                }
            }
        }
        foreach stretch $stretches {
            set rise [dict get $stretch rise]
            set fall [dict get $stretch fall]
            if {$ms >= $rise && $ms <= $fall} {
                set ramp [expr {[dict get $stretch final] * min(1.0, ($ms - $rise) / [dict get $stretch ramp])}]
                set iout [expr {max($iout, $ramp)}]
                set ramp [expr {[dict get $stretch clock] * min(1.0, ($ms - $rise) / [dict get $stretch clock_ramp])}]
                set iclk [expr {max($iclk, $ramp)}]
                set en [expr {$ms == $rise || $ms == $fall ? 0.6 : 1.2}]
            }
        }
        if {$ms >= 307} {
            set en [expr {min(1.2, 1.2 * ($ms - 307) / 10.0)}]
            if {$ms >= 310} {
                set iout [expr {5.01e-9 * min(1.0, ($ms - 310) / 1.01)}]
                set iclk [expr {4e-9 * min(1.0, ($ms - 310) / 0.51)}]
            }
        }
        if {$en < 0.6 && $iout < 1e-9} {
            set supply 0.05e-9
        }
        lappend rows [list [expr {$ms * 1e-3}] $vdd $en $iout [expr {0.5 * $iout}] $supply $iclk]
    }
    return $rows
}

proc enable_folder {name overrides {rows {}}} {
    set path [folder $name]
    set tied {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend tied [list [expr {$i * 1e-4}] 1.2 [expr {$i ? 5e-9 : 0.0}] 30e-9 [expr {$i ? 4e-9 : 0.0}]]
    }
    write_rows [file join $path enable_tied.dat] $tied
    if {$rows eq ""} {
        set rows [enable_rows $overrides]
    }
    write_rows [file join $path enable.dat] $rows
    return $path
}

test post-enable {restart times, settling, held and off-state figures} -body {
    set path [enable_folder enable {2 final 5.02e-9 5 final 4.97e-9 4 ramp 2.01 11 ramp 1.51 12 ramp 0.51}]
    lassign [run_post enable $path] status output
    set values [figures $output]
    set held [regexp -all -inline {t90_held_ms = (\S+)} $output]
    list $status [dict get $values reference_iout_na] [dict get $values restarts] \
        [format %.3f [dict get $values t90_short_ms]] [format %.3f [dict get $values t90_long_ms]] \
        [format %.3f [lindex $held 1]] [format %.3f [lindex $held 3]] \
        [format %.2f [dict get $values settled_error_pct]] [format %.2f [dict get $values slow_error_pct]] \
        [regexp -all -inline {held_pct = \S+} $output] \
        [format %.2f [dict get $values decay_1ms_pa]] [format %.2f [dict get $values decay_5ms_pa]] \
        [format %.2f [dict get $values decay_20ms_pa]] [format %.2f [dict get $values off_iout_pa]] \
        [format %.2f [dict get $values off_iout2_pa]] [format %.3f [dict get $values off_supply_na]]
} -result {0 5 10 1.809 1.359 0.909 0.459 -0.60 0.20 {{held_pct = 0.02} {held_pct = 0.04}} 50.00 10.00 3.00 3.00 1.50 0.050}

test post-enable-order {the worst settling error wins whichever stretch comes first} -body {
    set path [enable_folder enable_order {2 final 4.97e-9 5 final 5.02e-9}]
    lassign [run_post enable $path] status output
    list $status [format %.2f [dict get [figures $output] settled_error_pct]]
} -result {0 -0.60}

test post-enable-missed {a cycle that never restarts is counted out} -body {
    set path [enable_folder enable_missed {7 final 40e-12}]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [dict get $values restarts] [format %.3f [dict get $values t90_short_ms]]
} -result {0 9 0.909}

test post-enable-iclk {ICLK's restart times, decay and off state against its own tied value} -body {
    set path [enable_folder enable_iclk {3 clock_ramp 0.81 11 clock_ramp 1.21}]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [dict get $values reference_iclk_na] [dict get $values iclk_restarts] \
        [format %.3f [dict get $values t90_iclk_short_ms]] [format %.3f [dict get $values t90_iclk_long_ms]] \
        [format %.3f [dict get $values t90_short_ms]] \
        [format %.2f [dict get $values decay_iclk_1ms_pa]] [format %.2f [dict get $values decay_iclk_5ms_pa]] \
        [format %.2f [dict get $values decay_iclk_20ms_pa]] [format %.2f [dict get $values off_iclk_pa]] \
        [format %.2f [dict get $values restart_iclk_peak_short_na]]
} -result {0 4 10 0.729 1.089 0.909 20.00 4.00 0.50 0.50 4.00}

test post-enable-iclk-order {the slowest ICLK restart wins whichever cycle comes first} -body {
    set result {}
    foreach {name overrides} {enable_iclk_early {3 clock_ramp 0.81 8 clock_ramp 0.61}
        enable_iclk_late {3 clock_ramp 0.61 8 clock_ramp 0.81}} {
        lassign [run_post enable [enable_folder $name $overrides]] status output
        lappend result $status [format %.3f [dict get [figures $output] t90_iclk_short_ms]]
    }
    set result
} -result {0 0.729 0 0.729}

test post-enable-iclk-missed {a cycle whose ICLK stays off or ends 12.5 % high leaves no short restart time} -body {
    set result {}
    foreach {name overrides} {enable_iclk_off {7 clock 40e-12} enable_iclk_high {7 clock 4.5e-9}} {
        lassign [run_post enable [enable_folder $name $overrides]] status output
        set values [figures $output]
        lappend result $status [dict get $values iclk_restarts] [dict get $values restarts] \
            [dict exists $values t90_iclk_short_ms] [format %.3f [dict get $values t90_iclk_long_ms]]
    }
    set result
} -result {0 9 10 0 0.459 0 9 10 0 0.459}

test post-enable-never-off {a loop that EN never stops shows no restarts and a held current} -body {
    set rows {}
    foreach row [enable_rows {}] {
        lappend rows [lreplace $row 3 4 5e-9 2.5e-9]
    }
    set path [enable_folder enable_never_off {} $rows]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [dict get $values restarts] [format %.1f [dict get $values held_pct]] \
        [format %.1f [dict get $values off_iout_pa]] [regexp {t90_[a-z]+_ms =} $output]
} -result {0 0 100.0 5000.0 0}

test post-enable-iclk-never-off {a clock source that EN never stops shows no restarts and a held ICLK} -body {
    set rows {}
    foreach row [enable_rows {}] {
        lappend rows [lreplace $row 6 6 4e-9]
    }
    set path [enable_folder enable_iclk_never_off {} $rows]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [dict get $values iclk_restarts] [dict get $values restarts] \
        [format %.1f [dict get $values off_iclk_pa]] [regexp {t90_iclk_\w+ =} $output]
} -result {0 0 10 4000.0 0}

# supply and IOUT raised in the first millisecond after chosen rises
proc restart_rows {raises} {
    set rows {}
    foreach row [enable_rows {}] {
        set ms [expr {round([lindex $row 0] * 1e5) / 100.0}]
        foreach {from to column value} $raises {
            if {$ms > $from && $ms <= $to} {
                lset row $column $value
            }
        }
        lappend rows $row
    }
    return $rows
}

test post-enable-restart {charge above the running supply and IOUT peak after a rise} -body {
    set rows [restart_rows {35 35.5 5 40e-9 55 55.5 5 36e-9 174 175 5 50e-9 45.15 45.2 3 20e-9 174.45 174.5 3 30e-9}]
    set path [enable_folder enable_restart {} $rows]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [format %.2f [dict get $values restart_charge_short_pc]] \
        [format %.2f [dict get $values restart_charge_long_pc]] \
        [format %.2f [dict get $values restart_peak_short_na]] [format %.2f [dict get $values restart_peak_long_na]]
} -result {0 5.00 19.50 20.00 30.00}

test post-enable-restart-order {the larger restart charge wins whichever rise comes first} -body {
    set rows [restart_rows {35 35.5 5 36e-9 55 55.5 5 40e-9}]
    set path [enable_folder enable_restart_order {} $rows]
    lassign [run_post enable $path] status output
    list $status [format %.2f [dict get [figures $output] restart_charge_short_pc]]
} -result {0 5.00}

test post-enable-iclk-running {an ICLK at 15 % of its tied value before the rise is no restart} -body {
    set path [enable_folder enable_iclk_running {} [restart_rows {34.05 35 6 0.6e-9}]]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [dict get $values iclk_restarts] [dict get $values restarts]
} -result {0 9 10}

test post-enable-iclk-restart {ICLK charge above its tied value and its peak after a rise} -body {
    set rows [restart_rows {35 35.5 6 9e-9 55 55.5 6 7e-9 174 174.5 6 12e-9 45.15 45.2 3 20e-9}]
    set path [enable_folder enable_iclk_restart {} $rows]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [format %.2f [dict get $values restart_iclk_charge_short_pc]] \
        [format %.2f [dict get $values restart_iclk_charge_long_pc]] \
        [format %.2f [dict get $values restart_iclk_peak_short_na]] \
        [format %.2f [dict get $values restart_iclk_peak_long_na]] \
        [format %.2f [dict get $values restart_peak_short_na]]
} -result {0 2.40 3.90 9.00 12.00 20.00}

test post-enable-iclk-restart-order {the larger ICLK charge and peak win whichever rise comes first} -body {
    set rows [restart_rows {35 35.5 6 7e-9 55 55.5 6 9e-9}]
    set path [enable_folder enable_iclk_restart_order {} $rows]
    lassign [run_post enable $path] status output
    set values [figures $output]
    list $status [format %.2f [dict get $values restart_iclk_charge_short_pc]] \
        [format %.2f [dict get $values restart_iclk_peak_short_na]]
} -result {0 2.40 9.00}

test post-enable-stretches {a run with a missing EN edge fails} -body {
    set rows [enable_rows {}]
    set path [enable_folder enable_edges {} [lrange $rows 0 5000]]
    lassign [run_post enable $path] status output
    list $status [string match {*EN is high 12 times*} $output]
} -result {1 1}

test post-enable-tied {a tied run whose loop never started fails} -body {
    set path [enable_folder enable_tied {}]
    set tied {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend tied [list [expr {$i * 1e-4}] 1.2 2e-12 1e-10 [expr {$i ? 4e-9 : 0.0}]]
    }
    write_rows [file join $path enable_tied.dat] $tied
    lassign [run_post enable $path] status output
    list $status [string match {*not running*} $output]
} -result {1 1}

test post-enable-tied-clock {a tied run whose ICLK is sunk instead of sourced fails} -body {
    set path [enable_folder enable_tied_clock {}]
    set tied {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend tied [list [expr {$i * 1e-4}] 1.2 [expr {$i ? 5e-9 : 0.0}] 30e-9 [expr {$i ? -4e-9 : 0.0}]]
    }
    write_rows [file join $path enable_tied.dat] $tied
    lassign [run_post enable $path] status output
    list $status [string match {*clock source is not running*} $output]
} -result {1 1}

test post-enable-columns {tables without the ICLK column fail} -body {
    set result {}
    foreach table {enable.dat enable_tied.dat} columns {7 5} {
        set path [enable_folder enable_columns_$columns {}]
        set file [file join $path $table]
        set rows [measure_rows $file]
        write_rows $file [lmap row $rows {lrange $row 0 end-1}]
        lassign [run_post enable $path] status output
        lappend result $status [string match "*expected $columns columns*$table*" $output]
    }
    set result
} -result {1 1 1 1}

test post-enable-missing {a folder without the enable data fails} -body {
    lassign [run_post enable [folder enable_empty]] status output
    list $status [string match {*no such table*} $output]
} -result {1 1}

# enable level: EN swept 0 to 1.2 V from 1 ms to 51 ms and back by 101 ms,
# ENI high from 31.05 ms to 81.0 ms, so its crossings lie at 31.025 ms and
# 81.025 ms, where EN is 0.6005 and 0.3995 of the supply

proc level_rows {overrides} {
    set rows {}
    for {set i 0} {$i <= 2040} {incr i} {
        set ms [expr {$i * 0.05}]
        set vdd [expr {$i ? 1.2 : 0.0}]
        if {$ms <= 1} {
            set en 0.0
        } elseif {$ms <= 51} {
            set en [expr {1.2 * ($ms - 1) / 50.0}]
        } else {
            set en [expr {max(0.0, 1.2 * (101 - $ms) / 50.0)}]
        }
        set eni [expr {$ms >= 31.04 && $ms < 81.01 ? 1.2 : 0.0}]
        set on [expr {$ms >= 31.04 && $ms < 81.51}]
        set iout [expr {$on ? 5e-9 : 1e-12}]
        set supply [expr {$on ? 30e-9 : 0.05e-9}]
        set row [list [expr {$ms * 1e-3}] $vdd $en $eni $iout $iout $supply]
        foreach {at column value} $overrides {
            if {abs($ms - $at) < 1e-6} {
                lset row $column $value
            }
        }
        lappend rows $row
    }
    return $rows
}

proc level_folder {name overrides} {
    set path [folder $name]
    write_rows [file join $path enable_level.dat] [level_rows $overrides]
    return $path
}

# spikes inside the windows after the ramp, the rise and the fall, which must not count
set level_spikes {0.5 6 5e-6 31.5 6 2e-6 31.5 4 7e-9 81.5 6 2e-6 81.5 5 1e-9}

test post-enable-level {thresholds, hysteresis and the worst supply and output errors outside the windows} -body {
    set path [level_folder level [concat $level_spikes {50 6 0.4e-6 60 4 5.03e-9 70 4 4.98e-9 40 5 4.97e-9 45 5 5.02e-9 90 4 8e-12}]]
    lassign [run_post enable_level $path] status output
    set values [figures $output]
    list $status [format %.4f [dict get $values en_on_fraction]] [format %.4f [dict get $values en_off_fraction]] \
        [format %.4f [dict get $values hysteresis_fraction]] [format %.3f [dict get $values supply_peak_ua]] \
        [format %.2f [dict get $values iout_error_pct]] [format %.2f [dict get $values iout2_error_pct]] \
        [format %.2f [dict get $values iout_running_na]]
} -result {0 0.6005 0.3995 0.2010 0.400 0.60 -0.60 5.00}

test post-enable-level-order {the worst output error wins whichever instant comes first} -body {
    set path [level_folder level_order [concat $level_spikes {60 4 4.98e-9 70 4 5.03e-9 40 5 5.02e-9 45 5 4.97e-9}]]
    lassign [run_post enable_level $path] status output
    set values [figures $output]
    list $status [format %.2f [dict get $values iout_error_pct]] [format %.2f [dict get $values iout2_error_pct]]
} -result {0 0.60 -0.60}

test post-enable-level-half {an output left half on after the fall window reads -50 %} -body {
    set path [level_folder level_half {95 4 2.5e-9}]
    lassign [run_post enable_level $path] status output
    list $status [format %.1f [dict get [figures $output] iout_error_pct]]
} -result {0 -50.0}

test post-enable-level-leak {11 pA while off counts as a wrong state} -body {
    set path [level_folder level_leak {20 5 11e-12}]
    lassign [run_post enable_level $path] status output
    list $status [format %.2f [dict get [figures $output] iout2_error_pct]]
} -result {0 -99.78}

test post-enable-level-chatter {ENI that switches twice fails} -body {
    set path [level_folder level_chatter {60 3 0.0}]
    lassign [run_post enable_level $path] status output
    list $status [string match {*switches high 2 times*} $output]
} -result {1 1}

test post-enable-level-stopped {a loop that does not run with EN at VDD fails} -body {
    set rows {}
    foreach row [level_rows {}] {
        lappend rows [lreplace $row 4 5 1e-12 1e-12]
    }
    set path [folder level_stopped]
    write_rows [file join $path enable_level.dat] $rows
    lassign [run_post enable_level $path] status output
    list $status [string match {*not running*} $output]
} -result {1 1}

test post-enable-level-missing {a folder without the enable level data fails} -body {
    lassign [run_post enable_level [folder level_empty]] status output
    list $status [string match {*no such table*} $output]
} -result {1 1}

# clock benches: a timing element reset for 2 us every 40 us from 0.2 ms on,
# whose capacitor rises to VREF in a known time after each release; the drive
# falls over one 0.5 us sample, so a release lies half way down it

proc clock_rows {lengths vref iclk {celsius {}} {supply {}}} {
    set rows {}
    set count [llength $lengths]
    for {set i 0} {$i <= 420 + 80 * $count} {incr i} {
        set t [expr {$i * 5e-7}]
        set cycle [expr {int(floor(($t - 2e-4) / 4e-5 + 1e-9))}]
        set local [expr {$t - 2e-4 - $cycle * 4e-5}]
        if {$cycle < 0 || $cycle >= $count || $local < 1e-7 || $local >= 3.8e-5} {
            set drive 1.2
            set capacitor 0.0
        } else {
            set capacitor [expr {$vref * ($local - 2.5e-7) / [lindex $lengths $cycle]}]
            set drive 0.0
        }
        set row [list $t]
        if {$supply ne ""} {
            lappend row [expr {$cycle < $count / 2 ? 1.2 : 1.8}]
        }
        lappend row $drive $capacitor $vref $iclk
        if {$celsius ne ""} {
            lappend row $celsius
        }
        lappend rows $row
    }
    return $rows
}

# t of 16, 16.2, 16.4 and 16.8 us at 0, 23, 47 and 70 C, ICLK and VREF rising
# by 5 % and 25 % over the range; lengths overrides the phases at one temperature
proc clock_temperature_folder {name {overrides {}}} {
    set path [folder $name]
    foreach celsius {0 23 47 70} t {16e-6 16.2e-6 16.4e-6 16.8e-6} \
            iclk {5e-9 5.1e-9 5.2e-9 5.25e-9} vref {0.072 0.078 0.084 0.09} {
        set lengths [lrepeat 5 $t]
        if {[dict exists $overrides $celsius]} {
            set lengths [dict get $overrides $celsius]
        }
        write_rows [file join $path clock_temperature_$celsius.dat] \
            [clock_rows $lengths $vref $iclk $celsius]
    }
    return $path
}

test post-clock-temperature {phase, ICLK and VREF at each temperature and their box coefficients} -body {
    lassign [run_post clock_temperature [clock_temperature_folder clock_temperature]] status output
    set values [figures $output]
    list $status [format %.3f [dict get $values t_0c_us]] [format %.3f [dict get $values t_70c_us]] \
        [format %.1f [dict get $values t_tc_ppm_per_c]] [format %.3f [dict get $values t_drift_pct]] \
        [format %.3f [dict get $values iclk_23c_na]] [format %.1f [dict get $values iclk_tc_ppm_per_c]] \
        [format %.2f [dict get $values vref_70c_mv]] [format %.4f [dict get $values t_spread_pct]]
} -result {0 16.000 16.800 699.0 4.893 5.100 695.2 90.00 0.0000}

test post-clock-temperature-spread {the worst cycle-to-cycle spread wins at either end of the range} -body {
    set first [figures [lindex [run_post clock_temperature [clock_temperature_folder spread_first \
        {0 {16e-6 16.4e-6 16e-6 16e-6 16e-6}}]] 1]]
    set last [figures [lindex [run_post clock_temperature [clock_temperature_folder spread_last \
        {0 {16e-6 16.1e-6 16e-6 16e-6 16e-6} 70 {16.8e-6 16.8e-6 16.8e-6 16.8e-6 17.2e-6}}]] 1]]
    list [format %.3f [dict get $first t_spread_pct]] [format %.3f [dict get $last t_spread_pct]]
} -result {2.488 2.370}

test post-clock-temperature-wrong {a run at the wrong temperature fails} -body {
    set path [clock_temperature_folder clock_wrong]
    write_rows [file join $path clock_temperature_47.dat] [clock_rows [lrepeat 5 16.4e-6] 0.084 5.2e-9 27]
    lassign [run_post clock_temperature $path] status output
    list $status [string match {*simulated at 27.00 C*} $output]
} -result {1 1}

test post-clock-temperature-few {a run with two phases fails} -body {
    set path [clock_temperature_folder clock_few {23 {16.2e-6 16.2e-6}}]
    lassign [run_post clock_temperature $path] status output
    list $status [string match {*2 clock phases from * fewer than 3*} $output]
} -result {1 1}

test post-clock-temperature-missing {a folder without one temperature fails} -body {
    set path [clock_temperature_folder clock_missing]
    file delete [file join $path clock_temperature_70.dat]
    lassign [run_post clock_temperature $path] status output
    list $status [string match {*no such table*clock_temperature_70.dat*} $output]
} -result {1 1}

# 1.2 V for five phases of 16 us, then 1.8 V for five of 15.8 us
proc clock_line_folder {name first second} {
    set path [folder $name]
    write_rows [file join $path clock_line.dat] \
        [clock_rows [concat [lrepeat 5 $first] [lrepeat 5 $second]] 0.08 5e-9 {} 1]
    return $path
}

test post-clock-line {phase at each end and its endpoint slope, signed} -body {
    set falling [figures [lindex [run_post clock_line [clock_line_folder clock_line 16e-6 15.8e-6]] 1]]
    set rising [figures [lindex [run_post clock_line [clock_line_folder clock_line_up 15.8e-6 16e-6]] 1]]
    list [format %.3f [dict get $falling t_1v2_us]] [format %.3f [dict get $falling t_1v8_us]] \
        [format %.4f [dict get $falling slope_pct_per_v]] [format %.4f [dict get $falling sensitivity_pct_per_v]] \
        [format %.4f [dict get $rising slope_pct_per_v]] [format %.4f [dict get $rising sensitivity_pct_per_v]]
} -result {16.000 15.800 -2.0964 2.0964 2.0964 2.0964}

test post-clock-line-few {a plateau whose window holds two phases fails} -body {
    set path [folder clock_line_few]
    write_rows [file join $path clock_line.dat] \
        [clock_rows [concat [lrepeat 2 16e-6] [lrepeat 2 15.8e-6]] 0.08 5e-9 {} 1]
    lassign [run_post clock_line $path] status output
    list $status [string match {*at 1.2 V: 2 clock phases from * fewer than 3*} $output]
} -result {1 1}

test post-clock-line-columns {a table without the supply fails} -body {
    set path [folder clock_line_columns]
    write_rows [file join $path clock_line.dat] [clock_rows [lrepeat 10 16e-6] 0.08 5e-9]
    lassign [run_post clock_line $path] status output
    list $status [string match {*expected 6 columns*} $output]
} -result {1 1}

proc table_rows {path} {
    set channel [open $path r]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend rows [string trim $line]
        }
    }
    close $channel
    return $rows
}

# ICLK of 5 nA at 0.05 V and 0.1 V to 0.7 V, and the errors given at 0 V and 0.8 V
proc compliance_folder {name low high {reference 5e-9}} {
    set path [folder $name]
    set levels {0.05 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set rows {}
    set t 0.0
    foreach level $levels {
        set current $reference
        if {$level == 0} {
            set current [expr {$reference * (1 + $low / 100.0)}]
        } elseif {$level == 0.8} {
            set current [expr {$reference * (1 + $high / 100.0)}]
        }
        for {set i 0} {$i < 50} {incr i} {
            lappend rows [list $t $level [expr {$level + 1e4 * $current}] $current]
            set t [expr {$t + 2e-6}]
        }
        # a 10 us edge to the next level, passing through 0.05 V on the way up from 0
        lappend rows [list $t 0.05 0.05 $reference]
        set t [expr {$t + 1e-5}]
    }
    write_rows [file join $path iclk_compliance.dat] $rows
    return $path
}

test post-iclk-compliance {per-level currents and the worst error, in either order} -body {
    set first [figures [lindex [run_post iclk_compliance [compliance_folder compliance_first -0.8 0.5]] 1]]
    set last [figures [lindex [run_post iclk_compliance [compliance_folder compliance_last 0.5 -0.8]] 1]]
    list [format %.3f [dict get $first iclk_0v00_na]] [format %.3f [dict get $first iclk_0v80_na]] \
        [format %.3f [dict get $first pin_0v80_v]] \
        [format %.2f [dict get $first error_pct]] [format %.2f [dict get $last error_pct]]
} -result {4.960 5.025 0.800 -0.80 -0.80}

test post-iclk-compliance-sign {a rise at the top level reads positive} -body {
    format %.2f [dict get [figures [lindex [run_post iclk_compliance [compliance_folder compliance_up 0.1 1.5]] 1]] error_pct]
} -result 1.50

test post-iclk-compliance-stopped {a loop that never started fails} -body {
    lassign [run_post iclk_compliance [compliance_folder compliance_stopped 0 0 1e-12]] status output
    list $status [string match {*loop is not running*} $output]
} -result {1 1}

test post-iclk-compliance-level {a run without the 0.8 V level fails} -body {
    set path [compliance_folder compliance_level 0 0]
    set rows [table_rows [file join $path iclk_compliance.dat]]
    write_rows [file join $path iclk_compliance.dat] [lsearch -all -inline -not -index 1 -real $rows 0.8]
    lassign [run_post iclk_compliance $path] status output
    list $status [string match {*never sits at 0.8 V*} $output]
} -result {1 1}


# missing and garbled input

test post-missing {a folder without the data fails} -body {
    lassign [run_post settle [folder empty]] status output
    list $status [string match {*no such table*} $output]
} -result {1 1}

test post-garbled {a garbled table fails} -body {
    set path [folder garbled]
    set channel [open [file join $path settle.dat] w]
    puts $channel " 0 0 0\n 1e-5 1.2 nan\n 2e-5 1.2 5e-9"
    close $channel
    lassign [run_post settle $path] status output
    list $status [string match {*unparsed line*} $output]
} -result {1 1}

test post-no-folder {no run folder fails} -body {
    lindex [run_post settle ""] 0
} -result 1

test post-unknown {an unknown bench fails} -body {
    lindex [run_post power [file join $scratch settle]] 0
} -result 2

file delete -force $scratch
cleanupTests
