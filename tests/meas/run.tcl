set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root meas]
package require meas
source [file join $here support.tcl]

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
remove_scratch

puts "$support::passed passed, $support::failed failed"
exit [expr {$support::failed > 0}]
