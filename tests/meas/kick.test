# OVERLOAD RECOVERY

# Writes kick.dat: vin is 0.1 V with a 0.8 V kick from 2 us to 2.51 us (10 ns
# edges), which ends at 2.515 us on its middle level. From the end of the
# kick each output deviation decays exponentially (time constants in us),
# and a sine of amplitude swing_lp or swing_hp (V, 1 MHz) rides on lp or hp.
# A cycle that lasts to the end puts the recovery within its last period.
# Options also set the DC gain of lp, the common-mode deviation of the
# single-ended band-pass outputs, the offset of the common mode, the
# tail drop before the kick and the time step.
proc write_kick {folder args} {
    set options [dict merge {ratio 1.02 tau_lp 0.5 tau_bp 0.8 tau_hp 1.2 lp 0.3 bp 0.2 hp 0.1 \
        cm_bp 0.0 swing_lp 0.0 swing_hp 0.0 offset 0.0 tail 0.2 amplitude 0.8 stop 20e-6 step 10e-9} $args]
    dict with options {}
    set end 2.515e-6
    set final [expr {0.1 * $ratio}]
    set rows {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        set ramp_up [expr {min(1.0, max(0.0, ($t - 2e-6) / 10e-9))}]
        set ramp_down [expr {min(1.0, max(0.0, ($t - 2.51e-6) / 10e-9))}]
        set vin [expr {0.1 + $amplitude * ($ramp_up - $ramp_down)}]
        set x [expr {max(0.0, $t - $end) * 1e6}]
        set after [expr {$t > $end}]
        set cycle [expr {$after * sin(2.0 * $support::pi * 1e6 * ($t - $end))}]
        set lp_out [expr {$final + $after * $lp * exp(-$x / $tau_lp) + $swing_lp * $cycle}]
        set bp_decay [expr {$after * exp(-$x / $tau_bp)}]
        set bp_out [expr {$bp * $bp_decay}]
        set hp_out [expr {$after * $hp * exp(-$x / $tau_hp) + $swing_hp * $cycle}]
        set bp_cm [expr {0.9 + $cm_bp * $bp_decay}]
        set common [expr {0.9 + ($t < 2.1e-6 ? $offset : 0.0)}]
        set drop [expr {$t < 2.1e-6 ? $tail : 0.2}]
        lappend rows [list $t $vin $lp_out $bp_out $hp_out \
            [expr {$common + $lp_out / 2}] [expr {$common - $lp_out / 2}] \
            [expr {$bp_cm + $bp_out / 2}] [expr {$bp_cm - $bp_out / 2}] \
            [expr {$common + $hp_out / 2}] [expr {$common - $hp_out / 2}] 0.9 $drop 0.2]
    }
    write_rows [file join $folder kick.dat] \
        {time vin lp bp hp lpp lpn bpp bpn hpp hpn vcm tail_lp tail_hp} $rows
}

# Recovery time (us) of a deviation that starts at size and decays with tau
proc recovery {size tau band} {
    return [expr {$tau * log(abs($size) / $band)}]
}

test kick_slowest_output {
    set folder [scratch_folder]
    set band [expr {0.01 * 0.102}]
    foreach {case options expected} [list \
        hp {} [recovery 0.1 1.2 $band] \
        lp {tau_lp 1.5} [recovery 0.3 1.5 $band] \
        bp {tau_bp 1.4} [recovery 0.2 1.4 $band] \
        bpn {tau_bp 1.3 cm_bp 0.1} [recovery 0.2 1.3 $band]] {
        write_kick $folder {*}$options
        set figures [meas::bench_kick $folder]
        expect_relative "t_recover_us with $case slowest" [dict get $figures t_recover_us] $expected 0.005
        expect_close "late_swing_mv with $case slowest" [dict get $figures late_swing_mv] 0.0 0.05
    }
}

test kick_late_swing {
    set folder [scratch_folder]
    foreach {case options expected} {
        lp {swing_lp 0.02 swing_hp 0.005} 40.0
        hp {swing_lp 0.005 swing_hp 0.015} 30.0
    } {
        write_kick $folder {*}$options
        set figures [meas::bench_kick $folder]
        expect_relative "late_swing_mv with $case largest" [dict get $figures late_swing_mv] $expected 0.002
        expect_close "t_recover_us with a cycle on $case" [dict get $figures t_recover_us] 17.0 0.5
    }
}

# With rows inside the edge, the DC level and the operating point must still be
# read before the edge starts, not halfway up it
test kick_fine_edge {
    set folder [scratch_folder]
    write_kick $folder step 1e-9 tau_hp 2.0
    set figures [meas::bench_kick $folder]
    expect_relative t_recover_us [dict get $figures t_recover_us] [recovery 0.1 2.0 [expr {0.01 * 0.102}]] 0.005

    write_kick $folder step 1e-9 offset 0.06
    expect_post_fails kick $folder "*row 2001: hp common mode*"
}

test kick_command_prints_figures {
    set folder [scratch_folder]
    write_kick $folder
    set figures [post_figures kick $folder]
    expect_equal names [dict keys $figures] {t_recover_us late_swing_mv}
    expect_relative t_recover_us [dict get $figures t_recover_us] [recovery 0.1 1.2 [expr {0.01 * 0.102}]] 0.005
}

test kick_fails_on_bad_record {
    set folder [scratch_folder]
    set path [file join $folder kick.dat]

    write_kick $folder amplitude 0.3
    expect_post_fails kick $folder "*less than a kick*"

    write_kick $folder ratio 1.15
    expect_post_fails kick $folder "*before the kick*"

    write_kick $folder ratio -1.0
    expect_post_fails kick $folder "*before the kick*"

    write_kick $folder offset 0.06
    expect_post_fails kick $folder "*row 201: hp common mode*"

    write_kick $folder tail 0.0
    expect_post_fails kick $folder "*row 201: tail_lp*"

    write_kick $folder stop 10e-6
    expect_post_fails kick $folder "*shorter than twice the late window*"

    write_kick $folder stop 2.4e-6
    expect_post_fails kick $folder "*does not both start and end*"

    write_kick $folder lp 0.0 bp 0.0 hp 0.0
    expect_post_fails kick $folder "*never leave their band*"

    write_kick $folder
    corrupt_field $path 0 3 bpx
    expect_post_fails kick $folder "*no column bp*"

    write_kick $folder
    corrupt_field $path 700 2 0.1.2
    expect_post_fails kick $folder "*not a number*"

    file delete $path
    expect_post_fails kick $folder "*kick.dat: missing*"
}
