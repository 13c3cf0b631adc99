package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts plots.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots-test-[pid]]
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc write_log {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# tables of the benches

test plots-supply {the supply table reads every row with its three columns} -body {
    set rows [plots::read_columns [file join $cases supply.dat] {vdd_v iout_na vref_mv}]
    list [llength $rows] [lindex $rows 1] [lindex [plots::columns $rows {0 1}] end]
} -result {6 {1.0 3.20 71.5} {1.8 5.04}}

test plots-temperature {before and after trim and VREF stay in their own columns} -body {
    set rows [plots::read_columns [file join $cases temperature.dat] {temp_c untrimmed_na trimmed_na vref_mv}]
    lindex $rows 0
} -result {0 4.40 4.72 71.26}

test plots-compliance {the compliance table} -body {
    set rows [plots::read_columns [file join $cases compliance.dat] {vout_v iout_na}]
    list [llength $rows] [lindex $rows 4]
} -result {7 {0.9 4.97}}

test plots-model {transistor and model currents} -body {
    set rows [plots::read_columns [file join $cases model.dat] {vdd_v transistor_na model_na}]
    lindex $rows end
} -result {1.8 5.04 5.03}

test plots-columns-swapped {columns in another order than the contract fail} -body {
    plots::read_columns [file join $cases model.dat] {vdd_v model_na transistor_na}
} -returnCodes error -match glob -result {columns of * are "vdd_v transistor_na model_na", expected "vdd_v model_na transistor_na"}

test plots-columns-missing {a missing table fails} -body {
    plots::read_columns [file join $scratch nothing.dat] {vout_v iout_na}
} -returnCodes error -match glob -result {no such file*}

test plots-columns-garbled {a value that is no number fails} -body {
    plots::read_columns [write_text garbled.dat "# vout_v iout_na\n0.1 1.2\n0.2 nan\n"] {vout_v iout_na}
} -returnCodes error -match glob -result {unparsed line*0.2 nan}

test plots-columns-short {a row without its last column fails} -body {
    plots::read_columns [write_text short.dat "# vout_v iout_na\n0.1 1.2\n0.2\n"] {vout_v iout_na}
} -returnCodes error -match glob -result {expected 2 columns*}

test plots-columns-unnamed {numbers without the line that names them fail} -body {
    plots::read_columns [write_text unnamed.dat "0.1 1.2\n0.2 3.9\n"] {vout_v iout_na}
} -returnCodes error -match glob -result {no "# vout_v iout_na" line*}

test plots-columns-one-row {one row is no curve} -body {
    plots::read_columns [write_text one.dat "# vout_v iout_na\n0.1 1.2\n"] {vout_v iout_na}
} -returnCodes error -match glob -result {table * holds 1 rows}

test plots-columns-second-header {a second header inside the numbers fails} -body {
    plots::read_columns [write_text twice.dat "# vout_v iout_na\n0.1 1.2\n# vout_v iout_na\n0.2 3.9\n"] {vout_v iout_na}
} -returnCodes error -match glob -result {second header line*}

test plots-scale {settle rows in ms, V and nA} -body {
    plots::columns {{2e-4 1.2 5e-9} {1e-3 1.2 4e-9}} {0 1 2} {1e3 1 1e9}
} -result {{0.2 1.2 5.0} {1.0 1.2 4.0}}

test plots-scale-column {a column past the end of the row fails} -body {
    plots::columns {{0.1 1.2}} {0 2}
} -returnCodes error -result {no column 2 in a row of 2}

# picked values

test plots-window {rows from start to end, both ends included} -body {
    plots::window {{0 1} {5e-4 2} {1e-3 3} {1.5e-3 4}} 0 1e-3
} -result {{0 1} {5e-4 2} {1e-3 3}}

test plots-window-empty {a window with one row fails} -body {
    plots::window {{0 1} {2e-3 2}} 1e-3 1.5e-3
} -returnCodes error -result {0 rows from 1e-3 to 1.5e-3}

test plots-span-rising {lowest and highest of rising values} -body {
    plots::span {-60.0 4.0 367.0}
} -result {-60.0 367.0}

test plots-span-falling {the same values in the other order} -body {
    plots::span {367.0 4.0 -60.0}
} -result {-60.0 367.0}

test plots-span-none {no values fail} -body {
    plots::span {}
} -returnCodes error -result {no values to span}

test plots-run-folder {the nominal run, not the mismatch samples} -body {
    foreach name {tt_vdd_1.2 tt_vdd_1.2_sample_1 tt_vdd_1.2_sample_12} {
        file mkdir [file join $scratch out spec settle $name]
    }
    file tail [plots::run_folder [file join $scratch out] settle]
} -result tt_vdd_1.2

test plots-run-folder-none {a bench that left no run fails} -body {
    file mkdir [file join $scratch empty spec settle]
    plots::run_folder [file join $scratch empty] settle
} -returnCodes error -match glob -result {expected one run of settle*found 0}

test plots-run-folder-two {two runs fail instead of picking one} -body {
    foreach name {tt tt_vdd_1.2} {
        file mkdir [file join $scratch two spec settle $name]
    }
    plots::run_folder [file join $scratch two] settle
} -returnCodes error -match glob -result {expected one run of settle*found 2}

# histogram

test plots-bins {bins of 0.1 nA with 4.0 nA on an edge, and 4.0 and 4.1 in the bins above them} -body {
    set values {3.95 4.0 4.05 4.1 4.25}
    set edges [plots::bin_edges $values 4.0 0.025]
    lassign $edges first width count
    list [format %.6f $first] [format %.6f $width] $count [plots::bin_counts $values $first $width $count]
} -result {3.900000 0.100000 4 {1 2 1 1}}

test plots-bins-top-edge {a value on the top edge gets a bin of its own} -body {
    lassign [plots::bin_edges {4.0 4.2} 4.0 0.025] first width count
    list $count [plots::bin_counts {4.0 4.2} $first $width $count]
} -result {3 {1 0 1}}

test plots-bins-below {values only below the reference, in either order} -body {
    lassign [plots::bin_edges {3.7 3.85} 4.0 0.025] first width count
    lassign [plots::bin_edges {3.85 3.7} 4.0 0.025] first_other width_other count_other
    list [format %.6f $first] $count [format %.6f $first_other] $count_other \
        [plots::bin_counts {3.85 3.7} $first $width $count]
} -result {3.700000 3 3.700000 3 {1 1 0}}

test plots-bins-outside {a value outside the bins fails} -body {
    plots::bin_counts {4.0 4.35} 3.9 0.1 4
} -returnCodes error -match glob -result {4.35 lies outside the 4 bins*}

test plots-bins-step {a zero step fails} -body {
    plots::bin_edges {4.0 4.1} 4.0 0
} -returnCodes error -match glob -result {no bins*}

test plots-mismatch-free {every sample prints the same mismatch-free current} -body {
    plots::mismatch_free {1 {iout_na 3.9 nominal_na 4.03} 2 {iout_na 4.2 nominal_na 4.03}}
} -result 4.03

test plots-mismatch-free-high {samples that disagree fail} -body {
    plots::mismatch_free {1 {iout_na 3.9 nominal_na 4.03} 2 {iout_na 4.2 nominal_na 8.06}}
} -returnCodes error -match glob -result {samples disagree*}

test plots-mismatch-free-low {the same in the other order} -body {
    plots::mismatch_free {1 {iout_na 3.9 nominal_na 8.06} 2 {iout_na 4.2 nominal_na 4.03}}
} -returnCodes error -match glob -result {samples disagree*}

test plots-sweep {a complete sweep reads every sample} -body {
    foreach sample {1 2 3} value {3.9 4.0 4.2} {
        write_log [file join $scratch sweep ss_cold_sample_$sample run.log] \
            [list "iout_na = $value" "nominal_na = 4.03" "started = 1"]
    }
    sweep::column [plots::sweep_samples [file join $scratch sweep] 3] iout_na
} -result {3.9 4.0 4.2}

test plots-sweep-missing {no sweep output asks for make sweep} -body {
    plots::sweep_samples [file join $scratch no_sweep] 300
} -returnCodes error -match glob -result {no complete mismatch sweep in *run make sweep first}

test plots-sweep-short {a sweep with fewer samples than asked asks for make sweep} -body {
    plots::sweep_samples [file join $scratch sweep] 4
} -returnCodes error -match glob -result {*sample 4 of 4 has no run*run make sweep first}

# clock phase

test plots-clock-curve-table {the temperature curve's table with t, ICLK and VREF} -body {
    set rows [plots::read_columns [file join $cases clock_curve.dat] {temp_c t_us iclk_na vref_mv}]
    list [llength $rows] [lindex $rows 4]
} -result {8 {40 15.75 5.176 81.52}}

test plots-clock-supply-table {the supply curve's table} -body {
    set rows [plots::read_columns [file join $cases clock_supply.dat] {vdd_v t_us iclk_na vref_mv}]
    list [llength $rows] [lindex $rows end]
} -result {7 {1.8 15.64 5.011 78.38}}

test plots-relative {t against the mean of 15.65 us, in percent} -body {
    lassign [plots::relative_rows {{0 15.55} {35 15.65} {70 15.75}}] rows mean
    list [format %.4f $mean] [lmap row $rows {format "%g %.4f" [lindex $row 0] [lindex $row 2]}]
} -result {15.6500 {{0 -0.6390} {35 0.0000} {70 0.6390}}}

test plots-relative-one {one point is no curve} -body {
    plots::relative_rows {{0 15.55}}
} -returnCodes error -result {1 points are no curve}

test plots-relative-zero {phases that average to zero fail} -body {
    plots::relative_rows {{0 0.0} {70 0.0}}
} -returnCodes error -match glob -result {no phase to compare with*}

test plots-box-label {a spread of 0.2 us on a mean of 15.65 us over 70 C, highest last or first} -body {
    list [plots::box_label {{0 15.55} {35 15.65} {70 15.75}}] \
        [plots::box_label {{0 15.75} {35 15.65} {70 15.55}}]
} -result {{box 183 ppm/C} {box 183 ppm/C}}

test plots-box-label-order {temperatures given from hot to cold fail} -body {
    plots::box_label {{70 15.55} {0 15.75}}
} -returnCodes error -match glob -result {need two currents or more over a positive span}

test plots-slope-label {t falling from 15.72 us to 15.64 us from 1.2 V to 1.8 V is -0.85 %/V} -body {
    list [plots::slope_label {{1.2 15.72} {1.5 15.68} {1.8 15.64}}] \
        [plots::slope_label {{1.2 15.64} {1.5 15.68} {1.8 15.72}}]
} -result {{slope -0.85 %/V} {slope +0.85 %/V}}

test plots-slope-label-order {a supply given from 1.8 V down fails} -body {
    plots::slope_label {{1.8 15.64} {1.2 15.72}}
} -returnCodes error -match glob -result {supply ends in the wrong order*}

proc clock_runs {folder} {
    dict create tt $folder ss_cold $folder ff_hot $folder
}

test plots-clock-curves {each corner's curve against its mean, with its figure in the key} -setup {
    set saved $plots::folder
    set plots::folder [file join $scratch clock]
} -body {
    set curves [plots::clock_curves clock_temperature [clock_runs $cases] clock_curve.dat \
        {temp_c t_us iclk_na vref_mv} plots::box_label]
    set data [measure::read_table [file join $scratch clock data clock_temperature_ss_cold.dat] 3]
    list [llength $curves] [lindex [regexp -inline {title .*$} [lindex $curves 1]] 0] \
        [lmap row [lrange $data 0 1] {format "%g %g %.4f" {*}$row}]
} -cleanup {
    set plots::folder $saved
} -result {3 {title "ss_cold: mean 15.65 us, box 183 ppm/C"} {{0 15.55 -0.6390} {10 15.6 -0.3195}}}

test plots-clock-curves-supply {the supply curves carry their slope} -setup {
    set saved $plots::folder
    set plots::folder [file join $scratch clock]
} -body {
    set curves [plots::clock_curves clock_supply [clock_runs $cases] clock_supply.dat \
        {vdd_v t_us iclk_na vref_mv} plots::slope_label]
    set data [measure::read_table [file join $scratch clock data clock_supply_tt.dat] 3]
    list [lindex [regexp -inline {title .*$} [lindex $curves 0]] 0] [lmap row [lrange $data 0 1] {format "%g %g %.4f" {*}$row}]
} -cleanup {
    set plots::folder $saved
} -result {{title "tt: mean 15.68 us, slope -0.85 %/V"} {{1.2 15.72 0.2551} {1.3 15.71 0.1913}}}

test plots-clock-curves-columns {a temperature table read as a supply curve fails} -setup {
    set saved $plots::folder
    set plots::folder [file join $scratch clock]
} -body {
    plots::clock_curves clock_supply [clock_runs $cases] clock_curve.dat {vdd_v t_us iclk_na vref_mv} plots::slope_label
} -cleanup {
    set plots::folder $saved
} -returnCodes error -match glob -result {columns of * are "temp_c t_us iclk_na vref_mv", expected "vdd_v t_us iclk_na vref_mv"}

test plots-clock-curves-short {a clock table with a row cut short fails} -setup {
    set saved $plots::folder
    set plots::folder [file join $scratch clock]
    set folder [file join $scratch clock_short]
    file mkdir $folder
    set channel [open [file join $folder clock_supply.dat] w]
    puts $channel "# vdd_v t_us iclk_na vref_mv\n1.2 15.72 4.979 78.27\n1.3 15.71 4.984\n"
    close $channel
} -body {
    plots::clock_curves clock_supply [clock_runs $folder] clock_supply.dat {vdd_v t_us iclk_na vref_mv} plots::slope_label
} -cleanup {
    set plots::folder $saved
} -returnCodes error -match glob -result {expected 4 columns*1.3 15.71 4.984}

test plots-clock-curves-missing {a corner whose run left no table fails} -setup {
    set saved $plots::folder
    set plots::folder [file join $scratch clock]
} -body {
    plots::clock_curves clock_supply [clock_runs [file join $scratch nowhere]] clock_supply.dat \
        {vdd_v t_us iclk_na vref_mv} plots::slope_label
} -cleanup {
    set plots::folder $saved
} -returnCodes error -match glob -result {no such file*}

test plots-name {an unknown picture fails} -body {
    plots::main layout [file join $scratch layout.png]
} -returnCodes error -match glob -result {no plot layout*}

file delete -force $scratch
cleanupTests
