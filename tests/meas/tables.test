# TABLE READER

test table_reads_names_and_rows {
    set table [meas::read_table [file join $::root tests cases meas table.dat]]
    expect_equal names [dict get $table names] {frequency lpdb lpdeg}
    expect_equal count [dict get $table count] 2
    expect_close lpdeg [lindex [meas::column $table lpdeg] 1] -0.719990526 1e-12
    expect_equal scale [meas::scale $table] {1000.0 2000.0}
}

test table_takes_net_names_of_probes {
    set folder [scratch_folder]
    set path [file join $folder data.dat]
    write_text $path " time xb.hpp v(xb.xdut.tail1a) lp\n 0 0.65 0.08 0.01\n"
    expect_equal names [dict get [meas::read_table $path] names] {time hpp tail1a lp}
    expect_close hpp [meas::column [meas::read_table $path] hpp] 0.65 1e-12
    write_text $path " time xb.hpp hpp\n 0 0.65 0.66\n"
    expect_error "*twice*" {meas::read_table $path}
}

test table_rejects_garbled_files {
    set folder [scratch_folder]
    set path [file join $folder data.dat]
    expect_error "*missing*" {meas::read_table $path}
    foreach {text pattern} {
        ""                                 "*empty*"
        "  \n\n"                           "*empty*"
        " time v\n"                        "*no data rows*"
        " time v\n 1 2\n 2\n"              "*line 3 has 1 fields*"
        " time v\n 1 2\n 2 3 4\n"          "*line 3 has 3 fields*"
        " time v\n 1 nan\n"                "*not a number*"
        " time v\n 1 -nan\n"               "*not a number*"
        " time v\n 1 inf\n"                "*not a number*"
        " time v\n 1 -Inf\n"               "*not a number*"
        " time v\n 1 1e400\n"              "*out of range*"
        " time v\n 1 0x10\n"               "*not a number*"
        " time v\n 1 1.2.3\n"              "*not a number*"
        " time v\n 1 2,5\n"                "*not a number*"
        " 1 2\n 3 4\n"                     "*not column names*"
        " time v v\n 1 2 3\n"              "*twice*"
    } {
        write_text $path $text
        expect_error $pattern {meas::read_table $path}
    }
    write_text $path " time v\n 1 2\n"
    expect_error "*no column w*" {meas::column [meas::read_table $path] w}
}

test scale_must_rise {
    set folder [scratch_folder]
    set path [file join $folder data.dat]
    write_text $path " time v\n 0 1\n 1 1\n 1 2\n"
    expect_error "*does not rise at row 3*" {meas::scale [meas::read_table $path]}
    write_text $path " time v\n 0 1\n 1 1\n 0.5 2\n"
    expect_error "*does not rise*" {meas::scale [meas::read_table $path]}
    write_text $path " time v\n 0 1\n"
    expect_error "*at least 2*" {meas::scale [meas::read_table $path]}
}

test sweep_needs_ten_points_per_decade {
    set folder [scratch_folder]
    set path [file join $folder data.dat]
    write_rows $path {frequency v} [lmap f [log_grid 1e3 1e6 10] {list $f 1}]
    expect_equal count [llength [meas::frequencies [meas::read_table $path]]] 31
    write_rows $path {frequency v} [lmap f [log_grid 1e3 1e6 9] {list $f 1}]
    expect_error "*fewer than 10 points*" {meas::frequencies [meas::read_table $path]}
    write_rows $path {frequency v} {{0 1} {1 1} {1.1 1}}
    expect_error "*not positive*" {meas::frequencies [meas::read_table $path]}
}

# OPERATING POINT

proc op_table {folder overrides} {
    write_op $folder $overrides
    return [meas::read_table [file join $folder op.dat]]
}

test op_check_passes_healthy_circuit {
    set folder [scratch_folder]
    meas::check_operating_point [op_table $folder {}]
    meas::check_operating_point [op_table $folder {lpp 0.949 lpn 0.949}]
    meas::check_operating_point [op_table $folder {hpp 0.851 hpn 0.851 tail_hp 0.0501}]
}

test op_check_fails_common_mode_either_side {
    set folder [scratch_folder]
    foreach {overrides pattern} {
        {lpp 0.951 lpn 0.951}   "*lp common mode 0.9510 V is +0.0510 V*"
        {hpp 0.85 hpn 0.848}    "*hp common mode 0.8490 V is -0.0510 V*"
        {bpp 1.2 bpn 0.69}      ""
        {bpp 1.01 bpn 0.9}      "*bp common mode*"
        {vcm 0.8}               "*common mode*"
    } {
        if {$pattern eq ""} {
            meas::check_operating_point [op_table $folder $overrides]
        } else {
            expect_error $pattern {meas::check_operating_point [op_table $folder $overrides]}
        }
    }
}

test op_check_fails_low_tail {
    set folder [scratch_folder]
    expect_error "*tail_lp is 0.0290 V*" {meas::check_operating_point [op_table $folder {tail_lp 0.029}]}
    expect_error "*tail_hp*" {meas::check_operating_point [op_table $folder {tail_hp -0.2}]}
    expect_error "*tail_x*" {meas::check_operating_point [op_table $folder {tail_x 0.01}]}
}

test op_check_needs_its_columns {
    set folder [scratch_folder]
    set path [file join $folder op.dat]
    write_rows $path {frequency hpp hpn} {{1 0.9 0.9}}
    expect_error "*no column vcm*" {meas::check_operating_point [meas::read_table $path]}
    write_rows $path {frequency vcm hpp bpp bpn} {{1 0.9 0.9 0.9 0.9}}
    expect_error "*hp output has only one side*" {meas::check_operating_point [meas::read_table $path]}
    write_rows $path {frequency vcm tail1} {{1 0.9 0.2}}
    expect_error "*no output pair*" {meas::check_operating_point [meas::read_table $path]}
}

test op_check_on_chosen_rows {
    set folder [scratch_folder]
    set path [file join $folder wake.dat]
    write_rows $path {time vcm lpp lpn tail} {{0 0.9 0 0 0} {1 0.9 0.95 0.85 0.2}}
    meas::check_operating_point [meas::read_table $path] {1}
    expect_error "*row 1*" {meas::check_operating_point [meas::read_table $path]}
}
