source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval plots {
    variable config signoff/osaline.toml
    variable corners {tt ss_cold ff_hot}
    variable colours {tt "#222222" ss_cold "#1f77b4" ff_hot "#d62728"}
    variable folder build/plots
    variable sweep_folder build/sweep/mc_start/spec/mc_start
    variable largest_bytes 200000
    variable spread_limit 0.25
    variable bin_step 0.025
    variable netlist "core, start-up, trim mirror and clock source as extracted from their layouts"
    variable names {iout_supply iout_temperature iout_code iout_output_voltage startup iout_histogram model
        clock_temperature clock_supply}
}

# reading

# rows of numbers under a "# name name ..." line that names every column
proc plots::read_columns {path names} {
    set rows {}
    set header {}
    foreach line [split [measure::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[llength $header] || [llength $rows]} {
                error "second header line in $path: $line"
            }
            set header [regexp -all -inline {\S+} [string range $line 1 end]]
            if {$header ne $names} {
                error "columns of $path are \"$header\", expected \"$names\""
            }
            continue
        }
        if {![llength $header]} {
            error "no \"# [join $names]\" line ahead of the numbers in $path"
        }
        set values [regexp -all -inline {\S+} $line]
        foreach value $values {
            if {![measure::is_number $value]} {
                error "unparsed line in $path: $line"
            }
        }
        if {[llength $values] != [llength $names]} {
            error "expected [llength $names] columns in $path: $line"
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "table $path holds [llength $rows] rows"
    }
    return $rows
}

# some columns of every row, each scaled
proc plots::columns {rows indices {scales {}}} {
    set result {}
    foreach row $rows {
        set picked {}
        foreach index $indices scale $scales {
            if {$index eq ""} {
                error "more scales than columns"
            }
            if {$index >= [llength $row]} {
                error "no column $index in a row of [llength $row]"
            }
            set value [lindex $row $index]
            if {$scale ne ""} {
                set value [expr {$value * $scale}]
            }
            lappend picked $value
        }
        lappend result $picked
    }
    return $result
}

# rows whose first column lies from start to end, both included
proc plots::window {rows start end} {
    set result {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $start && $t <= $end} {
            lappend result $row
        }
    }
    if {[llength $result] < 2} {
        error "[llength $result] rows from $start to $end"
    }
    return $result
}

