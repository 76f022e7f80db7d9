# WAKE-UP

# Writes wake.dat: pd falls from 1.8 V at 1 us over 10 ns, then every output
# approaches its final value exponentially. While pd is high every output
# and tail drop sits at 0 V. Options set the final lp over vin, the time
# constants (us), the starting deviations of bp and hp, and the common-mode
# deviation of the single-ended low-pass and band-pass outputs.
proc write_wake {folder args} {
    set options [dict merge {vin 0.05 ratio 1.02 tau_lp 0.5 tau_bp 0.8 tau_hp 1.2 \
        bp 0.04 hp 0.03 cm_lp 0.0 cm_bp 0.0 offset 0.0 pd_low 0.0 stop 15e-6} $args]
    dict with options {}
    set release 1.005e-6
    set final [expr {$vin * $ratio}]
    set rows {}
    for {set index 0} {$index * 10e-9 <= $stop + 1e-15} {incr index} {
        set t [expr {$index * 10e-9}]
        set pd [expr {$t <= 1e-6 ? 1.8 : max($pd_low, 1.8 - 1.8 * ($t - 1e-6) / 10e-9)}]
        if {$t <= $release} {
            lappend rows [list $t $pd $vin 0 0 0 0 0 0 0 0 0 0.9 0 0]
            continue
        }
        set x [expr {($t - $release) * 1e6}]
        set lp_decay [expr {exp(-$x / $tau_lp)}]
        set bp_decay [expr {exp(-$x / $tau_bp)}]
        set lp_out [expr {$final * (1.0 - $lp_decay)}]
        set bp_out [expr {$bp * $bp_decay}]
        set hp_out [expr {$hp * exp(-$x / $tau_hp)}]
        set lp_cm [expr {0.9 + $offset + $cm_lp * $lp_decay}]
        set bp_cm [expr {0.9 + $cm_bp * $bp_decay}]
        lappend rows [list $t $pd $vin $lp_out $bp_out $hp_out \
            [expr {$lp_cm + $lp_out / 2}] [expr {$lp_cm - $lp_out / 2}] \
            [expr {$bp_cm + $bp_out / 2}] [expr {$bp_cm - $bp_out / 2}] \
            [expr {0.9 + $hp_out / 2}] [expr {0.9 - $hp_out / 2}] 0.9 0.2 0.2]
    }
    write_rows [file join $folder wake.dat] \
        {time pd vin lp bp hp lpp lpn bpp bpn hpp hpn vcm tail_lp tail_hp} $rows
}

# Settling time (us) of a deviation that starts at size and decays with tau
proc settle {size tau band} {
    return [expr {$tau * log(abs($size) / $band)}]
}

test wake_slowest_output {
    set folder [scratch_folder]
    set band [expr {0.01 * 0.05 * 1.02}]
    set lp [expr {0.05 * 1.02}]
    foreach {case options expected} [list \
        hp {} [settle 0.03 1.2 $band] \
        bp {tau_bp 1.5} [settle 0.04 1.5 $band] \
        bpp {tau_bp 1.3 cm_bp 0.05} [settle 0.07 1.3 $band] \
        lpn {tau_lp 1.0 cm_lp 0.06} [settle [expr {$lp / 2 + 0.06}] 1.0 $band] \
        lp {tau_lp 1.2 hp 0.01} [settle $lp 1.2 $band]] {
        write_wake $folder {*}$options
        expect_relative "t_settle_us with $case slowest" \
            [dict get [meas::bench_wake $folder] t_settle_us] $expected 0.005
    }
}

test wake_command_prints_figure {
    set folder [scratch_folder]
    write_wake $folder
    set figures [post_figures wake $folder]
    expect_equal names [dict keys $figures] t_settle_us
    expect_relative t_settle_us [dict get $figures t_settle_us] [settle 0.03 1.2 [expr {0.01 * 0.051}]] 0.005
}

test wake_fails_on_bad_record {
    set folder [scratch_folder]
    write_wake $folder tau_hp 10.0
    expect_post_fails wake $folder "*hp is not settled in the last 10 %*"

    write_wake $folder ratio 1.15
    expect_post_fails wake $folder "*final lp*"

    write_wake $folder ratio 0.85
    expect_post_fails wake $folder "*final lp*"

    write_wake $folder vin 0.0
    expect_post_fails wake $folder "*final lp*"

    write_wake $folder offset 0.06
    expect_post_fails wake $folder "*row 1501: lp common mode*"

    write_wake $folder pd_low 1.0
    expect_post_fails wake $folder "*never released*"

    set path [file join $folder wake.dat]
    write_wake $folder
    edit_column $path pd {apply {{row value} {return 0.0}}}
    expect_post_fails wake $folder "*never high*"

    set rows {}
    foreach t {0 1e-6 2e-6 3e-6} pd {1.8 1.8 0 0} {
        lappend rows [list $t $pd 0.05 0.05 0 0 0.925 0.875 0.9 0.9 0.9 0.9 0.9 0.2]
    }
    write_rows $path {time pd vin lp bp hp lpp lpn bpp bpn hpp hpn vcm tail} $rows
    expect_post_fails wake $folder "*never leave their band*"

    write_wake $folder
    corrupt_field $path 0 11 hpneg
    expect_post_fails wake $folder "*no column hpn*"

    write_wake $folder
    corrupt_field $path 1000 4 1e999
    expect_post_fails wake $folder "*out of range*"
}
