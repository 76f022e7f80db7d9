package require Tcl 8.6
package provide meas 1.0

namespace eval meas {
    variable cm_tolerance 0.050       ;# V, output common mode against vcm
    variable tail_minimum 0.03        ;# V, drop across a tail degeneration resistor (56 mV at ff_cold)
    variable points_per_decade 10     ;# fewest points per decade in any AC sweep
    variable bp_peak_target_db 6.0206
    variable half_power_db 3.0103
    variable thd_fundamental 100e3    ;# Hz
    variable thd_harmonics 10
    variable thd_gain_limit_db 1.0
    variable noise_band {1e3 10e6}    ;# Hz
    variable settle_band 0.01         ;# of the final low-pass output
    variable settled_part 0.10        ;# closing part of the wake record
    variable wake_gain_tolerance 0.10
    variable kick_minimum 0.4         ;# V, differential kick above the DC input
    variable late_window 4e-6         ;# s, closing part of the kick record
    variable ring_step_range {2e-3 0.05} ;# V, differential step of the ring bench
    variable codes 256
    variable warm_ladder_nodes 160    ;# n0 to n6, m0 to m7 and mt of ten dividers
    variable warm_code_bits 66        ;# see check_warm_start
    variable warm_switched_loads 90   ;# drains, sources and stack nodes of the switched loads of five copies
    variable warm_resistor_nodes 228  ;# inner node of every res_high_po in the filter
    variable notes {}                 ;# lines for the bench log

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
    variable pi 3.141592653589793
}

proc meas::fail {message} {
    return -level 2 -code error -errorcode MEAS $message
}

# DATA FILES

# A table is a dict: name (file name), names (columns in order), count (rows)
# and data (column name to list of doubles).
proc meas::read_table {path} {
    variable number_pattern
    variable largest

    set name [file tail $path]
    if {![file isfile $path]} {
        fail "$name: missing"
    }
    if {[catch {open $path r} channel]} {
        fail "$name: cannot be opened"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set header -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[string trim [lindex $lines $index]] ne ""} {
            set header $index
            break
        }
    }
    if {$header < 0} {
        fail "$name: empty"
    }

    set names [lmap column [regexp -all -inline {\S+} [lindex $lines $header]] {short_name $column}]
    set seen {}
    foreach column $names {
        if {[regexp $number_pattern $column]} {
            fail "$name: first line holds numbers, not column names"
        }
        if {[dict exists $seen $column]} {
            fail "$name: column $column appears twice"
        }
        dict set seen $column 1
    }
    set width [llength $names]

    for {set column 0} {$column < $width} {incr column} {
        set values($column) {}
    }
    set count 0
    for {set index [expr {$header + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set number [expr {$index + 1}]
        if {[llength $fields] != $width} {
            fail "$name: line $number has [llength $fields] fields, the header $width"
        }
        set column 0
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                fail "$name: line $number: '$field' is not a number"
            }
            set value [scan $field %g]
            if {abs($value) > $largest} {
                fail "$name: line $number: '$field' is out of range"
            }
            lappend values($column) $value
            incr column
        }
        incr count
    }
    if {!$count} {
        fail "$name: no data rows"
    }

    set data {}
    for {set column 0} {$column < $width} {incr column} {
        dict set data [lindex $names $column] $values($column)
    }
    return [dict create name $name names $names count $count data $data]
}

# A probe inside the bench (v(xb.hpp) or xb.hpp) is looked up by its net name alone.
proc meas::short_name {column} {
    regexp {^v\((.*)\)$} $column -> column
    return [lindex [split $column .] end]
}

proc meas::has_column {table column} {
    return [dict exists $table data $column]
}

proc meas::column {table column} {
    if {![dict exists $table data $column]} {
        fail "[dict get $table name]: no column $column"
    }
    return [dict get $table data $column]
}

proc meas::columns {table args} {
    set result {}
    foreach column $args {
        lappend result [column $table $column]
    }
    return $result
}

# The scale is the first column. It must rise strictly over at least
# minimum rows.
proc meas::scale {table {minimum 2}} {
    set name [dict get $table name]
    set values [column $table [lindex [dict get $table names] 0]]
    if {[llength $values] < $minimum} {
        fail "$name: [llength $values] rows, at least $minimum needed"
    }
    set previous {}
    set row 0
    foreach value $values {
        incr row
        if {$previous ne "" && $value <= $previous} {
            fail "$name: scale does not rise at row $row"
        }
        set previous $value
    }
    return $values
}

# Frequency scale of an AC or noise sweep
proc meas::frequencies {table} {
    variable points_per_decade

    set name [dict get $table name]
    set values [scale $table 3]
    if {[lindex $values 0] <= 0} {
        fail "$name: frequency is not positive"
    }
    set ratio [expr {pow(10.0, 1.0 / $points_per_decade) * (1 + 1e-6)}]
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value / $previous > $ratio} {
            fail "$name: fewer than $points_per_decade points per decade near [format %.4g $previous] Hz"
        }
        set previous $value
    }
    return $values
}

proc meas::write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names { }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.9e $value]
        }
        puts $channel " [join $fields { }]"
    }
    close $channel
}

# OPERATING POINT

