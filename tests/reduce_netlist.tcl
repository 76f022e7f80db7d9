# The reduced netlist must keep every transistor's sizes and every signal net's capacitance, and a garbled netlist must stop it.

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout reduce_netlist.tcl]
set out [file join $root build tests reduce_netlist]
file delete -force $out
file mkdir $out

set passed 0
set failed 0
proc check {name condition detail} {
    global passed failed
    if {$condition} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
}

proc capacitance {lines a b} {
    set sum 0.0
    foreach line $lines {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> x y value]
                && (($x eq $a && $y eq $b) || ($x eq $b && $y eq $a))} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected) + 1e-21}
}

# KNOWN NETLIST
set reduced [file join $out fingers.spice]
set status [catch {exec tclsh $script [file join $root tests cases layout fingers.spice] $reduced} message]
check reduce_runs [expr {$status == 0}] $message
set text ""
if {[file exists $reduced]} {set text [read [set channel [open $reduced]]][close $channel]}
set lines [split $text \n]

# X0 and X1 are one device. X1 comes with drain and source swapped, so its areas swap too.
set pair [lsearch -inline -regexp $lines {^XM\d+ a g t vdd \S+ w=10 l=0.5 }]
check reduce_fingers [regexp {nf=2 ad=1.5 as=5 pd=7 ps=14$} $pair] "got '$pair'"
check reduce_length_kept [expr {[llength [lsearch -all -regexp $lines { w=5 l=1 nf=1 ad=1 as=2 pd=4 ps=6$}]] == 1}] \
    "the L = 1 finger was merged or lost"
check reduce_transistors [expr {[llength [lsearch -all -regexp $lines {^XM}]] == 3}] \
    "expected 3 transistors in '$text'"
check reduce_dummy_dropped [expr {[lsearch -regexp $lines {^XM\d+ vss vss vss vss }] < 0}] "the dummy is left"
check reduce_resistor_kept [expr {[lsearch -exact $lines "X4 a b vss sky130_fd_pr__res_high_po_0p69 l=7.6"] >= 0}] \
    "resistor lost"
check reduce_ends_last [string match "*.ends pair*" [lindex [lsearch -all -inline -regexp $lines {\S}] end]] \
    "the devices are not inside the subcircuit"

# Net a: 1.5 fF to vss and 4 fF to a code bit go to vss, 2 fF stays on vdd,
# 0.02 fF to b goes to vss at both ends, 0.8 fF to t stays a coupling.
set to_vss [capacitance $lines a vss]
check reduce_a_vss [near $to_vss 5.52e-15] "a to vss is $to_vss F, not 5.52e-15"
set to_vdd [capacitance $lines a vdd]
check reduce_a_vdd [near $to_vdd 2e-15] "a to vdd is $to_vdd F, not 2e-15"
set coupled [capacitance $lines a t]
check reduce_coupling_kept [near $coupled 8e-16] "a to t is $coupled F, not 8e-16"
set small [capacitance $lines b vss]
check reduce_small_grounded [expr {[near $small 2e-17] && [capacitance $lines a b] == 0}] \
    "b to vss is $small F, a to b [capacitance $lines a b] F"
check reduce_rails_dropped [expr {[capacitance $lines vdd vss] == 0 && [capacitance $lines a b3] == 0}] \
    "a capacitor between rails or to a code bit is left"

# GARBLED AND MISSING INPUT
set garbled [file join $out garbled.spice]
proc write_case {path body} {
    set channel [open $path w]
    puts $channel ".subckt pair a g\n$body\n.ends pair"
    close $channel
}
write_case $garbled "X0 a g a a sky130_fd_pr__nfet_01v8 w=1x l=0.5 ad=1 as=1 pd=1 ps=1"
check reduce_garbled_width_fails [catch {exec tclsh $script $garbled [file join $out garbled_out.spice]}] \
    "a width of '1x' was accepted"
write_case $garbled "X0 a g a a sky130_fd_pr__nfet_01v8 l=0.5 ad=1 as=1 pd=1 ps=1"
check reduce_no_width_fails [catch {exec tclsh $script $garbled [file join $out garbled_out.spice]}] \
    "a finger without w was accepted"
write_case $garbled "X0 a g a a sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=1 as=1 pd=1 ps=1\nC0 a vss one"
check reduce_garbled_capacitor_fails [catch {exec tclsh $script $garbled [file join $out garbled_out.spice]}] \
    "a capacitance of 'one' was accepted"
check reduce_missing_fails [catch {exec tclsh $script [file join $out none.spice] [file join $out none_out.spice]}] \
    "a missing netlist was accepted"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
