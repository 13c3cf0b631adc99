source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 5e-9
    variable tolerance 0.01
    variable temperatures {0 10 20 27 30 40 50 60 70}
}

proc characterise::data {name} {
    return [file join [measure::environment SIGNOFF_DIR] $name]
}

# ends of the contiguous stretch of points around the reference where y
# stays within a share of its value there, taken in order of x
proc characterise::span_within {xs ys reference tolerance {slack 1e-3}} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "need two points or more, with a y for every x"
    }
    set points [lsort -real -index 0 [lmap x $xs y $ys {list $x $y}]]
    set index -1
    set distance $slack
    for {set i 0} {$i < [llength $points]} {incr i} {
        set gap [expr {abs([lindex $points $i 0] - $reference)}]
        if {$gap <= $distance} {
            set index $i
            set distance $gap
        }
    }
    if {$index < 0} {
        error "no point at $reference"
    }
    set centre [lindex $points $index 1]
    if {$centre <= 0} {
        error "no current at $reference: $centre"
    }

    set low $index
    while {$low > 0 && abs([lindex $points [expr {$low - 1}] 1] / $centre - 1.0) <= $tolerance} {
        incr low -1
    }
    set high $index
    while {$high < [llength $points] - 1 && abs([lindex $points [expr {$high + 1}] 1] / $centre - 1.0) <= $tolerance} {
        incr high
    }
    return [list [lindex $points $low 0] [lindex $points $high 0]]
}

# density at one frequency, interpolated on log scales
proc characterise::density_at {frequencies densities frequency} {
    set count [llength $frequencies]
    for {set i 1} {$i < $count} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "frequencies must rise from above 0 Hz: $f0, $f1"
        }
        if {$frequency >= $f0 * (1 - 1e-9) && $frequency <= $f1 * (1 + 1e-9)} {
            set d0 [lindex $densities [expr {$i - 1}]]
            set d1 [lindex $densities $i]
            if {$d0 <= 0 || $d1 <= 0} {
                error "density at or below zero near $frequency Hz"
            }
            set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($d0) + $share * (log($d1) - log($d0)))}]
        }
    }
    error "$frequency Hz lies outside the sweep"
}

# rms over a band of a density given per root hertz; the power density is
# integrated as a power law between points, so flat and 1/f parts are exact
proc characterise::band_rms {frequencies densities from to} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "need two points or more, with a density for every frequency"
    }
    if {$from >= $to} {
        error "empty band from $from Hz to $to Hz"
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$from < $first * (1 - 1e-9) || $to > $last * (1 + 1e-9)} {
        error "band $from Hz to $to Hz lies outside the sweep from $first Hz to $last Hz"
    }
    set power 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "frequencies must rise from above 0 Hz: $f0, $f1"
        }
        set a [expr {max($f0, $from)}]
        set b [expr {min($f1, $to)}]
        if {$b <= $a} continue
        set p0 [expr {[lindex $densities [expr {$i - 1}]] ** 2}]
        set p1 [expr {[lindex $densities $i] ** 2}]
        if {$p0 <= 0 || $p1 <= 0} {
            error "density at or below zero between $f0 Hz and $f1 Hz"
        }
        set slope [expr {log($p1 / $p0) / log($f1 / $f0)}]
        if {abs($slope + 1.0) < 1e-9} {
            set area [expr {$p0 * $f0 * log($b / $a)}]
        } else {
            set area [expr {$p0 * $f0 / ($slope + 1.0) * (($b / $f0) ** ($slope + 1.0) - ($a / $f0) ** ($slope + 1.0))}]
        }
        set power [expr {$power + $area}]
    }
    return [expr {sqrt($power)}]
}

# supply staircase from 1.8 V down to 0.6 V, each plateau's mean over its last 0.2 ms
proc characterise::supply {} {
    variable tolerance
    set rows [measure::read_table [data supply_run.dat] 4]
    set time [measure::column $rows 0]
    set supply [measure::column $rows 1]
    set iout [measure::column $rows 2]
    set vref [measure::column $rows 3]

    set table {}
    set levels {}
    set currents {}
    for {set step 0} {$step <= 24} {incr step} {
        set level [format %.2f [expr {1.8 - 0.05 * $step}]]
        set held [measure::plateau_mean $time $supply $supply $level 2e-4]
        set current [measure::plateau_mean $time $supply $iout $level 2e-4]
        lappend levels $held
        lappend currents $current
        lappend table [list $held [expr {1e9 * $current}] \
            [expr {1e3 * [measure::plateau_mean $time $supply $vref $level 2e-4]}]]
    }
    measure::write_table [data supply.dat] {vdd_v iout_na vref_mv} $table

    set reference [measure::plateau_mean $time $supply $iout 1.2 2e-4]
    set lowest [lindex [span_within $levels $currents 1.2 $tolerance] 0]
    return [dict create iout_1v2_na [expr {1e9 * $reference}] lowest_supply_v $lowest \
        iout_0v8_change_pct [expr {100.0 * ([lindex $currents 20] / $reference - 1.0)}]]
}