# Rows is a list of row indices, or all. Every pair present is checked
# against vcm, and a pair with one half missing is an error.
proc meas::check_operating_point {table {rows all}} {
    variable cm_tolerance

    set name [dict get $table name]
    set vcm [column $table vcm]
    if {$rows eq "all"} {
        set rows {}
        for {set row 0} {$row < [dict get $table count]} {incr row} {
            lappend rows $row
        }
    }

    set pairs 0
    foreach {output positive negative} {hp hpp hpn bp bpp bpn lp lpp lpn} {
        set present [expr {[has_column $table $positive] + [has_column $table $negative]}]
        if {$present == 0} {
            continue
        }
        if {$present == 1} {
            fail "$name: $output output has only one side"
        }
        incr pairs
        set plus [column $table $positive]
        set minus [column $table $negative]
        foreach row $rows {
            set common [expr {([lindex $plus $row] + [lindex $minus $row]) / 2.0}]
            set offset [expr {$common - [lindex $vcm $row]}]
            if {abs($offset) > $cm_tolerance} {
                fail [format "%s: row %d: %s common mode %.4f V is %+.4f V from vcm" \
                    $name [expr {$row + 1}] $output $common $offset]
            }
        }
    }
    if {!$pairs} {
        fail "$name: no output pair for the operating-point check"
    }
    check_tails $table $rows
}

# Every tail degeneration drop at the given rows, so that no transconductor is
# off; returns how many tails were read
proc meas::check_tails {table rows} {
    variable tail_minimum

    set name [dict get $table name]
    set tails 0
    foreach column [dict get $table names] {
        if {![string match tail* $column]} {
            continue
        }
        incr tails
        set drops [column $table $column]
        foreach row $rows {
            set drop [lindex $drops $row]
            if {$drop < $tail_minimum} {
                fail [format "%s: row %d: %s is %.4f V, below %.3f V" \
                    $name [expr {$row + 1}] $column $drop $tail_minimum]
            }
        }
    }
    return $tails
}

proc meas::check_op_file {directory} {
    check_operating_point [read_table [file join $directory op.dat]]
}

# Largest distance of any output pair's common mode from vcm, first row,
# in mV. The common-mode loop bench prints it as a figure of its own, so a
# broken loop reads as a failed row even though its margins are withheld.
proc meas::cm_offset {table} {
    set vcm [lindex [column $table vcm] 0]
    set worst {}
    foreach {positive negative} {hpp hpn bpp bpn lpp lpn} {
        set common [expr {([lindex [column $table $positive] 0] + [lindex [column $table $negative] 0]) / 2.0}]
        set offset [expr {abs($common - $vcm) * 1e3}]
        if {$worst eq "" || $offset > $worst} {
            set worst $offset
        }
    }
    return $worst
}

# INTERPOLATION

# Index i with xs(i) <= x <= xs(i+1), or -1 outside the data
proc meas::bracket {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$high < 1 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        return -1
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Value of ys at frequency f, linear in log frequency
proc meas::at_frequency {freqs ys f what} {
    set index [bracket $freqs $f]
    if {$index < 0} {
        fail [format "%s at %.4g Hz is outside the data" $what $f]
    }
    set f0 [lindex $freqs $index]
    set f1 [lindex $freqs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * log($f / $f0) / log($f1 / $f0)}]
}

# Frequency where ys reaches level between points index and index+1
proc meas::cross_log {freqs ys index level} {
    set f0 [lindex $freqs $index]
    set f1 [lindex $freqs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    set fraction [expr {($level - $y0) / double($y1 - $y0)}]
    return [expr {exp(log($f0) + $fraction * log($f1 / $f0))}]
}

proc meas::unwrap {degrees} {
    set result {}
    set shift 0.0
    set previous {}
    foreach value $degrees {
        if {$previous ne ""} {
            set step [expr {$value + $shift - $previous}]
            set shift [expr {$shift - 360.0 * round($step / 360.0)}]
        }
        set previous [expr {$value + $shift}]
        lappend result $previous
    }
    return $result
}

# FREQUENCY RESPONSE

# Pole frequency: where the low-pass phase has fallen by 90 degrees from
# its value at the lowest frequency, or from dc where that is given
proc meas::pole_frequency {freqs lp_deg {dc ""}} {
    set phase [unwrap $lp_deg]
    set target [expr {($dc eq "" ? [lindex $phase 0] : $dc) - 90.0}]
    for {set index 1} {$index < [llength $phase]} {incr index} {
        if {[lindex $phase $index] <= $target} {
            return [cross_log $freqs $phase [expr {$index - 1}] $target]
        }
    }
    fail "low-pass phase never falls by 90 degrees"
}

# Pole frequency from a sweep that starts just below the pole: the phase
# falls by 90 degrees from its DC value, the multiple of 180 degrees
# nearest the phase at the lowest frequency, which must lie within 45
# degrees of it. The code sweep uses it to keep its sweeps short.
proc meas::pole_frequency_near {freqs lp_deg} {
    set first [lindex [unwrap $lp_deg] 0]
    set dc [expr {180.0 * round($first / 180.0)}]
    if {abs($first - $dc) > 45.0} {
        fail "low-pass phase at the lowest frequency is [format %.1f $first] degrees, too far from DC to reference"
    }
    return [pole_frequency $freqs $lp_deg $dc]
}

# Band-pass peak, refined by a parabola through the three highest points in
# log frequency: {peak_db peak_f index}, index that of the highest point
proc meas::bandpass_peak {freqs bp_db} {
    set peak 0
    set count [llength $bp_db]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $bp_db $index] > [lindex $bp_db $peak]} {
            set peak $index
        }
    }
    if {$peak == 0 || $peak == $count - 1} {
        fail "band-pass peak lies at the edge of the data"
    }

    set x0 [expr {log([lindex $freqs $peak-1])}]
    set x1 [expr {log([lindex $freqs $peak])}]
    set x2 [expr {log([lindex $freqs $peak+1])}]
    lassign [lrange $bp_db $peak-1 $peak+1] y0 y1 y2
    set slope01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($slope12 - $slope01) / ($x2 - $x0)}]
    if {$curvature < 0} {
        set x [expr {($x0 + $x1) / 2.0 - $slope01 / (2.0 * $curvature)}]
        set peak_db [expr {$y1 + $slope01 * ($x - $x1) + $curvature * ($x - $x0) * ($x - $x1)}]
        set peak_f [expr {exp($x)}]
    } else {
        set peak_db $y1
        set peak_f [lindex $freqs $peak]
    }
    return [list $peak_db $peak_f $peak]
}

