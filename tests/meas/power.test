# SUPPLY POWER

proc write_power {folder times vdd idd {overrides {}}} {
    set op [op_values $overrides]
    set rows {}
    foreach t $times voltage $vdd current $idd {
        lappend rows [list $t $voltage $current {*}[dict values $op]]
    }
    write_rows [file join $folder power.dat] [list time vdd idd {*}[dict keys $op]] $rows
}

test power_time_weighted {
    set folder [scratch_folder]
    write_power $folder {0 1e-6 1.5e-6 4e-6 10e-6} {1.8 1.8 1.8 1.8 1.8} {0.5e-3 0.5e-3 1.5e-3 0.5e-3 0.5e-3}
    expect_relative p_mw [dict get [post_figures power $folder] p_mw] [expr {1.8 * 0.65}] 1e-6

    write_power $folder {2e-6 3e-6 7e-6} {1.62 1.62 1.62} {0.4e-3 0.4e-3 0.4e-3}
    expect_relative p_mw [dict get [meas::bench_power $folder] p_mw] [expr {1.62 * 0.4}] 1e-6
}

test power_fails_on_bad_input {
    set folder [scratch_folder]
    set times {0 1e-6 2e-6}
    write_power $folder $times {1.8 1.8 1.8} {1e-3 1e-3 1e-3} {bpp 1.1}
    expect_post_fails power $folder "*row 1: bp common mode*"

    write_power $folder $times {1.8 1.8 1.8} {1e-3 1e-3 1e-3} {tail_lp 0.0}
    expect_post_fails power $folder "*tail_lp*"

    write_power $folder {0 2e-6 1e-6} {1.8 1.8 1.8} {1e-3 1e-3 1e-3}
    expect_post_fails power $folder "*does not rise*"

    write_power $folder {0} {1.8} {1e-3}
    expect_post_fails power $folder "*at least 2*"

    write_power $folder $times {1.8 1.8 1.8} {1e-3 1e-3 1e-3}
    corrupt_field [file join $folder power.dat] 0 2 i_vdd
    expect_post_fails power $folder "*no column idd*"

    file delete [file join $folder power.dat]
    expect_post_fails power $folder "*power.dat: missing*"
}

# POWER-DOWN CURRENT

proc write_pd {folder times pd idd} {
    set rows {}
    foreach t $times level $pd current $idd {
        lappend rows [list $t $level $current]
    }
    write_rows [file join $folder pd.dat] {time pd idd} $rows
}

test pd_current_time_weighted {
    set folder [scratch_folder]
    write_pd $folder {0 8e-6 9e-6 10e-6} {1.8 1.8 1.8 1.8} {1e-6 1e-6 5e-6 5e-6}
    expect_relative i_pd_ua [dict get [post_figures pd $folder] i_pd_ua] 1.6 1e-6

    write_pd $folder {0 1e-6 2e-6} {1.8 0.91 1.8} {20e-9 20e-9 20e-9}
    expect_relative i_pd_ua [dict get [meas::bench_pd $folder] i_pd_ua] 0.02 1e-6
}

test pd_fails_unless_pd_is_high {
    set folder [scratch_folder]
    write_pd $folder {0 1e-6 2e-6} {1.8 0.89 1.8} {1e-6 1e-6 1e-6}
    expect_post_fails pd $folder "*pd is low at row 2*"

    write_pd $folder {0 1e-6 2e-6} {0 0 0} {1e-6 1e-6 1e-6}
    expect_post_fails pd $folder "*never high*"

    write_pd $folder {0 1e-6 2e-6} {1.8 1.8 1.8} {1e-6 1e-6 1e-6}
    corrupt_field [file join $folder pd.dat] 3 2 1e-6e
    expect_post_fails pd $folder "*not a number*"

    write_text [file join $folder pd.dat] " time pd\n 0 1.8\n 1e-6 1.8\n"
    expect_post_fails pd $folder "*no column idd*"
}
