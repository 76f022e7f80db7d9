# POLE FREQUENCY ACROSS ONE CODE STEP

# One file of the carry bench: the band-pass magnitude of an ideal section
# with pole f0 and the given Q over grid
proc write_carry_side {folder side grid f0 q} {
    set rows {}
    foreach f $grid {
        lappend rows [list $f [lindex [biquad_point $f $f0 $q] 2]]
    }
    write_rows [file join $folder carry_$side.dat] {frequency bp_db} $rows
}

# The two files of the carry bench, at 1000 points a decade over one window,
# for ideal sections with poles lower and upper and the given Q
proc write_carry {folder lower upper {q 2.0} {start 1.4e6} {stop 9e6}} {
    write_op $folder
    file copy -force [file join $folder op.dat] [file join $folder op_lower.dat]
    set grid [log_grid $start $stop 1000]
    write_carry_side $folder lower $grid $lower $q
    write_carry_side $folder upper $grid $upper $q
}

test carry_rising_step {
    set folder [scratch_folder]
    write_carry $folder 4.0e6 4.002e6
    set figures [post_figures carry $folder]
    expect_relative f_lower_mhz [dict get $figures f_lower_mhz] 4.0 1e-5
    expect_relative f_upper_mhz [dict get $figures f_upper_mhz] 4.002 1e-5
    expect_close step_pct [dict get $figures step_pct] 0.05 0.002
}

# The same two poles the other way round, at another Q
test carry_falling_step {
    set folder [scratch_folder]
    write_carry $folder 4.002e6 4.0e6 1.4
    set figures [post_figures carry $folder]
    expect_relative f_lower_mhz [dict get $figures f_lower_mhz] 4.002 1e-5
    expect_relative f_upper_mhz [dict get $figures f_upper_mhz] 4.0 1e-5
    expect_close step_pct [dict get $figures step_pct] -0.04998 0.002
}

test carry_one_lsb_at_the_top {
    set folder [scratch_folder]
    write_carry $folder 3.0e6 3.0156e6 2.5
    expect_close step_pct [dict get [post_figures carry $folder] step_pct] 0.52 0.002
}

test carry_missing_file_fails {
    set folder [scratch_folder]
    write_carry $folder 4.0e6 4.002e6
    file delete [file join $folder carry_lower.dat]
    expect_post_fails carry $folder *carry_lower.dat*
}

test carry_missing_lower_operating_point_fails {
    set folder [scratch_folder]
    write_carry $folder 4.0e6 4.002e6
    file delete [file join $folder op_lower.dat]
    expect_post_fails carry $folder *op_lower.dat*
}

test carry_lower_operating_point_off_fails {
    set folder [scratch_folder]
    write_carry $folder 4.0e6 4.002e6
    edit_column [file join $folder op_lower.dat] lpp {apply {{row value} {expr {$value + 0.2}}}}
    expect_post_fails carry $folder "*common mode*"
}

test carry_garbled_value_fails {
    set folder [scratch_folder]
    write_carry $folder 4.0e6 4.002e6
    corrupt_field [file join $folder carry_upper.dat] 40 1 -nan
    expect_post_fails carry $folder
}

test carry_other_grids_fail {
    set folder [scratch_folder]
    write_carry $folder 4.0e6 4.002e6
    write_carry_side $folder lower [log_grid 1.5e6 9e6 1000] 4.0e6 2.0
    expect_post_fails carry $folder *grid*
}

test carry_peak_outside_the_window_fails {
    set folder [scratch_folder]
    write_carry $folder 9.5e6 9.6e6
    expect_post_fails carry $folder *edge*
}