# Band-pass peak and half-power points
proc meas::bandpass {freqs bp_db} {
    variable half_power_db

    lassign [bandpass_peak $freqs $bp_db] peak_db peak_f peak
    set count [llength $bp_db]
    set level [expr {$peak_db - $half_power_db}]
    set low {}
    for {set index $peak} {$index > 0} {incr index -1} {
        if {[lindex $bp_db $index-1] < $level} {
            set low [cross_log $freqs $bp_db [expr {$index - 1}] $level]
            break
        }
    }
    set high {}
    for {set index $peak} {$index < $count - 1} {incr index} {
        if {[lindex $bp_db $index+1] < $level} {
            set high [cross_log $freqs $bp_db $index $level]
            break
        }
    }
    if {$low eq "" || $high eq ""} {
        fail "band-pass response has no half-power point on each side of its peak"
    }

    set q [expr {sqrt($low * $high) / ($high - $low)}]
    return [dict create peak_db $peak_db peak_f $peak_f low $low high $high q $q]
}

# AC BENCHES

proc meas::bench_resp {directory} {
    variable bp_peak_target_db

    check_op_file $directory
    set table [read_table [file join $directory resp.dat]]
    set freqs [frequencies $table]
    lassign [columns $table lp_db lp_deg bp_db bp_deg hp_db hp_deg] lp_db lp_deg bp_db

    set f0 [pole_frequency $freqs $lp_deg]
    set bp [bandpass $freqs $bp_db]
    set lp_gain [at_frequency $freqs $lp_db [expr {$f0 / 100.0}] "low-pass gain"]
    set hp_gain [at_frequency $freqs [column $table hp_db] [expr {$f0 * 10.0}] "high-pass gain"]
    set bp_gain [dict get $bp peak_db]
    set error [expr {max(abs($lp_gain), abs($hp_gain), abs($bp_gain - $bp_peak_target_db))}]

    return [list \
        f0_mhz [expr {$f0 / 1e6}] \
        q [dict get $bp q] \
        resp_err_db $error \
        lp_db $lp_gain \
        hp_db $hp_gain \
        bp_peak_db $bp_gain \
        bp_f_mhz [expr {[dict get $bp peak_f] / 1e6}]]
}

# Pole frequency, as the band-pass peak, at the code of the run (upper) and
# the code below it (lower), both read on one grid; step_pct is the rise
# from lower to upper in percent of the lower.
proc meas::bench_carry {directory} {
    check_op_file $directory
    check_operating_point [read_table [file join $directory op_lower.dat]]
    set peaks {}
    set grid {}
    foreach side {lower upper} {
        set table [read_table [file join $directory carry_$side.dat]]
        set freqs [frequencies $table]
        if {$grid ne "" && $freqs ne $grid} {
            fail "carry_lower.dat and carry_upper.dat are not on one frequency grid"
        }
        set grid $freqs
        if {[catch {lindex [bandpass_peak $freqs [column $table bp_db]] 1} peak]} {
            fail "[dict get $table name]: $peak"
        }
        dict set peaks $side $peak
    }
    set lower [dict get $peaks lower]
    set upper [dict get $peaks upper]
    return [list \
        f_lower_mhz [expr {$lower / 1e6}] \
        f_upper_mhz [expr {$upper / 1e6}] \
        step_pct [expr {100.0 * ($upper - $lower) / $lower}]]
}

# The sweep and cmloop benches read their own expanded netlist again for a
# warm start. The operating point after that must be the first one, to
# within 1 mV, or the bench ran on another circuit (temperature or mismatch
# lost). First is the table of op.dat.
proc meas::check_reload {directory first} {
    check_warm_start $directory
    set again [read_table [file join $directory warm_op.dat]]
    foreach name [lrange [dict get $first names] 1 end] {
        set before [lindex [column $first $name] 0]
        set after [lindex [column $again $name] 0]
        if {abs($after - $before) > 1e-3} {
            fail [format "warm_op.dat: %s is %.4f V after the reload, %.4f V before" $name $after $before]
        }
    }
}

# The warm start leaves the ladder nodes, the code bits, the nodes of the
# switched loads and the resistors' inner nodes out of its nodesets by
# name pattern. A renamed node would still converge, only
# slowly, so each count must be exactly the expected one. The code-bit
# pattern takes bn0 to bn7 of each transconductor (40), the word F at the
# fixture and its driver (16), and also the fold nodes f1 and f2 of each
# transconductor (10).
proc meas::check_warm_start {directory} {
    variable warm_ladder_nodes
    variable warm_code_bits
    variable warm_switched_loads
    variable warm_resistor_nodes

    set table [read_table [file join $directory warm_left.dat]]
    foreach {column expected what} [list \
            ladder_nodes $warm_ladder_nodes "ladder nodes" \
            code_bits $warm_code_bits "code bits" \
            switched_loads $warm_switched_loads "nodes of the switched loads" \
            resistor_nodes $warm_resistor_nodes "resistor nodes"] {
        set count [lindex [column $table $column] 0]
        if {$count != $expected} {
            fail [format "warm_left.dat: the warm start left out %g %s, %d expected (a node renamed?)" \
                $count $what $expected]
        }
    }
}

