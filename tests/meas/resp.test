# FREQUENCY RESPONSE

# Writes op.dat and resp.dat for ideal sections with gain offsets in dB
# and a phase offset on every output
proc write_resp {folder f0 q args} {
    set options [dict merge {start 1e3 stop 100e6 per_decade 50 lp 0 bp 0 hp 0 phase 0} $args]
    dict with options {}
    write_op $folder
    set rows {}
    foreach f [log_grid $start $stop $per_decade] {
        lassign [biquad_point $f $f0 $q] lp_db lp_deg bp_db bp_deg hp_db hp_deg
        set wrapped {}
        foreach angle [list $lp_deg $bp_deg $hp_deg] {
            set angle [expr {$angle + $phase}]
            lappend wrapped [expr {$angle - 360.0 * round($angle / 360.0)}]
        }
        lassign $wrapped lp_deg bp_deg hp_deg
        lappend rows [list $f [expr {$lp_db + $lp}] $lp_deg [expr {$bp_db + $bp}] $bp_deg \
            [expr {$hp_db + $hp}] $hp_deg]
    }
    write_rows [file join $folder resp.dat] {frequency lp_db lp_deg bp_db bp_deg hp_db hp_deg} $rows
}

proc ideal_gain {f f0 q output} {
    lassign [biquad_point $f $f0 $q] lp_db lp_deg bp_db bp_deg hp_db hp_deg
    return [set ${output}_db]
}

test resp_ideal_section {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0
    set figures [meas::bench_resp $folder]
    expect_relative f0_mhz [dict get $figures f0_mhz] 1.0 0.005
    expect_relative q [dict get $figures q] 2.0 0.005
    expect_close bp_peak_db [dict get $figures bp_peak_db] 6.0206 0.005
    expect_relative bp_f_mhz [dict get $figures bp_f_mhz] 1.0 0.005
    set lp [ideal_gain 1e4 1e6 2.0 lp]
    set hp [ideal_gain 1e7 1e6 2.0 hp]
    expect_close lp_db [dict get $figures lp_db] $lp 0.002
    expect_close hp_db [dict get $figures hp_db] $hp 0.002
    expect_close resp_err_db [dict get $figures resp_err_db] [expr {max(abs($lp), abs($hp))}] 0.002
}

test resp_other_section_wrapped_phase {
    set folder [scratch_folder]
    write_resp $folder 2.7e6 0.8 per_decade 40 phase -170 start 2e3 stop 50e6
    set figures [meas::bench_resp $folder]
    expect_relative f0_mhz [dict get $figures f0_mhz] 2.7 0.005
    expect_relative q [dict get $figures q] 0.8 0.005
    expect_relative bp_f_mhz [dict get $figures bp_f_mhz] 2.7 0.005
}

test resp_phase_offset_at_low_frequency {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0 phase 25
    expect_relative f0_mhz [dict get [meas::bench_resp $folder] f0_mhz] 1.0 0.005
}

test resp_error_picks_worst_gain {
    set folder [scratch_folder]
    set lp [ideal_gain 1e4 1e6 2.0 lp]
    set hp [ideal_gain 1e7 1e6 2.0 hp]
    foreach {offsets worst} [list \
        {lp 0.5 hp -0.2 bp 0.1}    [expr {abs($lp + 0.5)}] \
        {lp 0.2 hp -0.7 bp 0.1}    [expr {abs($hp - 0.7)}] \
        {lp -0.3 hp 0.2 bp -0.9}   0.9 \
        {lp -0.6 hp 0.2 bp -0.4}   [expr {abs($lp - 0.6)}]] {
        write_resp $folder 1e6 2.0 {*}$offsets
        set figures [meas::bench_resp $folder]
        expect_close "resp_err_db for $offsets" [dict get $figures resp_err_db] $worst 0.005
        expect_close "bp_peak_db for $offsets" [dict get $figures bp_peak_db] \
            [expr {6.0206 + [dict get $offsets bp]}] 0.005
    }
}

test resp_command_prints_figures {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0
    set figures [post_figures resp $folder]
    expect_equal names [dict keys $figures] {f0_mhz q resp_err_db lp_db hp_db bp_peak_db bp_f_mhz}
    expect_relative f0_mhz [dict get $figures f0_mhz] 1.0 0.005
    expect_relative q [dict get $figures q] 2.0 0.005
}

# Runs post.tcl resp without a folder argument, from folder and with
# SIGNOFF_DIR set to signoff (unset when empty)
proc run_resp_without_folder {folder signoff} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$signoff ne ""} {
        set ::env(SIGNOFF_DIR) $signoff
    }
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $::root meas post.tcl] resp 2>@1} output]
    cd $here
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$status || ![regexp {^f0_mhz = 1\.000\d*$} [lindex [split $output \n] 0]]} {
        error "post.tcl resp gave '$output'"
    }
}

test resp_command_default_folder {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0
    run_resp_without_folder [scratch_folder] $folder
    run_resp_without_folder $folder ""
}

test command_usage {
    set script [file join $::root meas post.tcl]
    foreach arguments {{} {resp a b}} {
        set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>/dev/null} output]
        expect_equal "status for '$arguments'" $status 1
        expect_equal "output for '$arguments'" $output "child process exited abnormally"
    }
}

test resp_fails_on_bad_input {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0
    file delete [file join $folder resp.dat]
    expect_post_fails resp $folder "*resp.dat: missing*"

    write_resp $folder 1e6 2.0
    file delete [file join $folder op.dat]
    expect_post_fails resp $folder "*op.dat: missing*"

    write_resp $folder 1e6 2.0
    write_op $folder {lpp 0.99}
    expect_post_fails resp $folder "*lp common mode*"

    write_resp $folder 1e6 2.0
    corrupt_field [file join $folder resp.dat] 0 3 bp_mag
    expect_post_fails resp $folder "*no column bp_db*"

    write_resp $folder 1e6 2.0
    corrupt_field [file join $folder resp.dat] 120 4 nan
    expect_post_fails resp $folder "*not a number*"

    write_resp $folder 1e6 2.0
    write_text [file join $folder resp.dat] ""
    expect_post_fails resp $folder "*empty*"

    write_resp $folder 1e6 2.0
    expect_post_fails nosuch $folder "*unknown bench*"
}

test resp_fails_outside_range {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0 stop 600e3
    expect_post_fails resp $folder "*never falls by 90 degrees*"

    write_resp $folder 1e6 2.0 start 20e3
    expect_post_fails resp $folder "*low-pass gain*outside*"

    write_resp $folder 1e6 2.0 stop 5e6
    expect_post_fails resp $folder "*high-pass gain*outside*"

    write_resp $folder 1e6 2.0 stop 1.1e6
    expect_post_fails resp $folder "*half-power*"
}

test bandpass_needs_inner_peak {
    set freqs [log_grid 1e5 1e6 20]
    set rising [lmap f $freqs {expr {20.0 * log10($f)}}]
    expect_error "*edge*" {meas::bandpass $freqs $rising}
    expect_error "*edge*" {meas::bandpass $freqs [lreverse $rising]}
}