# load stepped from 0.05 V to the supply after a start at 0.9 V, each
# plateau's mean over its last 0.1 ms
proc characterise::compliance {} {
    variable tolerance
    set rows [measure::read_table [data compliance_run.dat] 5]
    set time [measure::column $rows 0]
    set load [measure::column $rows 2]
    set pin [measure::column $rows 3]
    set iout [measure::column $rows 4]
    set supply [lindex $rows end 1]

    set levels {}
    for {set step 1} {$step <= 36} {incr step} {
        lappend levels [format %.4f [expr {min(0.05 * $step, $supply)}]]
    }
    set table {}
    set voltages {}
    set currents {}
    foreach level [lsort -unique -real $levels] {
        set voltage [measure::plateau_mean $time $load $pin $level 1e-4]
        set current [measure::plateau_mean $time $load $iout $level 1e-4]
        lappend voltages $voltage
        lappend currents $current
        lappend table [list $voltage [expr {1e9 * $current}]]
    }
    measure::write_table [data compliance.dat] {vout_v iout_na} $table

    lassign [span_within $voltages $currents 0.9 $tolerance 5e-3] low high
    set reference [measure::plateau_mean $time $load $iout 0.9 1e-4]
    return [dict create iout_0v9_na [expr {1e9 * $reference}] \
        compliance_low_v $low compliance_high_v $high]
}

# untrimmed (0111) and trimmed currents against temperature from the mean
# current of every code at each temperature; the code is chosen at 27 C. The
# trimmed current over VREF is what sets a relaxation clock's period.
proc characterise::temperature_figures {means vrefs} {
    variable target
    if {![dict exists $means 27]} {
        error "no run at 27 C to choose the code"
    }
    set best [measure::best_code [dict get $means 27] $target]
    set table {}
    set untrimmed {}
    set trimmed {}
    set references {}
    set ratios {}
    set temperatures [lsort -real [dict keys $means]]
    foreach celsius $temperatures {
        foreach code [list 7 $best] {
            if {![dict exists $means $celsius $code]} {
                error "code [format %04b $code] is not held at $celsius C"
            }
        }
        if {![dict exists $vrefs $celsius] || [dict get $vrefs $celsius] <= 0} {
            error "no VREF at $celsius C"
        }
        lappend untrimmed [dict get $means $celsius 7]
        lappend trimmed [dict get $means $celsius $best]
        lappend references [dict get $vrefs $celsius]
        lappend ratios [expr {[lindex $trimmed end] / [lindex $references end]}]
        lappend table [list $celsius [expr {1e9 * [lindex $untrimmed end]}] \
            [expr {1e9 * [lindex $trimmed end]}] [expr {1e3 * [lindex $references end]}]]
    }
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    return [dict create table $table figures [dict create \
        best_code $best \
        tc_untrimmed_ppm_per_c [measure::box_tempco_ppm $untrimmed $span] \
        tc_trimmed_ppm_per_c [measure::box_tempco_ppm $trimmed $span] \
        tc_vref_ppm_per_c [measure::box_tempco_ppm $references $span] \
        tc_ratio_ppm_per_c [measure::box_tempco_ppm $ratios $span] \
        trimmed_27c_na [expr {1e9 * [dict get $means 27 $best]}]]]
}

proc characterise::temperature {} {
    variable temperatures
    set means [dict create]
    set vrefs [dict create]
    foreach celsius $temperatures {
        dict set means $celsius [measure::temperature_code_means [data temperature_$celsius.dat] $celsius]
    }
    foreach celsius $temperatures {
        set rows [measure::read_table [data temperature_vref_$celsius.dat] 2]
        set times [measure::column $rows 0]
        set end [lindex $times end]
        dict set vrefs $celsius [measure::window_mean $times [measure::column $rows 1] [expr {$end - 1e-3}] $end]
    }
    set result [temperature_figures $means $vrefs]
    measure::write_table [data temperature.dat] {temp_c untrimmed_na trimmed_na vref_mv} [dict get $result table]
    return [dict get $result figures]
}

namespace eval characterise {
    variable clock_levels {1.2 1.3 1.4 1.5 1.6 1.7 1.8}
    variable clock_temperatures {0 10 20 30 40 50 60 70}
    variable clock_window 2.4e-4
    variable minimum_phases 5
}

