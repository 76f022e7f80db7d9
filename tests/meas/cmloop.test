# LOOP GAIN

proc complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

proc complex_scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

# Probe readings of a two-port seen across the break, admittances from
# the driven end (NODE_OUT, port 1) and the feeding end (NODE_IN, port 2)
proc tian_readings {y11 y12 y21 y22} {
    set sum [complex_add [complex_add $y11 $y12] [complex_add $y21 $y22]]
    set determinant [complex_add [complex_multiply $y11 $y22] \
        [complex_scale [complex_multiply $y12 $y21] -1]]
    set v1 [complex_divide [complex_scale [complex_add $y11 $y21] -1] $sum]
    set i1 [complex_divide [complex_scale $determinant -1] $sum]
    set v2 [complex_divide {1.0 0.0} $sum]
    set i2 [complex_divide [complex_scale [complex_add $y11 $y12] -1] $sum]
    return [concat $v1 $i1 $v2 $i2]
}

set loop_columns {frequency v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im}

# A transconductor gm = 2 T driving the break, with unit conductance on
# both sides
proc write_loop {path freqs gains} {
    set rows {}
    foreach f $freqs gain $gains {
        lappend rows [list $f {*}[tian_readings {1.0 0.0} [complex_scale $gain 2.0] {0.0 0.0} {1.0 0.0}]]
    }
    write_rows $path $::loop_columns $rows
}

proc pole_loop {gain poles f} {
    set result [list $gain 0.0]
    foreach pole $poles {
        set result [complex_divide $result [list 1.0 [expr {$f / $pole}]]]
    }
    return $result
}