proc meas::bench_sweep {directory} {
    set op [read_table [file join $directory op.dat]]
    check_operating_point $op
    check_reload $directory $op

    set codes {}
    foreach path [glob -nocomplain -directory $directory sweep_*.dat] {
        set name [file tail $path]
        if {$name eq "sweep_f0.dat"} {
            continue
        }
        if {![regexp {^sweep_([0-9]{3})\.dat$} $name -> digits]} {
            fail "$name: not named sweep_NNN.dat"
        }
        set code [scan $digits %d]
        if {$code < 1 || $code > 255} {
            fail "$name: code outside 1 to 255"
        }
        lappend codes $code
    }
    set codes [lsort -integer $codes]
    if {[llength $codes] < 2} {
        fail "fewer than two sweep_NNN.dat files"
    }
    set previous {}
    foreach code $codes {
        if {$previous ne "" && $code != $previous + 1} {
            fail "codes jump from $previous to $code"
        }
        set previous $code
    }

    # The pole frequency is the band-pass peak. The low-pass -90 degree point
    # moves with Q as well as with the pole, so it is written beside it only.
    set poles {}
    set quadratures {}
    foreach code $codes {
        set table [read_table [file join $directory [format sweep_%03d.dat $code]]]
        set freqs [frequencies $table]
        if {[catch {
            lappend poles [lindex [bandpass_peak $freqs [column $table bp_db]] 1]
            lappend quadratures [pole_frequency_near $freqs [column $table lp_deg]]
        } message]} {
            fail "[dict get $table name]: $message"
        }
    }

    set rows {}
    foreach code $codes f0 $poles quadrature $quadratures {
        lappend rows [list $code $f0 $quadrature]
    }
    write_table [file join $directory sweep_f0.dat] {code f0_hz lp90_hz} $rows

    return [list \
        fp_min_khz [expr {[tcl::mathfunc::min {*}$poles] / 1e3}] \
        fp_max_mhz [expr {[tcl::mathfunc::max {*}$poles] / 1e6}] \
        steps_down [backward_steps $poles] \
        lp90_steps_down [backward_steps $quadratures]]
}

# Integral of density^2 between flow and fhigh, taking density^2 as a
# power law between adjacent points
proc meas::integrate_noise {freqs density flow fhigh} {
    if {$flow < [lindex $freqs 0] || $fhigh > [lindex $freqs end]} {
        fail [format "noise data cover %.4g to %.4g Hz, not %.4g to %.4g Hz" \
            [lindex $freqs 0] [lindex $freqs end] $flow $fhigh]
    }
    foreach value $density {
        if {$value <= 0} {
            fail "noise density is not positive"
        }
    }

    set total 0.0
    for {set index 0} {$index < [llength $freqs] - 1} {incr index} {
        set f0 [lindex $freqs $index]
        set f1 [lindex $freqs $index+1]
        if {$f1 <= $flow || $f0 >= $fhigh} {
            continue
        }
        set s0 [expr {[lindex $density $index] ** 2}]
        set s1 [expr {[lindex $density $index+1] ** 2}]
        set exponent [expr {log($s1 / $s0) / log($f1 / $f0)}]
        set a [expr {max($f0, $flow)}]
        set b [expr {min($f1, $fhigh)}]
        set sa [expr {$s0 * pow($a / $f0, $exponent)}]
        set span [expr {log($b / $a)}]
        set growth [expr {($exponent + 1.0) * $span}]
        if {abs($growth) < 1e-6} {
            set part [expr {$sa * $a * $span * (1.0 + $growth / 2.0 + $growth * $growth / 6.0)}]
        } else {
            set part [expr {$sa * $a * (exp($growth) - 1.0) / ($exponent + 1.0)}]
        }
        set total [expr {$total + $part}]
    }
    return $total
}

proc meas::bench_noise {directory} {
    variable noise_band

    check_op_file $directory
    set table [read_table [file join $directory noise.dat]]
    set freqs [frequencies $table]
    set onoise [column $table onoise]

    # The sweep ends may land a rounding step inside the band, so they are
    # moved onto it when within 1 ppm.
    lassign $noise_band flow fhigh
    if {abs([lindex $freqs 0] / $flow - 1) < 1e-6} {
        lset freqs 0 $flow
    }
    if {abs([lindex $freqs end] / $fhigh - 1) < 1e-6} {
        lset freqs end $fhigh
    }

    set power [integrate_noise $freqs $onoise $flow $fhigh]
    noise_contributors [file join $directory contrib.txt]
    return [list vn_uv [expr {sqrt($power) * 1e6}]]
}