# clock phases on each supply plateau from 1.2 V up to 1.8 V (columns: time,
# supply, reset drive, capacitor, VREF, ICLK), read from the phases in the
# last clock_window of the plateau
proc characterise::clock_supply {} {
    variable clock_levels
    variable clock_window
    variable minimum_phases
    set rows [measure::read_table [data clock_supply_run.dat] 6]
    lassign [lmap index {0 1 2 3 4 5} {measure::column $rows $index}] \
        time supply drive capacitor vref iclk
    set phases [measure::clock_phases $time $drive $capacitor $vref]

    set table {}
    set lengths {}
    set spreads {}
    foreach level $clock_levels {
        lassign [measure::plateau_window $time $supply $level $clock_window] from to
        set point [measure::clock_point $time $vref $iclk $phases $from $to $minimum_phases]
        set held [measure::window_mean $time $supply $from $to]
        lappend lengths [dict get $point length]
        lappend spreads [dict get $point spread]
        lappend table [list $held [expr {1e6 * [dict get $point length]}] \
            [expr {1e9 * [dict get $point current]}] [expr {1e3 * [dict get $point reference]}]]
    }
    measure::write_table [data clock_supply.dat] {vdd_v t_us iclk_na vref_mv} $table

    set mean [expr {[tcl::mathop::+ {*}$lengths] / [llength $lengths]}]
    return [dict create \
        t_1v2_us [expr {1e6 * [lindex $lengths 0]}] \
        t_1v8_us [expr {1e6 * [lindex $lengths end]}] \
        slope_pct_per_v [measure::line_slope_pct_per_v [lindex $table 0 0] [lindex $lengths 0] \
            [lindex $table end 0] [lindex $lengths end]] \
        t_range_pct [expr {100.0 * ([tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]) / $mean}] \
        t_spread_pct [tcl::mathfunc::max {*}$spreads]]
}

# clock phases after the loop has settled at each temperature (columns: time,
# reset drive, capacitor, VREF, ICLK, temperature)
proc characterise::clock_curve {} {
    variable clock_temperatures
    variable minimum_phases
    set table {}
    foreach name {lengths currents references spreads} {
        set $name {}
    }
    foreach celsius $clock_temperatures {
        set path [data clock_curve_$celsius.dat]
        lassign [measure::clock_table $path $celsius] time drive capacitor vref iclk
        set phases [measure::clock_phases $time $drive $capacitor $vref]
        set point [measure::clock_point $time $vref $iclk $phases [lindex $time 0] [lindex $time end] $minimum_phases]
        lappend lengths [dict get $point length]
        lappend currents [dict get $point current]
        lappend references [dict get $point reference]
        lappend spreads [dict get $point spread]
        lappend table [list $celsius [expr {1e6 * [lindex $lengths end]}] \
            [expr {1e9 * [lindex $currents end]}] [expr {1e3 * [lindex $references end]}]]
    }
    measure::write_table [data clock_curve.dat] {temp_c t_us iclk_na vref_mv} $table

    set span [expr {[lindex $clock_temperatures end] - [lindex $clock_temperatures 0]}]
    return [dict create \
        t_0c_us [expr {1e6 * [lindex $lengths 0]}] \
        t_70c_us [expr {1e6 * [lindex $lengths end]}] \
        t_tc_ppm_per_c [measure::box_tempco_ppm $lengths $span] \
        iclk_tc_ppm_per_c [measure::box_tempco_ppm $currents $span] \
        vref_tc_ppm_per_c [measure::box_tempco_ppm $references $span] \
        t_spread_pct [tcl::mathfunc::max {*}$spreads]]
}

