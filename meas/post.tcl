#!/usr/bin/env tclsh

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh meas/post.tcl BENCH \[DIR\] with BENCH one of [join [meas::benches] {, }]"
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] == 2} {
    set directory [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set directory $env(SIGNOFF_DIR)
} else {
    set directory [pwd]
}

# Every figure is computed before the first is printed, so that a failure
# leaves stdout empty.
if {[catch {meas::run $bench $directory} result]} {
    puts stderr "$bench: [meas::one_line $result]"
    exit 1
}
lassign $result figures failures
foreach note $meas::notes {
    puts stderr "$bench: $note"
}
foreach failure $failures {
    puts stderr "$bench: [meas::one_line $failure]"
}
foreach {name value} $figures {
    puts "$name = [meas::format_value $value]"
}
exit 0
