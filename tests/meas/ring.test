# RING-DOWN

# Writes kick.dat as the ring rows run it: vin is 0 V, then steps by
# amplitude at 2 us (10 ns edge) and stays there. Each output settles to its
# share of the step, and a 1 MHz sine rides on bp or hp with the given
# amplitude (V), growing or decaying with rate (1/us) from the step.
proc write_ring {folder args} {
    set options [dict merge {amplitude 0.01 ring_bp 0.0 ring_hp 0.0 rate 0.0 tail 0.2 stop 18.5e-6 \
        start 2e-6 step 10e-9} $args]
    dict with options {}
    set rows {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        set ramp [expr {min(1.0, max(0.0, ($t - $start) / 10e-9))}]
        set vin [expr {$amplitude * $ramp}]
        set x [expr {max(0.0, $t - $start) * 1e6}]
        set after [expr {$t > $start}]
        set cycle [expr {$after * exp($rate * $x) * sin(2.0 * $support::pi * $x)}]
        set lp_out [expr {$vin * (1.0 - exp(-$x))}]
        set bp_out [expr {$ring_bp * $cycle}]
        set hp_out [expr {$ring_hp * $cycle}]
        set drop [expr {$t < $start + 0.1e-6 ? $tail : 0.2}]
        lappend rows [list $t $vin $lp_out $bp_out $hp_out \
            [expr {0.9 + $lp_out / 2}] [expr {0.9 - $lp_out / 2}] \
            [expr {0.9 + $bp_out / 2}] [expr {0.9 - $bp_out / 2}] \
            [expr {0.9 + $hp_out / 2}] [expr {0.9 - $hp_out / 2}] 0.9 $drop 0.2]
    }
    write_rows [file join $folder kick.dat] \
        {time vin lp bp hp lpp lpn bpp bpn hpp hpn vcm tail_lp tail_hp} $rows
}

test ring_late_swing {
    set folder [scratch_folder]
    foreach {case options expected} {
        bp {ring_bp 0.02 ring_hp 0.005} 40.0
        hp {ring_bp 0.005 ring_hp 0.015} 30.0
    } {
        write_ring $folder {*}$options
        set figures [meas::bench_ring $folder]
        expect_relative "late_swing_mv with $case largest" [dict get $figures late_swing_mv] $expected 0.002
    }
}

# A decaying ring leaves little in the late window, a growing one more than it started with
test ring_decay_and_growth {
    set folder [scratch_folder]
    write_ring $folder ring_bp 0.1 rate -1.0
    set figures [meas::bench_ring $folder]
    expect_close "late_swing_mv of a decaying ring" [dict get $figures late_swing_mv] \
        [expr {1e3 * 0.1 * (exp(-12.75) + exp(-13.25))}] 1e-5

    write_ring $folder ring_bp 0.001 rate 0.2
    set figures [meas::bench_ring $folder]
    expect_relative "late_swing_mv of a growing ring" [dict get $figures late_swing_mv] \
        [expr {1e3 * 0.001 * (exp(0.2 * 16.25) + exp(0.2 * 15.75))}] 0.002
}

test ring_command_prints_figures {
    set folder [scratch_folder]
    write_ring $folder ring_hp 0.002
    set figures [post_figures ring $folder]
    expect_equal names [dict keys $figures] {late_swing_mv}
    expect_relative late_swing_mv [dict get $figures late_swing_mv] 4.0 0.002
}

test ring_fails_on_bad_record {
    set folder [scratch_folder]
    set path [file join $folder kick.dat]

    write_ring $folder amplitude 0.8
    expect_post_fails ring $folder "*outside*"

    write_ring $folder amplitude 0.001
    expect_post_fails ring $folder "*outside*"

    write_ring $folder amplitude -0.01
    expect_post_fails ring $folder "*outside*"

    write_ring $folder start -1e-6
    expect_post_fails ring $folder "*steps by 0 V*"

    write_ring $folder tail 0.0
    expect_post_fails ring $folder "*row 201: tail_lp*"

    write_ring $folder stop 9e-6
    expect_post_fails ring $folder "*shorter than twice the late window*"

    write_ring $folder
    corrupt_field $path 0 12 drop_lp
    corrupt_field $path 0 13 drop_hp
    expect_post_fails ring $folder "*no tail drop*"

    write_ring $folder
    corrupt_field $path 0 3 bpx
    expect_post_fails ring $folder "*no column bp*"

    write_ring $folder
    corrupt_field $path 700 2 0.1.2
    expect_post_fails ring $folder "*not a number*"

    file delete $path
    expect_post_fails ring $folder "*kick.dat: missing*"
}