proc plots::span {values} {
    if {[llength $values] == 0} {
        error "no values to span"
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# the one run of a bench under a signoff sim output folder; mismatch samples are left out
proc plots::run_folder {out bench} {
    set runs {}
    foreach path [glob -nocomplain -directory [file join $out spec $bench] -type d *] {
        if {![string match *_sample_* [file tail $path]]} {
            lappend runs $path
        }
    }
    if {[llength $runs] != 1} {
        error "expected one run of $bench in [file join $out spec $bench], found [llength $runs]"
    }
    return [lindex $runs 0]
}

# histogram

# bins of step times the reference, with the reference on an edge; returns
# {first width count}; a value on an edge belongs to the bin above it
proc plots::bin_edges {values reference step} {
    if {$reference <= 0 || $step <= 0} {
        error "no bins of $step around $reference"
    }
    lassign [span $values] low high
    set below [expr {max(0, int(ceil((1.0 - $low / $reference) / $step - 1e-9)))}]
    set above [expr {max(0, int(floor(($high / $reference - 1.0) / $step + 1e-9)) + 1)}]
    set width [expr {$reference * $step}]
    return [list [expr {$reference - $below * $width}] $width [expr {$below + $above}]]
}

proc plots::bin_counts {values first width count} {
    set counts [lrepeat $count 0]
    foreach value $values {
        set index [expr {int(floor(($value - $first) / $width + 1e-9))}]
        if {$index < 0 || $index >= $count} {
            error "$value lies outside the $count bins from $first"
        }
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

# the mismatch-free current that every sample printed beside its own
proc plots::mismatch_free {samples} {
    set values [sweep::column $samples nominal_na]
    lassign [span $values] low high
    if {$low <= 0 || $high / $low - 1 > 1e-3} {
        error "samples disagree on the mismatch-free IOUT: $low nA to $high nA"
    }
    return [lindex $values 0]
}

proc plots::sweep_samples {folder count} {
    if {[catch {sweep::complete [sweep::samples $folder run.log {iout_na nominal_na}] $count} result]} {
        error "no complete mismatch sweep in $folder ($result), run make sweep first"
    }
    return $result
}

# simulation

# one signoff sim for each corner, all at once, one core each
proc plots::simulate {bench {at ""}} {
    variable config
    variable corners
    variable folder
    set channels [dict create]
    foreach corner $corners {
        set out [file join $folder ${bench}_$corner]
        set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $out]
        if {$at ne ""} {
            lappend command --at $at
        }
        dict set channels $corner [list $out $command [open |[list {*}$command 2>@1] r]]
    }

    # signoff sim exits 1 when a row misses, which does not void the curve;
    # a run without its closing line has failed
    set runs [dict create]
    set failures {}
    dict for {corner run} $channels {
        lassign $run out command channel
        set output [read $channel]
        catch {close $channel}
        if {![string match "*Not a sign-off.*" $output]} {
            lappend failures "[join $command] failed:\n[string range $output end-2000 end]"
        } elseif {[catch {run_folder $out $bench} found]} {
            lappend failures $found
        } else {
            dict set runs $corner $found
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $runs
}

# gnuplot

proc plots::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plots::write_data {name rows} {
    variable folder
    set path [file join $folder data $name.dat]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plots::style {corner} {
    variable colours
    return "lw 2 lc rgb [quoted [dict get $colours $corner]]"
}

proc plots::preamble {png title xlabel ylabel footer} {
    set lines [list \
        "set terminal pngcairo size 640,400 font \"sans,10\" noenhanced" \
        "set output [quoted $png]" \
        "set title [quoted $title]" \
        "set xlabel [quoted $xlabel]" \
        "set ylabel [quoted $ylabel]" \
        "set grid lc rgb \"#dddddd\"" \
        "set key box opaque spacing 1.2"]
    set footer [concat $footer [list "Drawn by scripts/plots.tcl (make plots)."]]
    lappend lines "set bmargin [expr {3 + [llength $footer]}]"
    set y 0.045
    foreach line [lreverse $footer] {
        lappend lines "set label [quoted $line] at screen 0.01, screen $y left font \",7\" tc rgb \"#555555\""
        set y [expr {$y + 0.03}]
    }
    return $lines
}

# one column for each kind of curve, above the curves
proc plots::two_column_key {} {
    variable corners
    return [list "set key top left maxrows [llength $corners] width -2" "set offsets 0, 0, graph 0.35, 0"]
}

proc plots::render {name lines png} {
    variable folder
    variable largest_bytes
    set script [file join $folder $name.gp]
    file mkdir $folder [file dirname $png]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} output]} {
        error "gnuplot $script: $output"
    }
    if {$output ne ""} {
        puts stderr $output
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest_bytes} {
        error "$png is [file size $png] bytes, more than $largest_bytes"
    }
}

# the curves

proc plots::iout_supply {png} {
    variable corners
    variable netlist
    set runs [simulate supply]
    set curves {}
    foreach corner $corners {
        set rows [read_columns [file join [dict get $runs $corner] supply.dat] {vdd_v iout_na vref_mv}]
        set data [write_data iout_supply_$corner [columns $rows {0 1}]]
        lappend curves "[quoted $data] using 1:2 with lines [style $corner] title [quoted $corner]"
    }
    set lines [preamble $png "IOUT against supply" "VDD (V)" "IOUT (nA)" [list \
        "[string totitle $netlist], code 0111 (before trim), at each corner's temperature." \
        "Run: signoff sim signoff/osaline.toml supply --corner CORNER."]]
    lappend lines "set xrange \[0.6:1.8\]" "set key bottom right" "plot [join $curves {, }]"
    render iout_supply $lines $png
}

# two curves a corner from a bench's table, each given as {column label dash},
# the first kind in the key's left column
proc plots::paired_curves {bench table columns first second} {
    variable corners
    set runs [simulate $bench]
    set curves [dict create first {} second {}]
    foreach corner $corners {
        set rows [read_columns [file join [dict get $runs $corner] $table] $columns]
        set data [write_data ${bench}_$corner [columns $rows {0 1 2}]]
        foreach kind {first second} {
            lassign [set $kind] column label dash
            dict lappend curves $kind "[quoted $data] using 1:$column with lines [style $corner] dt $dash title [quoted "$corner $label"]"
        }
    }
    return [concat [dict get $curves first] [dict get $curves second]]
}

proc plots::iout_temperature {png} {
    variable netlist
    set curves [paired_curves temperature temperature.dat {temp_c untrimmed_na trimmed_na vref_mv} \
        {2 "before trim" 2} {3 "after trim" 1}]
    set lines [preamble $png "IOUT against temperature" "temperature (C)" "IOUT (nA)" [list \
        "[string totitle $netlist], at each corner's VDD." \
        "Before trim at code 0111, after trim at the code chosen at 27 C." \
        "Run: signoff sim signoff/osaline.toml temperature --corner CORNER."]]
    lappend lines "set xrange \[0:70\]" {*}[two_column_key] "plot [join $curves {, }]"
    render iout_temperature $lines $png
}

proc plots::iout_code {png} {
    variable corners
    variable netlist
    set runs [simulate trim]
    set tics {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        lappend tics "[quoted [format %04b $code]] $code"
    }
    set curves {}
    foreach corner $corners {
        set currents [trim::code_currents [measure::read_table [file join [dict get $runs $corner] trim_sweep.dat] 8]]
        set rows {}
        set code 0
        foreach current $currents {
            lappend rows [list $code $current]
            incr code
        }
        set data [write_data iout_code_$corner $rows]
        lappend curves "[quoted $data] using 1:2 with linespoints pt 7 ps 0.8 [style $corner] title [quoted $corner]"
    }
    set lines [preamble $png "IOUT against trim code" "trim code (TRIM3 to TRIM0)" "IOUT (nA)" [list \
        "[string totitle $netlist], at each corner's VDD and temperature." \
        "Run: signoff sim signoff/osaline.toml trim --corner CORNER."]]
    lappend lines \
        "set xrange \[-0.5:15.5\]" \
        "set xtics ([join $tics {, }]) font \",8\"" \
        "set arrow from graph 0, first 5 to graph 1, first 5 nohead dt 2 lw 1.5 lc rgb \"#555555\" back" \
        "set label \"5 nA\" at graph 0.02, first 5 offset 0, 0.6 tc rgb \"#555555\"" \
        "set key bottom right" \
        "plot [join $curves {, }]"
    render iout_code $lines $png
}

proc plots::iout_output_voltage {png} {
    variable corners
    variable netlist
    set runs [simulate compliance]
    set curves {}
    foreach corner $corners {
        set rows [read_columns [file join [dict get $runs $corner] compliance.dat] {vout_v iout_na}]
        set data [write_data iout_output_voltage_$corner [columns $rows {0 1}]]
        lappend curves "[quoted $data] using 1:2 with lines [style $corner] title [quoted $corner]"
    }
    set lines [preamble $png "IOUT against output voltage" "IOUT node voltage (V)" "IOUT (nA)" [list \
        "[string totitle $netlist], code 0111 (before trim), at each corner's VDD and temperature." \
        "Run: signoff sim signoff/osaline.toml compliance --corner CORNER."]]
    lappend lines "set key bottom right" "plot [join $curves {, }]"
    render iout_output_voltage $lines $png
}

# the supply ramp is the same at every corner, so it is drawn once. The IOUT
# axis ends at twice the largest final current, because the charging peaks of
# the ramp are two orders larger and would flatten the rest
proc plots::startup {png} {
    variable corners
    variable netlist
    set runs [simulate settle vdd=1.2]
    set curves {}
    set currents {}
    set finals {}
    foreach corner $corners {
        set rows [window [measure::read_table [file join [dict get $runs $corner] settle.dat] 3] 0 1e-3]
        set rows [columns $rows {0 1 2} {1e3 1 1e9}]
        lappend currents {*}[measure::column $rows 2]
        lappend finals [lindex $rows end 2]
        set data [write_data startup_$corner $rows]
        lappend curves "[quoted $data] using 1:3 axes x1y1 with lines [style $corner] title [quoted $corner]"
        if {$corner eq [lindex $corners 0]} {
            set supply "[quoted $data] using 1:2 axes x1y2 with lines lw 1.5 dt 2 lc rgb \"#888888\" title \"VDD\""
        }
    }
    lappend curves $supply
    set top [expr {ceil(2 * [lindex [span $finals] 1])}]
    lassign [span $currents] lowest highest

    set lines [preamble $png "Start-up after a 10 us supply ramp" "time (ms)" "IOUT (nA)" [list \
        "[string totitle $netlist], code 0111 (before trim), VDD 1.2 V at each corner's temperature." \
        "Run: signoff sim signoff/osaline.toml settle --corner CORNER --at vdd=1.2."]]
    if {$lowest < 0 || $highest > $top} {
        lappend lines "set label [quoted [format "off scale: IOUT from %.0f nA to %.0f nA during start-up" $lowest $highest]] at graph 0.97, graph 0.92 right font \",9\""
    }
    lappend lines \
        "set xrange \[0:1\]" \
        "set yrange \[0:$top\]" \
        "set y2label \"VDD (V)\"" \
        "set y2range \[0:1.5\]" \
        "set y2tics 0.3" \
        "set ytics nomirror" \
        "set key bottom right horizontal maxrows 1 samplen 2" \
        "plot [join $curves {, }]"
    render startup $lines $png
}

proc plots::iout_histogram {png} {
    variable sweep_folder
    variable netlist
    variable spread_limit
    variable bin_step
    set samples [sweep_samples $sweep_folder $sweep::samples]
    set reference [mismatch_free $samples]
    set currents [sweep::column $samples iout_na]
    lassign [bin_edges $currents $reference $bin_step] first width count
    set rows {}
    foreach number [bin_counts $currents $first $width $count] {
        lappend rows [list [expr {$first + ([llength $rows] + 0.5) * $width}] $number]
    }
    set data [write_data iout_histogram $rows]

    set lower [expr {(1 - $spread_limit) * $reference}]
    set upper [expr {(1 + $spread_limit) * $reference}]
    lassign [span [concat $currents $lower $upper]] low high
    set margin [expr {2 * $width}]
    set percent [format %g [expr {100 * $spread_limit}]]
    set lines [preamble $png "IOUT of [dict size $samples] mismatch samples before trim" "IOUT (nA)" \
        [format "samples per bin of %g %%" [expr {100 * $bin_step}]] [list \
        "[string totitle $netlist], ss, 1.2 V, 0 C, code 0111 (before trim)." \
        "Run: make sweep, which runs signoff sim signoff/osaline.toml mc_start --corner ss_cold --samples [dict size $samples]."]]
    foreach x [list $lower $upper] label [list "-$percent %" "+$percent %"] side {left right} shift {0.5 -0.5} {
        lappend lines \
            "set arrow from first $x, graph 0 to first $x, graph 1 nohead dt 2 lw 1.5 lc rgb \"#d62728\" front" \
            "set label [quoted $label] at first $x, graph 0.94 offset $shift, 0 $side tc rgb \"#d62728\""
    }
    lappend lines \
        "set arrow from first $reference, graph 0 to first $reference, graph 1 nohead lw 1.5 lc rgb \"#222222\" front" \
        "set label [quoted [format "mismatch-free %.2f nA" $reference]] at first $reference, graph 0.94 offset 0.5, 0 left" \
        "set xrange \[[expr {$low - $margin}]:[expr {$high + $margin}]\]" \
        "set yrange \[0:*\]" \
        "set offsets 0, 0, graph 0.2, 0" \
        "set boxwidth $width absolute" \
        "set style fill solid 0.6 border lc rgb \"#1f77b4\"" \
        "unset key" \
        "plot [quoted $data] using 1:2 with boxes lc rgb \"#1f77b4\""
    render iout_histogram $lines $png
}

proc plots::model {png} {
    variable netlist
    set curves [paired_curves model model.dat {vdd_v transistor_na model_na} \
        {2 transistors 1} {3 model 2}]
    set lines [preamble $png "Model against transistors" "VDD (V)" "IOUT (nA)" [list \
        "Transistor curves from the $netlist." \
        "Code 0111 (before trim), at each corner's temperature." \
        "Run: signoff sim signoff/osaline.toml model --corner CORNER."]]
    lappend lines {*}[two_column_key] "plot [join $curves {, }]"
    render model $lines $png
}

# clock phase

# rows of x and t, each given with t against the mean of every t in percent;
# returns {rows mean}
proc plots::relative_rows {rows} {
    if {[llength $rows] < 2} {
        error "[llength $rows] points are no curve"
    }
    set lengths [measure::column $rows 1]
    set mean [expr {[tcl::mathop::+ {*}$lengths] / double([llength $lengths])}]
    if {$mean <= 0} {
        error "no phase to compare with: mean $mean"
    }
    set result {}
    foreach row $rows {
        lassign $row x length
        lappend result [list $x $length [expr {100.0 * ($length / $mean - 1.0)}]]
    }
    return [list $result $mean]
}

proc plots::box_label {rows} {
    set temperatures [measure::column $rows 0]
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    return [format "box %.0f ppm/C" [measure::box_tempco_ppm [measure::column $rows 1] $span]]
}

proc plots::slope_label {rows} {
    return [format "slope %+.2f %%/V" [measure::line_slope_pct_per_v \
        [lindex $rows 0 0] [lindex $rows 0 1] [lindex $rows end 0] [lindex $rows end 1]]]
}

# t drawn against its own mean at each corner, because the corners' phases
# lie 40 % apart and each moves by less than 1 %; label names the proc that
# adds the corner's figure to the key
proc plots::clock_curves {name runs table columns label} {
    variable corners
    set curves {}
    foreach corner $corners {
        set rows [read_columns [file join [dict get $runs $corner] $table] $columns]
        lassign [relative_rows [columns $rows {0 1}]] relative mean
        set data [write_data ${name}_$corner $relative]
        set title [format "%s: mean %.2f us, %s" $corner $mean [$label $rows]]
        lappend curves "[quoted $data] using 1:3 with linespoints pt 7 ps 0.7 [style $corner] title [quoted $title]"
    }
    return $curves
}

proc plots::clock_footer {condition bench} {
    variable netlist
    return [list \
        "Clock phase t = C VREF / ICLK of the 1 pF timing element, each point the mean of five or more phases." \
        "[string totitle $netlist], $condition." \
        "ICLK has no trim, IOUT at code 0111 (before trim)." \
        "Run: signoff sim signoff/osaline.toml $bench --corner CORNER."]
}

proc plots::clock_temperature {png} {
    set curves [clock_curves clock_temperature [simulate clock_curve] clock_curve.dat \
        {temp_c t_us iclk_na vref_mv} box_label]
    set lines [preamble $png "Clock phase against temperature" "temperature (C)" "t against its mean (%)" \
        [clock_footer "at each corner's VDD" clock_curve]]
    lappend lines "set xrange \[0:70\]" "set key top center" "set offsets 0, 0, graph 0.45, graph 0.05" \
        "plot [join $curves {, }]"
    render clock_temperature $lines $png
}

proc plots::clock_supply {png} {
    set curves [clock_curves clock_supply [simulate clock_supply] clock_supply.dat \
        {vdd_v t_us iclk_na vref_mv} slope_label]
    set lines [preamble $png "Clock phase against supply" "VDD (V)" "t against its mean (%)" \
        [clock_footer "at each corner's temperature" clock_supply]]
    lappend lines "set xrange \[1.2:1.8\]" "set key top right" "set offsets 0, 0, graph 0.45, graph 0.05" \
        "plot [join $curves {, }]"
    render clock_supply $lines $png
}

proc plots::main {name png} {
    variable names
    if {$name ni $names} {
        error "no plot $name, expected one of: [join $names {, }]"
    }
    $name $png
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plots.tcl NAME PNG"
        exit 2
    }
    lassign $argv name png
    set png [file normalize $png]
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {plots::main $name $png} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