# every vector of an ascii raw file at its last point
proc characterise::raw_final {path} {
    set lines [split [measure::read_text $path] \n]
    set names {}
    set index [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {$index < 0 || $values < $index} {
        error "no ascii raw file: $path"
    }
    foreach line [lrange $lines [expr {$index + 1}] [expr {$values - 1}]] {
        if {[llength $line] < 3} {
            error "unparsed variable in $path: $line"
        }
        lappend names [lindex $line 1]
    }
    set points {}
    set point {}
    foreach line [lrange $lines [expr {$values + 1}] end] {
        set fields [string trim $line]
        if {$fields eq ""} continue
        if {[string index $line 0] ne "\t"} {
            if {[llength $point]} {
                lappend points $point
            }
            set fields [lrange $fields 1 end]
            set point {}
        }
        foreach value $fields {
            if {![measure::is_number $value]} {
                error "unparsed value in $path: $line"
            }
            lappend point $value
        }
    }
    if {[llength $point]} {
        lappend points $point
    }
    if {![llength $points] || [llength [lindex $points end]] != [llength $names]} {
        error "last point of $path holds [llength [lindex $points end]] of [llength $names] values"
    }
    set final [dict create]
    foreach name $names value [lindex $points end] {
        dict set final $name $value
    }
    return $final
}

# a nodeset line for every node voltage, leaving out the devices' internal nodes
proc characterise::nodesets {final} {
    set lines {}
    dict for {name value} $final {
        if {[regexp {^v\(([^#()]+)\)$} $name -> node]} {
            lappend lines [format ".nodeset v(%s)=%.12g" $node $value]
        }
    }
    if {![llength $lines]} {
        error "no node voltages to set"
    }
    return $lines
}

# the circuit of the noise bench; load and trim as in the other benches
proc characterise::noise_deck {path title includes supply extra control} {
    set channel [open $path w]
    puts $channel "osaline noise bench, $title"
    foreach include $includes {
        puts $channel ".include $include"
    }
    puts $channel [string map [list SUPPLY $supply] {
xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline

vdd vdd 0 SUPPLY
vload load 0 0.9
rload load iout 10k
vload2 load2 0 0.9
rload2 load2 iout2 10k
vclkload clkload 0 0.05
rclkload clkload iclk 10k
ren en vdd 10k
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
rt3 trim3 0 10k
rt2 trim2 vdd 10k
rt1 trim1 vdd 10k
rt0 trim0 vdd 10k
}]
    puts $channel [join $extra \n]
    puts $channel "\n.control\nset num_threads=1\n$control\n.endc\n.end"
    close $channel
}

# the operating point is set from the end of a transient from a supply
# ramp, because an operating point alone can land on the loop's zero-current
# state and .noise has no transient of its own
proc characterise::noise {} {
    variable root
    set includes [list [file normalize [measure::environment SIGNOFF_HEADER]] \
        [file normalize [measure::environment SIGNOFF_NETLIST]] [file join $root spice osaline.spice]]
    cd [measure::environment SIGNOFF_DIR]

    noise_deck noise_tran.sp transient $includes "pwl(0 0 10u {vdd})" {} {
* gear integration, because the trapezoidal rule rings on the IOUT node
option method=gear
tran 5u 3m 2.9m
set filetype=ascii
write noise_tran.raw}
    measure::ngspice noise_tran.sp
    set final [raw_final noise_tran.raw]
    if {![dict exists $final i(vload)]} {
        error "noise_tran.raw holds no load current"
    }
    set transient [expr {-[dict get $final i(vload)]}]

    # the load current is sensed by a noiseless 1e9 V/A source, so 1 V/sqrt(Hz) is 1 nA/sqrt(Hz)
    noise_deck noise.sp noise $includes "dc {vdd} ac 1" \
        [list "hsense sense 0 vload 1e9" {*}[nodesets $final]] {
op
let isink = -i(vload)
print isink
noise v(sense) vdd dec 10 0.1 100k 1
setplot noise1
set wr_singlescale
wrdata noise_run.dat onoise_spectrum onoise_rload}
    set log [measure::ngspice noise.sp]
    if {![regexp -line {^isink\s*=\s*(\S+)$} $log -> running] || ![measure::is_number $running]} {
        error "noise.log holds no operating point current"
    }
    if {$transient <= 0 || abs($running / $transient - 1.0) > 0.005} {
        error "operating point IOUT [expr {1e9 * $running}] nA is not the transient's [expr {1e9 * $transient}] nA"
    }

    set rows [measure::read_table noise_run.dat 3]
    set frequencies [measure::column $rows 0]
    set densities [lmap value [measure::column $rows 1] {expr {1e-9 * $value}}]
    set table {}
    set load_share 0.0
    foreach frequency $frequencies density $densities load [measure::column $rows 2] {
        lappend table [list $frequency [expr {1e15 * $density}]]
        set load_share [expr {max($load_share, (1e-9 * $load / $density) ** 2)}]
    }
    measure::write_table noise.dat {frequency_hz noise_fa_per_rthz} $table

    return [dict create \
        iout_na [expr {1e9 * $running}] \
        op_error_pct [expr {100.0 * ($running / $transient - 1.0)}] \
        noise_1hz_fa [expr {1e15 * [density_at $frequencies $densities 1.0]}] \
        noise_10hz_fa [expr {1e15 * [density_at $frequencies $densities 10.0]}] \
        noise_1khz_fa [expr {1e15 * [density_at $frequencies $densities 1e3]}] \
        noise_rms_pa [expr {1e12 * [band_rms $frequencies $densities 0.1 1e3]}] \
        load_share_pct [expr {100.0 * $load_share}]]
}

proc characterise::main {bench} {
    dict for {name value} [$bench] {
        measure::figure $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {$argc != 1 || $bench ni {supply compliance temperature noise clock_supply clock_curve}} {
        puts stderr "usage: tclsh scripts/characterise.tcl supply|compliance|temperature|noise|clock_supply|clock_curve"
        exit 2
    }
    if {[catch {characterise::main characterise::$bench} message]} {
        puts stderr "characterise $bench: $message"
        exit 1
    }
}
