# tclsh layout/reduce_netlist.tcl EXTRACTED REDUCED

# Magic writes every finger as its own transistor and about 1,900 wiring
# capacitors, which makes each operating point of the filter three to four
# times slower than on the schematic. The reduced netlist is the same circuit
# for AC and transient runs with fixed codes:
#  - a dummy, with all four terminals on one net, is dropped
#  - fingers with the same nets, model and L become one device with nf fingers
#    and the sums of their widths, junction areas and perimeters
#  - a capacitor to a supply or a code bit goes to vdd or vss, summed per net,
#    because those nets never move within one analysis
#  - a capacitor between two such nets is dropped
#  - a coupling under 0.5 fF between two other nets goes to vss at both ends

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh layout/reduce_netlist.tcl EXTRACTED REDUCED"
    exit 2
}

set coupling_min 0.5e-15
set static {^(vdd|vss|b[0-7]|bn[0-7])$}

set fp [open $source]
set lines [split [read $fp] \n]
close $fp

proc add_ground {net rail value} {
    global grounded
    set key [list $net $rail]
    if {[dict exists $grounded $key]} {set value [expr {[dict get $grounded $key] + $value}]}
    dict set grounded $key $value
}

proc value_of {text line} {
    if {![regexp -nocase {^([-+0-9.eE]+)(f|p|a)?$} $text -> number unit]} {
        error "unreadable value '$text' in: $line"
    }
    if {![string is double -strict $number]} {error "unreadable value '$text' in: $line"}
    set scale [dict get {"" 1 f 1e-15 p 1e-12 a 1e-18} [string tolower $unit]]
    return [expr {$number * $scale}]
}

# READ
set merged [dict create]
set grounded [dict create]
set couplings {}
set order {}
set kept {}
set fingers 0
set dummies 0
set capacitors 0
set total 0.0
set dropped 0.0
foreach line $lines {
    if {[string match {\* *extracted by Magic} $line]} {
        lappend kept "$line, reduced for simulation"
        continue
    }

    # wiring capacitors
    if {[regexp {^C} $line]} {
        if {[llength $line] != 4} {error "unreadable capacitor: $line"}
        lassign $line name a b text
        set value [value_of $text $line]
        incr capacitors
        set total [expr {$total + $value}]
        set a_static [regexp $static $a]
        set b_static [regexp $static $b]
        if {$a_static && $b_static} {
            set dropped [expr {$dropped + $value}]
            continue
        }
        if {$a_static || $b_static} {
            if {$a_static} {lassign [list $b $a] a b}
            add_ground $a [expr {$b eq "vdd" ? "vdd" : "vss"}] $value
        } elseif {$value < $coupling_min} {
            add_ground $a vss $value
            add_ground $b vss $value
        } else {
            lappend couplings [list $a $b $value]
        }
        continue
    }

    # transistors
    if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} \
            $line -> drain gate source body model rest]} {
        lappend kept $line
        continue
    }
    if {$drain eq $gate && $gate eq $source && $source eq $body} {
        incr dummies
        continue
    }
    set params [dict create]
    foreach pair $rest {
        lassign [split $pair =] name value
        if {$value eq "" || ![string is double -strict $value]} {
            error "unreadable parameter '$pair' in: $line"
        }
        dict set params [string tolower $name] $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $params $name]} {error "no $name in: $line"}
    }
    foreach name [dict keys $params] {
        if {$name ni {w l ad as pd ps nf}} {error "unexpected parameter $name in: $line"}
    }

    # Drain and source of a finger come in either order, so they are sorted
    # and the junction figures follow them.
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        set params [dict merge $params [dict create \
            ad [dict get $params as] as [dict get $params ad] \
            pd [dict get $params ps] ps [dict get $params pd]]]
    }
    set key [list $drain $gate $source $body $model [dict get $params l]]
    if {![dict exists $merged $key]} {
        lappend order $key
        dict set merged $key [dict create w 0 ad 0 as 0 pd 0 ps 0 nf 0]
    }
    set sum [dict get $merged $key]
    foreach name {w ad as pd ps} {
        dict set sum $name [expr {[dict get $sum $name] + [dict get $params $name]}]
    }
    set count 1
    if {[dict exists $params nf]} {set count [dict get $params nf]}
    dict set sum nf [expr {[dict get $sum nf] + $count}]
    dict set merged $key $sum
    incr fingers
}
if {$fingers == 0} {error "no transistor found in $source"}

# WRITE
set ends [lsearch -regexp $kept {^\.ends}]
if {$ends < 0} {error "no .ends in $source"}
set reduced {}
set index 0
foreach key $order {
    lassign $key drain gate source body model l
    set sum [dict get $merged $key]
    lappend reduced [format "XM%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $index $drain $gate $source $body $model [dict get $sum w] $l [dict get $sum nf] \
        [dict get $sum ad] [dict get $sum as] [dict get $sum pd] [dict get $sum ps]]
    incr index
}
set count 0
dict for {pair value} $grounded {
    lassign $pair net rail
    lappend reduced [format "CG%d %s %s %.6g" $count $net $rail $value]
    incr count
}
foreach coupling $couplings {
    lassign $coupling a b value
    lappend reduced [format "CG%d %s %s %.6g" $count $a $b $value]
    incr count
}

set out [open $target w]
puts $out [join [concat [lrange $kept 0 [expr {$ends - 1}]] $reduced [lrange $kept $ends end]] \n]
close $out
puts [format "%s: %d dummies dropped, %d fingers into %d transistors, %d capacitors into %d, %.0f of %.0f fF between supplies and code bits dropped" \
    [file tail $target] $dummies $fingers $index $capacitors $count [expr {$dropped * 1e15}] [expr {$total * 1e15}]]