# Integrated output noise of each device instance, from ngspice's noise2
# plot as printed by "print all" (onoise_total.m.PATH.MODEL = value), with
# the terms inside a device left out and a resistor's body and heads
# summed. Returns {instance uV ...}, largest first.
proc meas::noise_shares {path} {
    variable number_pattern

    if {![file isfile $path]} {
        fail "[file tail $path]: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set power [dict create]
    foreach line [split $text \n] {
        if {![regexp {^onoise_total[._](m|r)\.(\S+)\s*=\s*(\S+)$} [string trim $line] -> kind name value]} {
            continue
        }
        if {![regexp $number_pattern $value]} {
            fail "[file tail $path]: '$value' is not a number"
        }
        if {$kind eq "m"} {
            if {![regexp {^(.*)\.msky130_[^.]*$} $name -> instance]} {
                continue
            }
        } elseif {![regexp {^(.*)\.(?:rbody|rhead)$} $name -> instance]} {
            if {[regexp {_(?:thermal|1overf)$|\.(?:rbody|rhead)_} $name]} {
                continue
            }
            set instance $name
        }
        set before [expr {[dict exists $power $instance] ? [dict get $power $instance] : 0.0}]
        dict set power $instance [expr {$before + $value * $value}]
    }
    if {![dict size $power]} {
        fail "[file tail $path]: no device shares"
    }
    set shares {}
    dict for {instance squared} $power {
        lappend shares [list $instance [expr {sqrt($squared) * 1e6}]]
    }
    return [concat {*}[lsort -real -decreasing -index 1 $shares]]
}

# The largest shares become notes, which post.tcl prints to stderr for the
# bench log, so the figure lines on stdout stay alone.
proc meas::noise_contributors {path {count 12}} {
    variable notes
    set shares [noise_shares $path]
    lappend notes "largest contributors, integrated output noise in uV rms"
    foreach {instance share} [lrange $shares 0 [expr {2 * $count - 1}]] {
        lappend notes [format "  %-48s %8.2f" $instance $share]
    }
}

# LOOP GAIN

# Tian's probe breaks the loop at one wire. NODE_OUT is the end driven by
# the loop and NODE_IN the end that feeds the loop on:
#
#   vtian NODE_OUT NODE_IN dc 0 ac 1
#   itian 0 NODE_IN dc 0 ac 0
#
# Run 1 is as written, run 2 follows "alter @vtian[acmag] = 0" and
# "alter @itian[acmag] = 1". Each run records v = v(NODE_IN) and
# i = i(vtian), which ngspice counts positive from NODE_OUT through the
# source to NODE_IN, as columns v1_re v1_im i1_re i1_im v2_re v2_im i2_re
# i2_im. Then
#
#   T = (v1 - i2) / (1 - v1 + i2)
#
# is the return ratio with negative feedback counted positive (T = +A for
# an inverting gain A that closes the loop), loading on both sides of the
# break included. With this orientation i1 and v2 drop out. The ends must
# not be swapped, because the formula then no longer gives the loop gain.
proc meas::tian_gain {table} {
    lassign [columns $table v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im] \
        v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    set gains {}
    foreach vr $v1_re vi $v1_im ir $i2_re ii $i2_im {
        set nr [expr {$vr - $ir}]
        set ni [expr {$vi - $ii}]
        set dr [expr {1.0 - $vr + $ir}]
        set di [expr {$ii - $vi}]
        set scale [expr {$dr * $dr + $di * $di}]
        if {$scale == 0} {
            fail "[dict get $table name]: loop gain is infinite"
        }
        lappend gains [list [expr {($nr * $dr + $ni * $di) / $scale}] \
            [expr {($ni * $dr - $nr * $di) / $scale}]]
    }
    return $gains
}

# Smallest phase margin over every 0 dB crossing of |T|. The phase at the
# lowest frequency is taken in (-270, 90] degrees, so that a loop with
# positive feedback at DC reads a negative margin rather than one near 360.
proc meas::phase_margin {freqs gains} {
    variable pi

    set magnitude {}
    set phase {}
    foreach gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0} {
            fail "loop gain is zero"
        }
        lappend magnitude [expr {20.0 * log10($size)}]
        lappend phase [expr {atan2($im, $re) * 180.0 / $pi}]
    }
    if {[lindex $phase 0] > 90.0} {
        lset phase 0 [expr {[lindex $phase 0] - 360.0}]
    }
    set phase [unwrap $phase]

    if {[lindex $magnitude 0] < 0} {
        fail "loop gain is below 1 at the lowest frequency"
    }
    set margins {}
    for {set index 0} {$index < [llength $magnitude] - 1} {incr index} {
        set above0 [expr {[lindex $magnitude $index] >= 0}]
        set above1 [expr {[lindex $magnitude $index+1] >= 0}]
        if {$above0 == $above1} {
            continue
        }
        set f [cross_log $freqs $magnitude $index 0.0]
        set angle [at_frequency $freqs $phase $f "loop phase"]
        lappend margins [expr {180.0 + $angle}]
    }
    if {![llength $margins]} {
        fail "loop gain never reaches 0 dB"
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc meas::loop_margin {path} {
    set table [read_table $path]
    set freqs [frequencies $table]
    if {[catch {phase_margin $freqs [tian_gain $table]} margin]} {
        fail "[dict get $table name]: $margin"
    }
    return $margin
}

# A missing or bad loop file loses only its own figure. The failures come
# back as a second list. The bus figure is the worst booster loop, an
# output-bus and a dump-bus booster of Gm1, Gm4 and Gm5 at F = 0 and 255,
# so it needs all twelve. Each code has its own operating point, checked
# like the one at the bench code.
proc meas::bench_cmloop {directory} {
    set op [read_table [file join $directory op.dat]]
    check_reload $directory $op
    set figures [list cm_offset_mv [cm_offset $op]]
    set failures {}
    if {[catch {check_operating_point $op} reason]} {
        return [list $figures [list "loop margins withheld: $reason"]]
    }

    # common-mode loops
    foreach loop {hp bp lp} {
        if {[catch {loop_margin [file join $directory loop_$loop.dat]} margin]} {
            lappend failures "pm_${loop}_deg: $margin"
        } else {
            lappend figures pm_${loop}_deg $margin
        }
    }

    # bus boosters
    set boosters {}
    foreach code {0 255} {
        if {[catch {check_operating_point [read_table [file join $directory op_f$code.dat]]} reason]} {
            lappend failures "booster margins at F = $code withheld: $reason"
            continue
        }
        foreach loop {gm1_out gm1_dump gm4_out gm4_dump gm5_out gm5_dump} {
            set name ${loop}_f$code
            if {[catch {loop_margin [file join $directory loop_$name.dat]} margin]} {
                lappend failures "pm_${name}_deg: $margin"
            } else {
                lappend figures pm_${name}_deg $margin
                lappend boosters $margin
            }
        }
    }
    if {[llength $boosters] == 12} {
        lappend figures pm_bus_deg [tcl::mathfunc::min {*}$boosters]
    } else {
        lappend failures "pm_bus_deg: [llength $boosters] of the 12 booster loops measured"
    }
    return [list $figures $failures]
}

# TRANSIENT BENCHES

# Sample step of a uniform record, fitted over every row, so that the
# rounding of single time stamps averages out
proc meas::uniform_step {times name} {
    set count [llength $times]
    set mean_index [expr {($count - 1) / 2.0}]
    set mean_time 0.0
    foreach time $times {
        set mean_time [expr {$mean_time + $time}]
    }
    set mean_time [expr {$mean_time / $count}]
    set products 0.0
    set squares 0.0
    set index 0
    foreach time $times {
        set offset [expr {$index - $mean_index}]
        set products [expr {$products + $offset * ($time - $mean_time)}]
        set squares [expr {$squares + $offset * $offset}]
        incr index
    }
    set step [expr {$products / $squares}]
    set start [expr {$mean_time - $step * $mean_index}]
    set index 0
    foreach time $times {
        if {abs($time - $start - $index * $step) > 0.01 * $step} {
            fail "$name: time is not uniformly sampled near row [expr {$index + 1}]"
        }
        incr index
    }
    return $step
}

# Amplitudes of the harmonics 1 to count, for a record of exactly periods
# cycles of the fundamental
proc meas::harmonics {samples periods count} {
    variable pi

    set size [llength $samples]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $size} {incr index} {
        set angle [expr {2.0 * $pi * $index / $size}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set bin [expr {$harmonic * $periods}]
        set re 0.0
        set im 0.0
        set index 0
        foreach sample $samples {
            set phase [expr {($bin * $index) % $size}]
            set re [expr {$re + $sample * [lindex $cosines $phase]}]
            set im [expr {$im - $sample * [lindex $sines $phase]}]
            incr index
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $size}]
    }
    return $amplitudes
}

