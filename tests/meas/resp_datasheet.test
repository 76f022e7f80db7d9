# DATASHEET FIGURES
# write_resp comes from resp.test, which run.tcl sources before this file.

source [file join $::root meas datasheet.tcl]

proc response_table {folder} {
    return [meas::read_table [file join $folder resp.dat]]
}

test response_figures_ideal_section {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0
    set figures [meas::response_figures [response_table $folder]]
    expect_relative f0 [dict get $figures f0] 1e6 0.005
    expect_relative q [dict get $figures q] 2.0 0.005
    expect_close lp_5 [dict get $figures lp_5] [ideal_gain 5e6 1e6 2.0 lp] 0.02
    expect_close lp_10 [dict get $figures lp_10] [ideal_gain 1e7 1e6 2.0 lp] 0.02
    expect_close hp_10 [dict get $figures hp_10] [ideal_gain 1e7 1e6 2.0 hp] 0.005
    expect_close hp_top [dict get $figures hp_top] [ideal_gain 100e6 1e6 2.0 hp] 0.001
}

test response_figures_follow_f0_and_offsets {
    set folder [scratch_folder]
    write_resp $folder 300e3 0.8 lp -1.0 hp -2.5 stop 20e6
    set figures [meas::response_figures [response_table $folder]]
    expect_relative f0 [dict get $figures f0] 300e3 0.005
    expect_relative q [dict get $figures q] 0.8 0.005
    expect_close lp_5 [dict get $figures lp_5] [expr {[ideal_gain 1.5e6 300e3 0.8 lp] - 1.0}] 0.1
    expect_close lp_10 [dict get $figures lp_10] [expr {[ideal_gain 3e6 300e3 0.8 lp] - 1.0}] 0.1
    expect_close hp_10 [dict get $figures hp_10] [expr {[ideal_gain 3e6 300e3 0.8 hp] - 2.5}] 0.005
    expect_close hp_top [dict get $figures hp_top] [expr {[ideal_gain 20e6 300e3 0.8 hp] - 2.5}] 0.001
}

test response_figures_fail_on_bad_input {
    set folder [scratch_folder]
    write_resp $folder 1e6 2.0 stop 8e6
    expect_error "*high-pass gain*outside*" {meas::response_figures [response_table $folder]}

    write_resp $folder 1e6 2.0
    corrupt_field [file join $folder resp.dat] 0 5 hp_mag
    expect_error "*no column hp_db*" {meas::response_figures [response_table $folder]}

    write_resp $folder 1e6 2.0
    corrupt_field [file join $folder resp.dat] 40 1 nan
    expect_error "*not a number*" {meas::response_figures [response_table $folder]}

    file delete [file join $folder resp.dat]
    expect_error "*resp.dat: missing*" {meas::response_figures [response_table $folder]}
}

test percent_change_both_ways {
    expect_close rise [meas::percent_change 1.0 1.1] 10.0 1e-9
    expect_close fall [meas::percent_change 1.1 1.0] -9.0909091 1e-6
    expect_close none [meas::percent_change 2.5e5 2.5e5] 0.0 1e-12
    expect_error "*not positive*" {meas::percent_change 0 1.0}
    expect_error "*not positive*" {meas::percent_change -1.0 1.0}
}

proc write_poles {folder corner rows} {
    file mkdir [file join $folder $corner]
    set path [file join $folder $corner sweep_f0.dat]
    write_rows $path {code f0_hz} $rows
    return $path
}

test f0_by_code_joins_corners {
    set folder [scratch_folder]
    set paths [list \
        [write_poles $folder tt {{1 18e3} {2 36.5e3} {3 55e3}}] \
        [write_poles $folder ss_hot {{1 13e3} {2 26e3} {3 40.2e3}}]]
    set rows [meas::f0_by_code $paths]
    expect_equal count [llength $rows] 3
    foreach row $rows expected {{1 18 13} {2 36.5 26} {3 55 40.2}} {
        expect_equal code [lindex $row 0] [lindex $expected 0]
        expect_close "tt f0" [lindex $row 1] [lindex $expected 1] 1e-9
        expect_close "ss_hot f0" [lindex $row 2] [lindex $expected 2] 1e-9
    }
}

test f0_by_code_fails_on_bad_input {
    set folder [scratch_folder]
    set tt [write_poles $folder tt {{1 18e3} {2 36e3} {3 55e3}}]
    set short [write_poles $folder ss_hot {{1 13e3} {2 26e3}}]
    expect_error "*ss_hot/sweep_f0.dat: codes differ*" {meas::f0_by_code [list $tt $short]}
    expect_error "*tt/sweep_f0.dat: codes differ*" {meas::f0_by_code [list $short $tt]}

    set other [write_poles $folder ff_cold {{1 20e3} {3 60e3} {2 40e3}}]
    expect_error "*codes differ*" {meas::f0_by_code [list $tt $other]}

    expect_error "*no sweep_f0.dat*" {meas::f0_by_code {}}
    expect_error "*missing*" {meas::f0_by_code [list $tt [file join $folder ss_cold sweep_f0.dat]]}

    corrupt_field $short 2 1 1,3e4
    expect_error "*not a number*" {meas::f0_by_code [list $tt $short]}
    set short [write_poles $folder ss_hot {{1 13e3} {2 26e3}}]
    corrupt_field $short 0 1 f0_khz
    expect_error "*no column f0_hz*" {meas::f0_by_code [list $short]}
}

test find_run_by_corner_and_settings {
    set root [scratch_folder]
    foreach name {tt tt_fcode_6.0 tt_fcode_55.0 ss_hot_fcode_6.0 tt_fcode_6.0_irefscale_0.8
            tt_irefscale_1.2 ss_fcode_6.0} {
        file mkdir [file join $root spec resp $name]
    }
    foreach {corner settings name} {
        tt      {}                         tt
        tt      {fcode 6}                  tt_fcode_6.0
        tt      {fcode 55.0}               tt_fcode_55.0
        ss_hot  {fcode 6}                  ss_hot_fcode_6.0
        ss      {fcode 6}                  ss_fcode_6.0
        tt      {fcode 6 irefscale 0.8}    tt_fcode_6.0_irefscale_0.8
        tt      {irefscale 0.8 fcode 6}    tt_fcode_6.0_irefscale_0.8
        tt      {irefscale 1.2}            tt_irefscale_1.2
    } {
        expect_equal "$corner $settings" [file tail [meas::find_run $root resp $corner $settings]] $name
    }
}

test find_run_fails_without_one_match {
    set root [scratch_folder]
    foreach name {tt_fcode_6.0 tt_fcode_6 ss_hot_fcode_55.0 tt_fcode_x} {
        file mkdir [file join $root spec resp $name]
    }
    expect_error "*2 resp runs at tt fcode 6*" {meas::find_run $root resp tt {fcode 6}}
    expect_error "*no resp run at tt fcode 55*" {meas::find_run $root resp tt {fcode 55}}
    expect_error "*no resp run at ss_cold fcode 55*" {meas::find_run $root resp ss_cold {fcode 55}}
    expect_error "*no resp run at ss_hot*" {meas::find_run $root resp ss_hot {}}
    expect_error "*no resp run at ss_hot fcode 55 qcode 62*" {meas::find_run $root resp ss_hot {fcode 55 qcode 62}}
    expect_error "*no noise run*" {meas::find_run $root noise tt {}}
}
