# POLE FREQUENCY SWEEP

# One file a code, as the bench writes them, at 60 points a decade. delays
# gives each code a pure delay in seconds, which moves the low-pass -90
# degree point down and leaves the band-pass magnitude alone.
proc write_sweep {folder first poles {delays {}}} {
    write_op $folder
    set code $first
    foreach f0 $poles delay $delays {
        if {$f0 eq ""} {
            break
        }
        if {$delay eq ""} {
            set delay 0.0
        }
        set rows {}
        foreach f [log_grid 1e3 100e6 60] {
            lassign [biquad_point $f $f0 2.0] lp_db lp_deg bp_db
            lappend rows [list $f [expr {$lp_deg - 360.0 * $f * $delay}] $bp_db]
        }
        write_rows [file join $folder [format sweep_%03d.dat $code]] {frequency lp_deg bp_db} $rows
        incr code
    }
}

test sweep_rising_codes {
    set folder [scratch_folder]
    set poles {}
    for {set code 1} {$code <= 12} {incr code} {
        lappend poles [expr {80e3 * pow(1.45, $code - 1)}]
    }
    write_sweep $folder 1 $poles
    set figures [meas::bench_sweep $folder]
    expect_relative fp_min_khz [dict get $figures fp_min_khz] 80.0 0.005
    expect_relative fp_max_mhz [dict get $figures fp_max_mhz] [expr {[lindex $poles end] / 1e6}] 0.005
    expect_equal steps_down [dict get $figures steps_down] 0

    expect_equal lp90_steps_down [dict get $figures lp90_steps_down] 0

    set table [meas::read_table [file join $folder sweep_f0.dat]]
    expect_equal columns [dict get $table names] {code f0_hz lp90_hz}
    expect_equal codes [meas::column $table code] {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0 11.0 12.0}
    foreach f0 [meas::column $table f0_hz] lp90 [meas::column $table lp90_hz] expected $poles {
        expect_relative f0 $f0 $expected 0.0005
        expect_relative lp90 $lp90 $expected 0.005
    }
}

# The pole frequency is the band-pass peak. A code whose pole falls while its
# excess phase falls more has a rising -90 degree point, and the step counts
# against the pole only; the same two codes the other way round count
# against the -90 degree point only.
test sweep_counts_the_band_pass_peak {
    set folder [scratch_folder]
    write_sweep $folder 127 {1.0e6 0.99e6} {20e-9 0.0}
    set figures [post_figures sweep $folder]
    expect_equal steps_down [dict get $figures steps_down] 1
    expect_equal lp90_steps_down [dict get $figures lp90_steps_down] 0
    expect_relative fp_max_mhz [dict get $figures fp_max_mhz] 1.0 0.0005
    expect_relative fp_min_khz [dict get $figures fp_min_khz] 990.0 0.0005
    set table [meas::read_table [file join $folder sweep_f0.dat]]
    expect_relative "lp90 at 127" [lindex [meas::column $table lp90_hz] 0] 0.97e6 0.01

    set folder [scratch_folder]
    write_sweep $folder 127 {0.99e6 1.0e6} {0.0 20e-9}
    set figures [post_figures sweep $folder]
    expect_equal steps_down [dict get $figures steps_down] 0
    expect_equal lp90_steps_down [dict get $figures lp90_steps_down] 1
}

test sweep_extremes_inside_and_steps_down {
    set folder [scratch_folder]
    write_sweep $folder 240 {100e3 95e3 200e3 400e3 390e3 800e3 1.6e6 3.2e6 4.1e6 4.0e6}
    set figures [post_figures sweep $folder]
    expect_relative fp_min_khz [dict get $figures fp_min_khz] 95.0 0.005
    expect_relative fp_max_mhz [dict get $figures fp_max_mhz] 4.1 0.005
    expect_equal steps_down [dict get $figures steps_down] 3
}

test sweep_equal_neighbours_count_down {
    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 150e3 150e3 250e3}
    set figures [post_figures sweep $folder]
    expect_equal steps_down [dict get $figures steps_down] 1
    expect_relative fp_max_mhz [dict get $figures fp_max_mhz] 0.25 0.005
}

test sweep_fails_on_bad_input {
    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    file delete [file join $folder sweep_002.dat]
    expect_post_fails sweep $folder "*jump from 1 to 3*"
    expect_equal "plot file" [file exists [file join $folder sweep_f0.dat]] 0

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    file copy [file join $folder sweep_003.dat] [file join $folder sweep_4.dat]
    expect_post_fails sweep $folder "*sweep_4.dat: not named*"

    set folder [scratch_folder]
    write_sweep $folder 0 {100e3 200e3}
    expect_post_fails sweep $folder "*sweep_000.dat: code outside*"

    set folder [scratch_folder]
    write_sweep $folder 255 {100e3 200e3}
    expect_post_fails sweep $folder "*sweep_256.dat: code outside*"

    set folder [scratch_folder]
    write_sweep $folder 7 {100e3}
    expect_post_fails sweep $folder "*fewer than two*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    corrupt_field [file join $folder sweep_002.dat] 0 1 lp_phase
    expect_post_fails sweep $folder "*sweep_002.dat: no column lp_deg*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    corrupt_field [file join $folder sweep_003.dat] 0 2 bp_mag
    expect_post_fails sweep $folder "*sweep_003.dat: no column bp_db*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3 50e6} {0.0 0.0 0.0 -5e-9}
    expect_post_fails sweep $folder "*sweep_004.dat: low-pass phase never falls*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3 500e6}
    expect_post_fails sweep $folder "*sweep_004.dat: band-pass peak lies at the edge*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3}
    write_op $folder {tail_lp 0.01}
    expect_post_fails sweep $folder "*tail_lp*"
}