# Harmonic distortion of lp and its gain over vin, for a uniform record
# that holds a whole number of periods of the fundamental
proc meas::record_thd {name times lp vin fundamental count} {
    # ngspice linearize keeps both end points, so a record of whole periods
    # has one row more than the period count needs. Both forms are taken.
    set step [uniform_step $times $name]
    set period [expr {1.0 / $fundamental}]
    set rows [llength $times]
    set size 0
    foreach candidate [list [expr {$rows - 1}] $rows] {
        set span [expr {$candidate * $step}]
        set periods [expr {round($span / $period)}]
        if {$periods >= 1 && abs($span - $periods * $period) <= 0.001 * $step} {
            set size $candidate
            break
        }
    }
    if {!$size} {
        fail [format "%s: record of %.6g s is not a whole number of %.6g s periods" \
            $name [expr {($rows - 1) * $step}] $period]
    }
    if {2 * $count * $periods >= $size} {
        fail "$name: $size samples are too few for $count harmonics"
    }
    set lp [lrange $lp 0 $size-1]
    set vin [lrange $vin 0 $size-1]

    # vin must be a sine at the fundamental, to avoid a wrong source
    # passing as a clean one
    set source [lindex [harmonics $vin $periods 1] 0]
    set mean 0.0
    foreach value $vin {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $size}]
    set power 0.0
    foreach value $vin {
        set power [expr {$power + ($value - $mean) ** 2}]
    }
    set power [expr {$power / $size}]
    if {$source == 0 || $source * $source / 2.0 < 0.9 * $power} {
        fail [format "%s: vin is not a %.6g Hz sine" $name $fundamental]
    }

    set amplitudes [harmonics $lp $periods $count]
    set first [lindex $amplitudes 0]
    if {$first == 0} {
        fail "$name: no fundamental in lp"
    }
    set distortion 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set distortion [expr {$distortion + $amplitude ** 2}]
    }
    if {$distortion == 0} {
        fail "$name: no harmonic power in lp"
    }
    return [list thd_db [expr {10.0 * log10($distortion / $first ** 2)}] \
        gain_db [expr {20.0 * log10($first / $source)}]]
}

proc meas::bench_thd {directory} {
    variable thd_fundamental
    variable thd_harmonics
    variable thd_gain_limit_db

    set table [read_table [file join $directory thd.dat]]
    set name [dict get $table name]
    set times [scale $table 3]
    lassign [columns $table lp vin] lp vin
    check_operating_point $table

    set figures [record_thd $name $times $lp $vin $thd_fundamental $thd_harmonics]
    set gain [dict get $figures gain_db]
    if {abs($gain) > $thd_gain_limit_db} {
        fail [format "%s: low-pass gain at %.6g Hz is %.3f dB, not within %.1f dB of 0" \
            $name $thd_fundamental $gain $thd_gain_limit_db]
    }
    return $figures
}

