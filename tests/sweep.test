package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts sweep.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sweep-test-[pid]]

proc write_log {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# statistics

test sweep-spread {sample sigma over the mean} -body {
    format %.4f [sweep::spread {4.0 5.0 6.0}]
} -result 0.2000

test sweep-spread-one {one value has no spread} -body {
    sweep::spread {5.0}
} -returnCodes error -result {spread of fewer than two values}

test sweep-worst-high {the sample farthest from the reference, above it} -body {
    sweep::worst {1 {x 4.5} 2 {x 6.0} 3 {x 5.2}} x 5.0
} -result {2 6.0}

test sweep-worst-low {the same values in the other order} -body {
    sweep::worst {1 {x 6.0} 2 {x 4.5} 3 {x 3.5}} x 5.0
} -result {3 3.5}

test sweep-count {flags at 1 count, flags at 0 do not} -body {
    sweep::count {1 {started 1.0} 2 {started 0.0} 3 {started 1.0}} started
} -result 2

test sweep-reach {the trim reach includes its ends} -body {
    sweep::in_reach {1 {i 3.69} 2 {i 3.68} 3 {i 7.0} 4 {i 7.01} 5 {i 5.0}} i
} -result 3

# logs of sample folders

test sweep-samples {figures of every sample folder, by sample number} -body {
    set folder [file join $scratch bench]
    write_log [file join $folder tt_temp_27_sample_2 post.log] {{best_code = 7} {within_5pct = 1}}
    write_log [file join $folder tt_temp_27_sample_10 post.log] {{best_code = 9} {within_5pct = 0}}
    write_log [file join $folder tt post.log] {{best_code = 7} {within_5pct = 1}}
    set found [sweep::samples $folder post.log {best_code within_5pct}]
    list [lsort -integer [dict keys $found]] [dict get $found 10 best_code]
} -result {{2 10} 9}

test sweep-samples-missing-figure {a sample without a figure fails} -body {
    set folder [file join $scratch short]
    write_log [file join $folder tt_sample_1 post.log] {{best_code = 7}}
    sweep::samples $folder post.log {best_code within_5pct}
} -returnCodes error -match glob -result {sample 1 has no within_5pct*}

test sweep-samples-none {a run with no sample folders fails} -body {
    file mkdir [file join $scratch empty]
    sweep::samples [file join $scratch empty] post.log {best_code}
} -returnCodes error -match glob -result {no sample folders*}

test sweep-complete {a missing sample number fails} -body {
    sweep::complete {1 {x 1} 3 {x 1}} 3
} -returnCodes error -result {sample 2 of 3 has no run}

test sweep-figures-garbled {a value that is no number fails} -body {
    set path [file join $scratch garbled sample_1 run.log]
    write_log $path {{iout_na = 4.1e+00} {started = nan}}
    sweep::figures $path
} -returnCodes error -match glob -result {unparsed value*}

test sweep-figures-missing {a missing log fails} -body {
    sweep::figures [file join $scratch nothing run.log]
} -returnCodes error -match glob -result {no such file*}

# temperature part

test sweep-temperature-rows {each sample's coefficient and code at both corners} -body {
    set runs [dict create \
        tt {2 {tc_trimmed_ppm_per_c 410.4 best_code 8.0} 1 {tc_trimmed_ppm_per_c 219.6 best_code 7.0}} \
        ss_cold {1 {tc_trimmed_ppm_per_c 178.2 best_code 9.0} 2 {tc_trimmed_ppm_per_c 598.6 best_code 10.0}}]
    sweep::temperature_rows {tt ss_cold} $runs
} -result {{1 220 0111 178 1001} {2 410 1000 599 1010}}

test sweep-temperature-rows-missing {a sample without its run at the second corner fails} -body {
    sweep::temperature_rows {tt ss_cold} {tt {1 {tc_trimmed_ppm_per_c 200 best_code 7}} ss_cold {}}
} -returnCodes error -result {sample 1 has no run at ss_cold}

test sweep-temperature-summary {range, mean and the count above the limit} -body {
    set result [sweep::temperature_summary {1 {t 636.0} 2 {t 219.0} 3 {t 500.0} 4 {t 501.0}} t 500]
    lmap value $result {format %.1f $value}
} -result {219.0 636.0 464.0 2.0}

test sweep-parts {the two parts of a page, each from its own heading} -body {
    set page [file join $scratch page.rst]
    write_log $page {Mismatch sweep ============== {} {head text} {} {Start-up and spread before trim} ----- {} {start text} {} {Temperature coefficient over mismatch} ----- {} {temperature text}}
    lassign [sweep::parts $page] mismatch temperature
    list [lindex [split $mismatch \n] 0] [lindex [split $mismatch \n] end] \
        [lindex [split $temperature \n] 0] [lindex [split $temperature \n] end]
} -result {{Start-up and spread before trim} {start text} {Temperature coefficient over mismatch} {temperature text}}

test sweep-parts-one {a page with the mismatch part alone keeps it and has no temperature part} -body {
    set page [file join $scratch page_one.rst]
    write_log $page {Mismatch sweep ============== {} {Start-up and spread before trim} ----- {} {start text}}
    lassign [sweep::parts $page] mismatch temperature
    list [lindex [split $mismatch \n] end] $temperature
} -result {{start text} {}}

test sweep-parts-none {no page yet gives two empty parts} -body {
    sweep::parts [file join $scratch no_page.rst]
} -result {{} {}}

file delete -force $scratch
cleanupTests
