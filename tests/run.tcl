# Measurement tests

set here [file dirname [file normalize [info script]]]
set failed 0
set files [lsort [glob -directory [file join $here measure] *_test.tcl]]
if {[llength $files] == 0} {
    puts stderr "tests: no test file found"
    exit 1
}
foreach file $files {
    puts "tests: running [file tail $file]"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {$status || ![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+0\s+Failed\s+0} $output -> total passed] || $total == 0} {
        puts stderr "tests: [file tail $file] failed"
        incr failed
    }
}
if {$failed} {
    exit 1
}
puts "tests: every measurement test passed"