# Time-weighted mean by the trapezoidal rule
proc meas::time_average {times values} {
    set area 0.0
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        set width [expr {[lindex $times $index+1] - [lindex $times $index]}]
        set area [expr {$area + $width * ([lindex $values $index] + [lindex $values $index+1]) / 2.0}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

proc meas::bench_power {directory} {
    set table [read_table [file join $directory power.dat]]
    set times [scale $table 2]
    lassign [columns $table vdd idd] vdd idd
    check_operating_point $table

    set power {}
    foreach voltage $vdd current $idd {
        lappend power [expr {$voltage * $current}]
    }
    return [list p_mw [expr {[time_average $times $power] * 1e3}]]
}

proc meas::bench_pd {directory} {
    set table [read_table [file join $directory pd.dat]]
    set name [dict get $table name]
    set times [scale $table 2]
    lassign [columns $table pd idd] pd idd

    set half [expr {[tcl::mathfunc::max {*}$pd] / 2.0}]
    if {$half <= 0} {
        fail "$name: pd is never high"
    }
    set row 0
    foreach value $pd {
        incr row
        if {$value <= $half} {
            fail "$name: pd is low at row $row"
        }
    }
    return [list i_pd_ua [expr {[time_average $times $idd] * 1e6}]]
}

# Time at which pd first falls through half of its maximum
proc meas::release_time {times pd name} {
    set half [expr {[tcl::mathfunc::max {*}$pd] / 2.0}]
    if {$half <= 0} {
        fail "$name: pd is never high"
    }
    for {set index 0} {$index < [llength $pd] - 1} {incr index} {
        set p0 [lindex $pd $index]
        set p1 [lindex $pd $index+1]
        if {$p0 >= $half && $p1 < $half} {
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            return [expr {$t0 + ($half - $p0) / ($p1 - $p0) * ($t1 - $t0)}]
        }
    }
    fail "$name: power-down is never released"
}

# Last time the waveform is outside final value +/- band, interpolated
# between samples, and the time of the last sample outside. Empty if the
# waveform never leaves the band.
proc meas::last_outside {times values band} {
    set final [lindex $values end]
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        set deviation [expr {[lindex $values $index] - $final}]
        if {abs($deviation) > $band} {
            break
        }
    }
    if {$index < 0} {
        return {}
    }
    set next [expr {[lindex $values $index+1] - $final}]
    set level [expr {$deviation > 0 ? $band : -$band}]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    return [list [expr {$t0 + ($level - $deviation) / ($next - $deviation) * ($t1 - $t0)}] $t0]
}

proc meas::bench_wake {directory} {
    variable settle_band
    variable settled_part
    variable wake_gain_tolerance

    set table [read_table [file join $directory wake.dat]]
    set name [dict get $table name]
    set times [scale $table 3]
    set outputs {lp bp hp lpp lpn bpp bpn hpp hpn}
    lassign [columns $table pd vin {*}$outputs] pd vin lp
    check_operating_point $table [list [expr {[llength $times] - 1}]]

    set vin_final [lindex $vin end]
    set lp_final [lindex $lp end]
    if {$vin_final == 0 || abs($lp_final - $vin_final) > $wake_gain_tolerance * abs($vin_final)} {
        fail [format "%s: final lp %.4g V is not within %.0f %% of final vin %.4g V" \
            $name $lp_final [expr {$wake_gain_tolerance * 100}] $vin_final]
    }
    set release [release_time $times $pd $name]

    set band [expr {$settle_band * abs($lp_final)}]
    set settled_from [expr {[lindex $times end] - $settled_part * ([lindex $times end] - [lindex $times 0])}]
    set latest {}
    foreach output $outputs {
        set outside [last_outside $times [column $table $output] $band]
        if {$outside eq ""} {
            continue
        }
        lassign $outside crossing sample
        if {$sample >= $settled_from} {
            fail "$name: $output is not settled in the last [expr {round($settled_part * 100)}] % of the record"
        }
        if {$latest eq "" || $crossing > $latest} {
            set latest $crossing
        }
    }
    if {$latest eq "" || $latest <= $release} {
        fail "$name: outputs never leave their band after the release"
    }
    return [list t_settle_us [expr {($latest - $release) * 1e6}]]
}

# Start row and end time of the input kick: the last row before vin first
# leaves its first value by 1 % of the kick, and the time at which it last
# falls back through the middle of its DC value and its peak
proc meas::kick_edges {times vin name} {
    variable kick_minimum

    set base [lindex $vin 0]
    set peak [tcl::mathfunc::max {*}$vin]
    if {$peak - $base < $kick_minimum} {
        fail [format "%s: vin rises %.4g V above its first value, less than a kick" $name [expr {$peak - $base}]]
    }
    set middle [expr {($base + $peak) / 2.0}]
    set rise [expr {$base + 0.01 * ($peak - $base)}]
    set start {}
    set end {}
    for {set index 0} {$index < [llength $vin] - 1} {incr index} {
        set v0 [lindex $vin $index]
        set v1 [lindex $vin $index+1]
        if {$start eq "" && $v1 > $rise} {
            set start $index
        }
        if {$v0 >= $middle && $v1 < $middle} {
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set end [expr {$t0 + ($middle - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    if {$start eq "" || $end eq ""} {
        fail "$name: the kick does not both start and end inside the record"
    }
    return [list $start $end]
}

# Peak-to-peak of the values from late_from to the end of the record
proc meas::late_swing {times values late_from} {
    set late {}
    foreach time $times value $values {
        if {$time >= $late_from} {
            lappend late $value
        }
    }
    return [expr {[tcl::mathfunc::max {*}$late] - [tcl::mathfunc::min {*}$late]}]
}

proc meas::bench_kick {directory} {
    variable settle_band
    variable wake_gain_tolerance
    variable late_window

    set table [read_table [file join $directory kick.dat]]
    set name [dict get $table name]
    set times [scale $table 3]
    set outputs {lp bp hp lpp lpn bpp bpn hpp hpn}
    lassign [columns $table vin {*}$outputs] vin lp
    lassign [kick_edges $times $vin $name] before end

    # the filter must be alive and settled on its DC input before the kick
    check_operating_point $table [list $before]
    set vin_dc [lindex $vin 0]
    set lp_dc [lindex $lp $before]
    if {$vin_dc == 0 || abs($lp_dc - $vin_dc) > $wake_gain_tolerance * abs($vin_dc)} {
        fail [format "%s: lp %.4g V before the kick is not within %.0f %% of vin %.4g V" \
            $name $lp_dc [expr {$wake_gain_tolerance * 100}] $vin_dc]
    }

    set stop [lindex $times end]
    if {$stop - $end < 2.0 * $late_window} {
        fail [format "%s: record ends %.3g us after the kick, shorter than twice the late window" \
            $name [expr {($stop - $end) * 1e6}]]
    }
    set first [bracket $times $end]
    set late_from [expr {$stop - $late_window}]
    set band [expr {$settle_band * abs($lp_dc)}]
    set latest {}
    set swing 0.0
    foreach output $outputs {
        set values [column $table $output]
        set outside [last_outside [lrange $times $first end] [lrange $values $first end] $band]
        if {$outside ne ""} {
            set crossing [lindex $outside 0]
            if {$latest eq "" || $crossing > $latest} {
                set latest $crossing
            }
        }
        set swing [expr {max($swing, [late_swing $times $values $late_from])}]
    }
    if {$latest eq ""} {
        fail "$name: outputs never leave their band after the kick"
    }
    return [list t_recover_us [expr {max(0.0, $latest - $end) * 1e6}] late_swing_mv [expr {$swing * 1e3}]]
}

# RING-DOWN

# Largest peak-to-peak swing of any output in the late window after a small
# differential step with no DC input. The common mode is not checked here,
# because the cmloop bench holds it to its own row and a stable pair must
# ring down wherever it sits.
proc meas::bench_ring {directory} {
    variable ring_step_range
    variable late_window

    set table [read_table [file join $directory kick.dat]]
    set name [dict get $table name]
    set times [scale $table 3]
    set outputs {lp bp hp lpp lpn bpp bpn hpp hpn}
    set vin [lindex [columns $table vin {*}$outputs] 0]

    set base [lindex $vin 0]
    set step [expr {[lindex $vin end] - $base}]
    lassign $ring_step_range smallest largest
    if {$step < $smallest || $step > $largest} {
        fail [format "%s: vin steps by %.4g V, outside %g to %g V" $name $step $smallest $largest]
    }
    set middle [expr {$base + $step / 2.0}]
    set edge 0
    while {[lindex $vin $edge] <= $middle} {
        incr edge
    }
    if {![check_tails $table [list [expr {$edge - 1}]]]} {
        fail "$name: no tail drop to show that the filter is on"
    }

    set stop [lindex $times end]
    if {$stop - [lindex $times $edge] < 2.0 * $late_window} {
        fail [format "%s: record ends %.3g us after the step, shorter than twice the late window" \
            $name [expr {($stop - [lindex $times $edge]) * 1e6}]]
    }
    set late_from [expr {$stop - $late_window}]
    set swing 0.0
    foreach output $outputs {
        set swing [expr {max($swing, [late_swing $times [column $table $output] $late_from])}]
    }
    return [list late_swing_mv [expr {$swing * 1e3}]]
}

# KICK RECORD

# Figures of one kick run from what post.tcl printed. An empty dict means the
# bench printed no figure; a partial or garbled set is an error.
proc meas::kick_figures {text} {
    variable number_pattern

    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni {t_recover_us late_swing_mv}} {
            fail "unknown figure $name"
        }
        if {[dict exists $figures $name]} {
            fail "$name printed twice"
        }
        if {![regexp $number_pattern $value] || $value < 0} {
            fail "$name '$value' is not a number of at least 0"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 1} {
        fail "[dict keys $figures] printed alone"
    }
    return $figures
}

# A late swing above its limit is a cycle even when the recovery time is met,
# and it outranks a slow recovery.
proc meas::kick_verdict {figures recovery_limit swing_limit} {
    if {![dict size $figures]} {
        return "no figure"
    }
    if {[dict get $figures late_swing_mv] > $swing_limit} {
        return cycle
    }
    if {[dict get $figures t_recover_us] > $recovery_limit} {
        return slow
    }
    return recovers
}

# CODES

proc meas::bench_codes {directory} {
    variable codes

    set table [read_table [file join $directory codes.dat]]
    set name [dict get $table name]
    set code [column $table code]
    set iout [column $table iout]
    if {[llength $code] != $codes} {
        fail "$name: [llength $code] codes, not $codes"
    }
    set index 0
    foreach value $code {
        if {abs($value - $index) > 1e-6} {
            fail "$name: row [expr {$index + 1}] holds code $value, not $index"
        }
        incr index
    }

    set lsb [expr {([lindex $iout end] - [lindex $iout 0]) / ($codes - 1.0)}]
    if {$lsb <= 0} {
        fail "$name: full-scale step is not positive"
    }
    set smallest {}
    set steps_down 0
    for {set index 1} {$index < $codes} {incr index} {
        set step [expr {([lindex $iout $index] - [lindex $iout $index-1]) / $lsb}]
        if {$step <= 0} {
            incr steps_down
        }
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
    }
    return [list min_step_lsb $smallest code_steps_down $steps_down]
}

# COMMAND

proc meas::benches {} {
    return {resp carry sweep thd noise cmloop wake kick ring power pd codes}
}

# Figures of one bench run, as {figures failures}. A failure that voids the
# whole bench is raised as an error instead.
proc meas::run {bench directory} {
    variable largest

    if {$bench ni [benches]} {
        fail "unknown bench $bench; expected one of [join [benches] {, }]"
    }
    if {![file isdirectory $directory]} {
        fail "$directory is not a folder"
    }
    set result [bench_$bench $directory]
    if {$bench eq "cmloop"} {
        lassign $result figures failures
    } else {
        set figures $result
        set failures {}
    }

    set checked {}
    foreach {figure value} $figures {
        if {[catch {expr {abs($value) <= $largest}} finite] || !$finite} {
            fail "$figure is not a finite number"
        }
        lappend checked $figure $value
    }
    if {![llength $checked]} {
        fail [join $failures {; }]
    }
    return [list $checked $failures]
}

proc meas::format_value {value} {
    if {[string is wideinteger -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

proc meas::one_line {message} {
    return [regsub -all {\s*\n\s*} [string trim $message] { }]
}

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] records.tcl]
