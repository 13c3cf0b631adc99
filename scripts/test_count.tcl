# prints the tcltest totals as "N passed, N failed"; a log without totals is a failure
set path [lindex $argv 0]
if {![file readable $path]} {
    puts "no test log: $path"
    exit 1
}
set channel [open $path r]
set log [read $channel]
close $channel

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total passed skipped failed]} {
    puts "no totals in $path"
    exit 1
}
if {$skipped > 0} {
    puts "$skipped tests skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $total == 0}]