# A short sweep that starts just below the pole, as the code sweep runs
proc near_sweep {f0 start stop per_decade {offset 0.0}} {
    set freqs [log_grid $start $stop $per_decade]
    set phases [lmap f $freqs {expr {[lindex [biquad_point $f $f0 2.0] 1] + $offset}}]
    return [list $freqs $phases]
}

test pole_near_start {
    foreach {f0 offset} {1e6 0.0 3.3e6 0.0 1e6 180.0 1e6 -180.0} {
        lassign [near_sweep $f0 [expr {$f0 / 2.5}] [expr {$f0 * 2.5}] 15 $offset] freqs phases
        expect_relative "f0 $f0 offset $offset" [meas::pole_frequency_near $freqs $phases] $f0 0.005
    }
    lassign [near_sweep 1e6 0.8e6 2.5e6 15] freqs phases
    expect_error "*too far from DC*" {meas::pole_frequency_near $freqs $phases}
    lassign [near_sweep 1e6 0.4e6 0.9e6 15] freqs phases
    expect_error "*never falls*" {meas::pole_frequency_near $freqs $phases}
}

test sweep_reload_must_match {
    foreach {shift fails} {0.0005 0 -0.0005 0 0.002 1 -0.002 1} {
        set folder [scratch_folder]
        write_sweep $folder 1 {100e3 200e3 400e3}
        edit_column [file join $folder warm_op.dat] lpn [list apply {{shift row value} {expr {$value + $shift}}} $shift]
        if {$fails} {
            expect_post_fails sweep $folder "*warm_op.dat: lpn is*after the reload*"
        } else {
            set figures [post_figures sweep $folder]
            expect_relative "fp_max_mhz, lpn moved by $shift V" [dict get $figures fp_max_mhz] 0.4 0.005
        }
    }

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    file delete [file join $folder warm_op.dat]
    expect_post_fails sweep $folder "*warm_op.dat: missing*"
}

# Every wrong count fails, whichever group is off and in either direction
test sweep_warm_start_counts {
    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    set figures [post_figures sweep $folder]
    expect_relative fp_max_mhz [dict get $figures fp_max_mhz] 0.4 0.005

    foreach {ladder bits loads resistors pattern} {
        0 66 90 228 "*left out 0 ladder nodes, 160 expected*"
        144 66 90 228 "*left out 144 ladder nodes, 160 expected*"
        176 66 90 228 "*left out 176 ladder nodes, 160 expected*"
        160 0 90 228 "*left out 0 code bits, 66 expected*"
        160 56 90 228 "*left out 56 code bits, 66 expected*"
        160 82 90 228 "*left out 82 code bits, 66 expected*"
        160 66 0 228 "*left out 0 nodes of the switched loads, 90 expected*"
        160 66 72 228 "*left out 72 nodes of the switched loads, 90 expected*"
        160 66 108 228 "*left out 108 nodes of the switched loads, 90 expected*"
        160 66 90 0 "*left out 0 resistor nodes, 228 expected*"
        160 66 90 227 "*left out 227 resistor nodes, 228 expected*"
        160 66 90 229 "*left out 229 resistor nodes, 228 expected*"
    } {
        set folder [scratch_folder]
        write_sweep $folder 1 {100e3 200e3 400e3}
        write_warm_left $folder $ladder $bits $loads $resistors
        expect_post_fails sweep $folder $pattern
    }

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    write_text [file join $folder warm_left.dat] " ladder_nodes code_bits\n 160 66\n"
    expect_post_fails sweep $folder "*warm_left.dat: no column switched_loads*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    write_text [file join $folder warm_left.dat] " ladder_nodes code_bits switched_loads\n 160 66 90\n"
    expect_post_fails sweep $folder "*warm_left.dat: no column resistor_nodes*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    file delete [file join $folder warm_left.dat]
    expect_post_fails sweep $folder "*warm_left.dat: missing*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    write_text [file join $folder warm_left.dat] ""
    expect_post_fails sweep $folder "*warm_left.dat: empty*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    write_text [file join $folder warm_left.dat] " ladder_nodes\n 160\n"
    expect_post_fails sweep $folder "*warm_left.dat: no column code_bits*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    write_text [file join $folder warm_left.dat] " ladder_nodes code_bits\n 160\n"
    expect_post_fails sweep $folder "*warm_left.dat: line 2 has 1 fields*"

    set folder [scratch_folder]
    write_sweep $folder 1 {100e3 200e3 400e3}
    write_text [file join $folder warm_left.dat] " ladder_nodes code_bits\n"
    expect_post_fails sweep $folder "*warm_left.dat: no data rows*"
}
