source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sweep {
    variable samples 300
    variable config signoff/osaline.toml
    variable target_na 5.0
    variable reach_low_na 3.69
    variable reach_high_na 7.0
    variable temperature_samples 20
    variable temperature_limit 500
    variable temperature_heading "Temperature coefficient over mismatch"
}

# figures printed as "name = value" by a deck or a post script
proc sweep::figures {path} {
    set values [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![measure::is_number $value]} {
                error "unparsed value in $path: $line"
            }
            dict set values $name $value
        }
    }
    return $values
}

# every sample folder of one bench run, as sample number -> figures
proc sweep::samples {folder log names} {
    set result [dict create]
    foreach path [glob -nocomplain -directory $folder -type d *_sample_*] {
        if {![regexp {_sample_(\d+)$} $path -> sample]} {
            continue
        }
        set values [figures [file join $path $log]]
        foreach name $names {
            if {![dict exists $values $name]} {
                error "sample $sample has no $name in [file join $path $log]"
            }
        }
        dict set result $sample $values
    }
    if {[dict size $result] == 0} {
        error "no sample folders in $folder"
    }
    return $result
}

# every sample from 1 to the count must be there
proc sweep::complete {samples count} {
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $samples $sample]} {
            error "sample $sample of $count has no run"
        }
    }
    return $samples
}

proc sweep::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation over the mean
proc sweep::spread {values} {
    if {[llength $values] < 2} {
        error "spread of fewer than two values"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1)) / $mean}]
}

# sample whose |value - reference| is largest, as {sample value}
proc sweep::worst {samples name reference} {
    set found {}
    set distance -1.0
    foreach sample [lsort -integer [dict keys $samples]] {
        set value [dict get $samples $sample $name]
        set away [expr {abs($value - $reference)}]
        if {$away > $distance} {
            set distance $away
            set found [list $sample $value]
        }
    }
    return $found
}

proc sweep::column {samples name} {
    set values {}
    foreach sample [lsort -integer [dict keys $samples]] {
        lappend values [dict get $samples $sample $name]
    }
    return $values
}

proc sweep::count {samples name} {
    set total 0
    foreach value [column $samples $name] {
        if {$value >= 0.5} {
            incr total
        }
    }
    return $total
}

proc sweep::in_reach {samples name} {
    variable reach_low_na
    variable reach_high_na
    set total 0
    foreach value [column $samples $name] {
        if {$value >= $reach_low_na && $value <= $reach_high_na} {
            incr total
        }
    }
    return $total
}

# one signoff sim of a bench, timed; returns CPU seconds of the run and its children
proc sweep::simulate {bench corner out extra {count {}}} {
    variable samples
    variable config
    if {$count eq ""} {
        set count $samples
    }
    file delete -force $out
    set command [string trim "signoff sim $config $bench --corner $corner --samples $count --out $out $extra"]
    # signoff sim exits 1 when a row misses, which the page records; any run
    # without its closing line has failed
    catch {exec bash -c "TIMEFORMAT='cpu %U %S'; time $command" 2>@1} output
    if {![string match "*Not a sign-off.*" $output]} {
        error "$command failed:\n[string range $output end-2000 end]"
    }
    set times [regexp -all -inline {cpu ([\d.]+) ([\d.]+)} $output]
    if {[llength $times] == 0} {
        error "no time reported for $command"
    }
    lassign [lrange $times end-1 end] user system
    return [list $command [expr {$user + $system}]]
}

proc sweep::row {cells} {
    return "   * - [join $cells "\n     - "]"
}

# the page itself is left out, because the other part may have just rewritten it
proc sweep::commit {page} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no -- . ":!$page"]] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# the page's two parts, each made by its own target; a part that is not
# remade keeps its text from the page as it stands
proc sweep::parts {page} {
    variable temperature_heading
    set mismatch ""
    set temperature ""
    if {[file exists $page]} {
        set text [measure::read_text $page]
        set start [string first "\n$temperature_heading\n" $text]
        set body [string first "\nStart-up and spread before trim\n" $text]
        if {$start >= 0} {
            set temperature [string trim [string range $text $start end]]
            set text [string range $text 0 $start]
        }
        if {$body >= 0} {
            set mismatch [string trim [string range $text $body end]]
        }
    }
    return [list $mismatch $temperature]
}