# Phase margin of a loop given as a command prefix taking f, found by
# bisection on the single 0 dB crossing between low and high. The phase
# there must lie between -270 and 90 degrees.
proc exact_margin {loop low high} {
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [{*}$loop $middle] re im
        if {hypot($re, $im) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [{*}$loop $low] re im
    set angle [degrees [expr {atan2($im, $re)}]]
    if {$angle > 90.0} {
        set angle [expr {$angle - 360.0}]
    }
    return [expr {180.0 + $angle}]
}

test loop_two_poles {
    set folder [scratch_folder]
    set freqs [log_grid 10 100e6 50]
    set gains [lmap f $freqs {pole_loop 100.0 {1e3 100e3} $f}]
    write_loop [file join $folder loop.dat] $freqs $gains
    set expected [exact_margin {pole_loop 100.0 {1e3 100e3}} 10 100e6]
    expect_close expected $expected 52.5 0.5
    expect_close margin [meas::loop_margin [file join $folder loop.dat]] $expected 0.1
}

test loop_single_pole_reads_ninety {
    set folder [scratch_folder]
    set freqs [log_grid 10 1e9 20]
    write_loop [file join $folder loop.dat] $freqs [lmap f $freqs {pole_loop 1000.0 {1e3} $f}]
    expect_close margin [meas::loop_margin [file join $folder loop.dat]] \
        [exact_margin {pole_loop 1000.0 {1e3}} 10 1e9] 0.1
}

test loop_three_poles_unstable {
    set folder [scratch_folder]
    set freqs [log_grid 10 100e6 50]
    write_loop [file join $folder loop.dat] $freqs [lmap f $freqs {pole_loop 1000.0 {1e3 30e3 60e3} $f}]
    set expected [exact_margin {pole_loop 1000.0 {1e3 30e3 60e3}} 10 100e6]
    expect_close expected [expr {$expected < -10}] 1 0
    expect_close margin [meas::loop_margin [file join $folder loop.dat]] $expected 0.3
}

test loop_positive_feedback_reads_no_margin {
    set folder [scratch_folder]
    set freqs [log_grid 10 100e6 50]
    write_loop [file join $folder loop.dat] $freqs [lmap f $freqs {pole_loop -100.0 {1e3} $f}]
    expect_close margin [meas::loop_margin [file join $folder loop.dat]] -89.4 0.5
}

# Bilateral break: feedthrough conductance gf across it, gm from NODE_IN to
# NODE_OUT, go and gi to ground. The return ratio of gm is gm/(go + gi).
test loop_bilateral_break {
    set folder [scratch_folder]
    set freqs [log_grid 10 100e6 50]
    set rows {}
    set go 2e-4
    set gi 5e-5
    set gf 1e-4
    foreach f $freqs {
        set gm [complex_scale [pole_loop 100.0 {1e3 100e3} $f] [expr {$go + $gi}]]
        lappend rows [list $f {*}[tian_readings [list [expr {$go + $gf}] 0.0] \
            [complex_add $gm [list [expr {-$gf}] 0.0]] [list [expr {-$gf}] 0.0] \
            [list [expr {$gi + $gf}] 0.0]]]
    }
    write_rows [file join $folder loop.dat] $::loop_columns $rows
    expect_close margin [meas::loop_margin [file join $folder loop.dat]] \
        [exact_margin {pole_loop 100.0 {1e3 100e3}} 10 100e6] 0.1
}

# Piecewise-linear magnitude (dB) and phase (degrees) over the grid index,
# with breaks on grid points, so that the expected margins are exact
proc piecewise {points x} {
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} {
            break
        }
        if {$x >= $x0 && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "index $x outside the points"
}

proc piecewise_pairs {points} {
    set pairs {}
    foreach {x y} $points {
        lappend pairs [list $x $y]
    }
    return $pairs
}

proc crossing_margins {magnitude phase} {
    set margins {}
    set pairs [piecewise_pairs $magnitude]
    foreach left [lrange $pairs 0 end-1] right [lrange $pairs 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        if {($y0 >= 0) != ($y1 >= 0)} {
            set x [expr {$x0 + (0.0 - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
            lappend margins [expr {180.0 + [piecewise $phase $x]}]
        }
    }
    return $margins
}

proc write_piecewise_loop {path magnitude phase} {
    set freqs [log_grid 100 10e6 20]
    set gains {}
    set index 0
    foreach f $freqs {
        set size [expr {pow(10.0, [piecewise $magnitude $index] / 20.0)}]
        set angle [expr {[piecewise $phase $index] * $support::pi / 180.0}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
        incr index
    }
    write_loop $path $freqs $gains
}

test loop_smallest_of_three_crossings {
    set folder [scratch_folder]
    set path [file join $folder loop.dat]
    set magnitude {0 40 40 -10 50 8 70 -30 100 -60}
    foreach phase {
        {0 -5 30 -110 45 -160 60 -120 100 -200}
        {0 -5 30 -150 45 -100 60 -100 100 -200}
        {0 -5 30 -100 45 -100 60 -150 100 -200}
        {0 -5 30 -100 45 -220 60 -100 100 -200}
    } {
        set margins [crossing_margins $magnitude $phase]
        expect_equal crossings [llength $margins] 3
        write_piecewise_loop $path $magnitude $phase
        expect_close "margin for $phase" [meas::loop_margin $path] \
            [tcl::mathfunc::min {*}$margins] 0.01
    }
}

test loop_fails_without_crossing {
    set folder [scratch_folder]
    set path [file join $folder loop.dat]
    set freqs [log_grid 10 100e6 50]
    write_loop $path $freqs [lmap f $freqs {pole_loop 0.5 {1e3} $f}]
    expect_error "*below 1 at the lowest frequency*" {meas::loop_margin $path}
    write_loop $path $freqs [lmap f $freqs {pole_loop 1e9 {1e3} $f}]
    expect_error "*never reaches 0 dB*" {meas::loop_margin $path}
}

set loop_poles {
    hp {1e3 100e3} bp {1e3 300e3} lp {1e3 30e3}
    gm1_out_f0 {1e3 3e6} gm1_dump_f0 {1e3 1.5e6} gm4_out_f0 {1e3 1e6}
    gm4_dump_f0 {1e3 700e3} gm5_out_f0 {1e3 550e3} gm5_dump_f0 {1e3 450e3}
    gm1_out_f255 {1e3 370e3} gm1_dump_f255 {1e3 310e3} gm4_out_f255 {1e3 260e3}
    gm4_dump_f255 {1e3 220e3} gm5_out_f255 {1e3 190e3} gm5_dump_f255 {1e3 160e3}
}

set booster_loops {
    gm1_out_f0 gm1_dump_f0 gm4_out_f0 gm4_dump_f0 gm5_out_f0 gm5_dump_f0
    gm1_out_f255 gm1_dump_f255 gm4_out_f255 gm4_dump_f255 gm5_out_f255 gm5_dump_f255
}

proc write_loops {folder {poles {}}} {
    write_op $folder
    foreach code {0 255} {
        file copy -force [file join $folder op.dat] [file join $folder op_f$code.dat]
    }
    set freqs [log_grid 10 100e6 20]
    foreach {loop pair} [dict merge $::loop_poles $poles] {
        write_loop [file join $folder loop_$loop.dat] $freqs [lmap f $freqs {pole_loop 100.0 $pair $f}]
    }
}

proc expected_margin {pair} {
    return [exact_margin [list pole_loop 100.0 $pair] 10 100e6]
}

test cmloop_prints_every_margin {
    set folder [scratch_folder]
    write_loops $folder
    set figures [post_figures cmloop $folder]
    set loops [list hp bp lp {*}$::booster_loops]
    expect_equal names [dict keys $figures] \
        [list cm_offset_mv {*}[lmap loop $loops {string cat pm_ $loop _deg}] pm_bus_deg]
    expect_close cm_offset [dict get $figures cm_offset_mv] 0.0 1e-9
    foreach loop $loops {
        expect_close pm_$loop [dict get $figures pm_${loop}_deg] \
            [expected_margin [dict get $::loop_poles $loop]] 0.3
    }
    set worst [expected_margin {1e3 160e3}]
    expect_close "worst booster" [expr {$worst < [expected_margin {1e3 190e3}] - 3}] 1 0
    expect_close pm_bus [dict get $figures pm_bus_deg] $worst 0.3
}

# Two unequal boosters below all others, swapped between an output bus at
# F = 255 and a dump bus at F = 0, then between Gm1 and Gm5
test cmloop_bus_takes_the_worst_booster {
    set worst [expected_margin {1e3 60e3}]
    set next [expected_margin {1e3 100e3}]
    expect_close "margins apart" [expr {$next - $worst > 3}] 1 0
    foreach pair {
        {gm4_out_f255 gm4_dump_f0} {gm4_dump_f0 gm4_out_f255}
        {gm1_out_f0 gm5_dump_f255} {gm5_dump_f255 gm1_out_f0}
    } {
        lassign $pair low high
        set folder [scratch_folder]
        write_loops $folder [list $low {1e3 60e3} $high {1e3 100e3}]
        set figures [post_figures cmloop $folder]
        expect_close "pm_bus for $pair" [dict get $figures pm_bus_deg] $worst 0.3
        expect_close "pm_$high" [dict get $figures pm_${high}_deg] $next 0.3
    }
}

test cmloop_missing_loop_loses_only_its_figure {
    set folder [scratch_folder]
    write_loops $folder
    file delete [file join $folder loop_gm5_out_f255.dat]
    corrupt_field [file join $folder loop_bp.dat] 12 3 nan
    set result [run_post cmloop $folder]
    expect_equal code [dict get $result code] 0
    set names [lmap line [split [dict get $result out] \n] {lindex $line 0}]
    set boosters [lsearch -all -inline -not -exact $::booster_loops gm5_out_f255]
    expect_equal names $names \
        [list cm_offset_mv pm_hp_deg pm_lp_deg {*}[lmap loop $boosters {string cat pm_ $loop _deg}]]
    set reasons [split [dict get $result err] \n]
    expect_equal reasons [llength $reasons] 3
    if {![string match "*pm_bp_deg*not a number*" [lindex $reasons 0]]
            || ![string match "*pm_gm5_out_f255_deg*loop_gm5_out_f255.dat: missing*" [lindex $reasons 1]]
            || ![string match "*pm_bus_deg*11 of the 12*" [lindex $reasons 2]]} {
        error "reasons '$reasons'"
    }
}

# A bad operating point at one code withholds that code's six boosters and
# the bus figure, and leaves the other code's figures
test cmloop_code_operating_point_withholds_its_boosters {
    foreach {code other} {0 255 255 0} {
        set folder [scratch_folder]
        write_loops $folder
        write_op $folder {hpn 0.7}
        file rename -force [file join $folder op.dat] [file join $folder op_f$code.dat]
        write_op $folder
        set result [run_post cmloop $folder]
        expect_equal code [dict get $result code] 0
        set names [lmap line [split [dict get $result out] \n] {lindex $line 0}]
        set kept [lsearch -all -inline $::booster_loops *_f$other]
        expect_equal "names at F = $code" $names \
            [list cm_offset_mv pm_hp_deg pm_bp_deg pm_lp_deg {*}[lmap loop $kept {string cat pm_ $loop _deg}]]
        set reasons [split [dict get $result err] \n]
        if {[llength $reasons] != 2
                || ![string match "*F = $code withheld*common mode*" [lindex $reasons 0]]
                || ![string match "*pm_bus_deg*6 of the 12*" [lindex $reasons 1]]} {
            error "reasons '$reasons'"
        }
    }

    set folder [scratch_folder]
    write_loops $folder
    file delete [file join $folder op_f255.dat]
    set result [run_post cmloop $folder]
    if {[string match "*pm_gm1_out_f255_deg*" [dict get $result out]]
            || ![string match "*F = 255 withheld*op_f255.dat: missing*" [dict get $result err]]} {
        error "out '[dict get $result out]', reasons '[dict get $result err]'"
    }

    set folder [scratch_folder]
    write_loops $folder
    corrupt_field [file join $folder op_f0.dat] 1 4 x
    set result [run_post cmloop $folder]
    if {[string match "*pm_gm1_out_f0_deg*" [dict get $result out]]
            || ![string match "*F = 0 withheld*not a number*" [dict get $result err]]} {
        error "out '[dict get $result out]', reasons '[dict get $result err]'"
    }
}

test cmloop_fails_on_bad_input {
    set folder [scratch_folder]
    foreach loop [dict keys $::loop_poles] {
        write_text [file join $folder loop_$loop.dat] ""
    }
    write_op $folder
    foreach code {0 255} {
        file copy [file join $folder op.dat] [file join $folder op_f$code.dat]
    }
    set result [run_post cmloop $folder]
    expect_equal "empty loops print the offset alone" [dict get $result out] "cm_offset_mv = 0"
    if {![string match "*pm_hp_deg*empty*" [dict get $result err]]
            || ![string match "*pm_gm4_dump_f0_deg*empty*" [dict get $result err]]} {
        error "reasons '[dict get $result err]'"
    }

    set folder [scratch_folder]
    write_loops $folder
    file delete [file join $folder op.dat]
    expect_post_fails cmloop $folder "*op.dat: missing*"

    set folder [scratch_folder]
    write_loops $folder
    corrupt_field [file join $folder op.dat] 1 2 x
    expect_post_fails cmloop $folder "*not a number*"
}

# A common mode off vcm withholds the margins but prints the offset, the
# worst pair in either place
test cmloop_offset_withholds_margins {
    foreach {overrides worst} {{hpn 0.7} 95.0 {lpp 0.55 hpn 0.66} 165.0 {lpp 0.8 hpn 0.6} 145.0} {
        set folder [scratch_folder]
        write_loops $folder
        write_op $folder $overrides
        set result [run_post cmloop $folder]
        expect_equal code [dict get $result code] 0
        set figures [dict create {*}[string map {= {}} [dict get $result out]]]
        expect_equal names [dict keys $figures] cm_offset_mv
        expect_close "cm_offset $overrides" [dict get $figures cm_offset_mv] $worst 1e-6
        if {![string match "*margins withheld*common mode*" [dict get $result err]]} {
            error "reasons '[dict get $result err]'"
        }
    }
}

# The deck's loop: gm1 r1 = 10 with its pole at 1 kHz, then gm2 into
# ro || ri = 10 kohm with c2 + cx = 159.15 pF, which puts the second pole
# at 100 kHz
proc deck_loop {f} {
    set first [complex_divide {10.0 0.0} [list 1.0 [expr {$f / 1e3}]]]
    set load [complex_divide {1.0 0.0} [list [expr {1 / 20e3 + 1 / 20e3}] \
        [expr {2.0 * $support::pi * $f * (100e-12 + 59.15494e-12)}]]]
    return [complex_multiply $first [complex_scale $load 1e-3]]
}

test tian_probe_in_ngspice {
    set folder [scratch_folder]
    set deck [file join $::root tests cases meas tian_loop.sp]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    set path [file join $folder loop_lp.dat]
    set table [meas::read_table $path]
    lassign [lindex [meas::tian_gain $table] 0] re im
    expect_relative "loop gain at 10 Hz" [expr {hypot($re, $im)}] 100.0 0.005
    expect_close "loop phase at 10 Hz" [degrees [expr {atan2($im, $re)}]] -0.58 0.05
    set expected [exact_margin deck_loop 10 100e6]
    expect_close expected $expected 52.5 0.5
    expect_close margin [meas::loop_margin $path] $expected 1.0
}

test cmloop_reload_must_match {
    foreach shift {0.002 -0.002} {
        set folder [scratch_folder]
        write_loops $folder
        edit_column [file join $folder warm_op.dat] bpp [list apply {{shift row value} {expr {$value + $shift}}} $shift]
        expect_post_fails cmloop $folder "*warm_op.dat: bpp is*after the reload*"
    }

    set folder [scratch_folder]
    write_loops $folder
    file delete [file join $folder warm_op.dat]
    expect_post_fails cmloop $folder "*warm_op.dat: missing*"
}

test cmloop_warm_start_counts {
    set folder [scratch_folder]
    write_loops $folder
    write_warm_left $folder 0 66
    expect_post_fails cmloop $folder "*left out 0 ladder nodes, 160 expected*"

    set folder [scratch_folder]
    write_loops $folder
    write_warm_left $folder 160 0
    expect_post_fails cmloop $folder "*left out 0 code bits, 66 expected*"

    set folder [scratch_folder]
    write_loops $folder
    file delete [file join $folder warm_left.dat]
    expect_post_fails cmloop $folder "*warm_left.dat: missing*"
}