proc sweep::write_page {page mismatch temperature} {
    set lines {}
    lappend lines "Mismatch sweep" "==============" ""
    lappend lines "This page is generated by scripts/sweep.tcl through \`make sweep\` and" \
        "\`make sweep_temperature\` and is not edited by hand. Each part names the" \
        "commit and netlists it was run on. Neither sweep is part of CI." ""
    foreach part [list $mismatch $temperature] {
        if {[string trim $part] ne ""} {
            lappend lines [string trim $part] ""
        }
    }
    set channel [open $page w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc sweep::main {page} {
    variable samples
    variable target_na
    set commit [commit $page]

    lassign [simulate mc_start ss_cold build/sweep/mc_start ""] start_command start_cpu
    lassign [simulate trim tt build/sweep/trim_tt ""] trim_tt_command trim_tt_cpu
    lassign [simulate trim ss_cold build/sweep/trim_ss_cold "--at temp=0"] trim_ss_command trim_ss_cpu

    set start [complete [samples build/sweep/mc_start/spec/mc_start run.log \
        {iout_na nominal_na started within_25pct}] $samples]
    foreach corner {tt ss_cold} {
        set trimmed($corner) [complete [samples build/sweep/trim_$corner/spec/trim post.log \
            {untrimmed_na best_code trimmed_na error_pct within_5pct}] $samples]
    }

    set nominal [dict get [lindex [dict values $start] 0] nominal_na]
    set currents [column $start iout_na]
    lassign [worst $start iout_na $nominal] start_worst start_worst_na

    # the same draws reach both benches, because they share one fixture
    set agreement 0.0
    dict for {sample values} $start {
        if {[dict exists $trimmed(ss_cold) $sample]} {
            set other [dict get $trimmed(ss_cold) $sample untrimmed_na]
            set agreement [expr {max($agreement, abs($other / [dict get $values iout_na] - 1))}]
        }
    }

    set lines {}
    lappend lines "Start-up and spread before trim" "-------------------------------" ""
    lappend lines "\`make sweep\` ran $samples fixed-seed mismatch samples of the whole" \
        "circuit with every drawn cell extracted, at commit $commit. This part is" \
        "taken at ss, 1.2 V, 0 C after a 10 ms supply ramp, at code 0111." ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines [row {Figure Value}]
    lappend lines [row [list "samples that started" "[count $start started] of [dict size $start]"]]
    lappend lines [row [list "mismatch-free IOUT" [format "%.3f nA" $nominal]]]
    lappend lines [row [list "mean IOUT" [format "%.3f nA" [mean $currents]]]]
    lappend lines [row [list "sigma/mean of IOUT" [format "%.2f %%" [expr {100 * [spread $currents]}]]]]
    lappend lines [row [list "samples within 25 % of the mismatch-free IOUT" "[count $start within_25pct] of [dict size $start]"]]
    lappend lines [row [list "worst sample" [format "sample %d, %.3f nA (%+.1f %%)" $start_worst $start_worst_na [expr {100 * ($start_worst_na / $nominal - 1)}]]]]
    lappend lines "" "Command: \`$start_command\`, [format %.0f $start_cpu] CPU seconds." ""

    lappend lines "Trim" "----" ""
    lappend lines "Each sample steps through the 16 codes in one transient and takes the code" \
        "nearest 5 nA. The ss row is taken at 1.2 V and 0 C, the tt row at 1.5 V and" \
        "27 C. A sample can reach 5 nA within 5 % when its IOUT at code 0111 lies" \
        "between 3.69 nA and 7.0 nA." ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines [row {Corner "sigma/mean before trim" "within reach" "within 5 % after trim" "worst sample after trim" "CPU seconds"}]
    foreach corner {tt ss_cold} cpu [list $trim_tt_cpu $trim_ss_cpu] {
        set runs $trimmed($corner)
        lassign [worst $runs trimmed_na $target_na] sample value
        lappend lines [row [list $corner \
            [format "%.2f %%" [expr {100 * [spread [column $runs untrimmed_na]]}]] \
            "[in_reach $runs untrimmed_na] of [dict size $runs]" \
            "[count $runs within_5pct] of [dict size $runs]" \
            [format "sample %d, %.3f nA at code %04b (%+.2f %%)" $sample $value \
                [expr {int([dict get $runs $sample best_code])}] [expr {100 * ($value / $target_na - 1)}]] \
            [format %.0f $cpu]]]
    }
    lappend lines "" "Commands: \`$trim_tt_command\` and \`$trim_ss_command\`." ""
    lappend lines [format "The untrimmed IOUT of each sample at ss, 0 C agrees between the start-up and trim benches within %.3f %%, so both benches draw the same samples." [expr {100 * $agreement}]] ""

    write_page $page [join $lines \n] [lindex [parts $page] 1]
}

# box coefficient after trim of each sample, at two corners, as table rows
proc sweep::temperature_rows {corners runs} {
    set rows {}
    set first [lindex $corners 0]
    foreach sample [lsort -integer [dict keys [dict get $runs $first]]] {
        set row [list $sample]
        foreach corner $corners {
            if {![dict exists $runs $corner $sample]} {
                error "sample $sample has no run at $corner"
            }
            set values [dict get $runs $corner $sample]
            lappend row [format "%.0f" [dict get $values tc_trimmed_ppm_per_c]] \
                [format %04b [expr {int([dict get $values best_code])}]]
        }
        lappend rows $row
    }
    return $rows
}

# how many of the samples exceed a limit, and the range
proc sweep::temperature_summary {runs name limit} {
    set values [column $runs $name]
    set above 0
    foreach value $values {
        if {$value > $limit} {
            incr above
        }
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] [mean $values] $above]
}

proc sweep::temperature_main {page} {
    variable temperature_samples
    variable temperature_limit
    variable temperature_heading
    set commit [commit $page]
    set corners {tt ss_cold}
    set runs [dict create]
    set commands {}
    foreach corner $corners {
        lassign [simulate temperature $corner build/sweep/temperature_$corner "" $temperature_samples] command cpu
        lappend commands $command $cpu
        dict set runs $corner [complete [samples build/sweep/temperature_$corner/spec/temperature post.log \
            {best_code tc_trimmed_ppm_per_c}] $temperature_samples]
    }

    set lines {}
    lappend lines $temperature_heading [string repeat - [string length $temperature_heading]] ""
    lappend lines "\`make sweep_temperature\` ran the temperature bench on the first" \
        "$temperature_samples fixed-seed mismatch samples at tt (1.5 V) and ss_cold (1.2 V)," \
        "with every drawn cell extracted, at commit $commit. Each sample is trimmed at" \
        "27 C to the code nearest 5 nA at its corner's supply, and the table gives the" \
        "box coefficient of IOUT at that code from 0 C to 70 C." ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines [row {Sample "tt, ppm/C" "tt code" "ss_cold, ppm/C" "ss_cold code"}]
    foreach table_row [temperature_rows $corners $runs] {
        lappend lines [row $table_row]
    }
    lappend lines ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines [row [list Corner "lowest, ppm/C" "highest, ppm/C" "mean, ppm/C" "above $temperature_limit ppm/C" "CPU seconds"]]
    foreach corner $corners {command cpu} $commands {
        lassign [temperature_summary [dict get $runs $corner] tc_trimmed_ppm_per_c $temperature_limit] low high average above
        lappend lines [row [list $corner [format %.0f $low] [format %.0f $high] [format %.0f $average] \
            "$above of [dict size [dict get $runs $corner]]" [format %.0f $cpu]]]
    }
    lappend lines "" "Commands: \`[lindex $commands 0]\` and \`[lindex $commands 2]\`."

    write_page $page [lindex [parts $page] 0] [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set part main
    if {[lindex $argv 0] eq "--temperature"} {
        set part temperature_main
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh scripts/sweep.tcl ?--temperature? PAGE ?SAMPLES?"
        exit 2
    }
    if {[llength $argv] == 2} {
        set sweep::samples [lindex $argv 1]
        set sweep::temperature_samples [lindex $argv 1]
    }
    if {[catch {sweep::$part [lindex $argv 0]} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
