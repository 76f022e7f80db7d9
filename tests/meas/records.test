# LONG RECORDS

# One code's sweep as the records write it, from ideal sections, with a
# phase offset on the low-pass output
proc write_section {folder f0 q {per_decade 200} {start 1e3} {stop 40e6} {phase 0}} {
    set rows {}
    foreach f [log_grid $start $stop $per_decade] {
        lassign [biquad_point $f $f0 $q] lp_db lp_deg bp_db
        set angle [expr {$lp_deg + $phase}]
        lappend rows [list $f [expr {$angle - 360.0 * round($angle / 360.0)}] $bp_db]
    }
    set path [file join $folder code_55.dat]
    write_rows $path {frequency lp_deg bp_db} $rows
    return $path
}

proc section {path} {
    return [meas::section_figures [meas::read_table $path]]
}

test records_section_known {
    set folder [scratch_folder]
    foreach {f0 q phase} {1e6 2.0 0 3.2e6 0.8 -180 24e3 6.5 180} {
        set figures [section [write_section $folder $f0 $q 200 1e3 40e6 $phase]]
        expect_relative "f0 of $f0" [dict get $figures f0] $f0 0.003
        expect_relative "q of $q" [dict get $figures q] $q 0.005
    }
}

test records_section_sharp_peak {
    set folder [scratch_folder]
    set path [write_section $folder 1e6 60.0 2000 0.25e6 4e6]
    expect_relative "q of 60" [dict get [section $path] q] 60.0 0.005
    write_section $folder 1e6 60.0 200
    expect_error "*fewer than 5*" {section [file join $folder code_55.dat]}
}

# A section with its poles in the right half-plane: the low-pass phase
# rises by 180 degrees while the band-pass magnitude keeps its peak
test records_section_unstable {
    set folder [scratch_folder]
    set rows {}
    foreach f [log_grid 1e3 40e6 200] {
        lassign [biquad_point $f 1e6 2.0] lp_db lp_deg bp_db
        lappend rows [list $f [expr {-$lp_deg}] $bp_db]
    }
    set path [file join $folder code_0.dat]
    write_rows $path {frequency lp_deg bp_db} $rows
    expect_error "*code_0.dat: low-pass phase rises by 90 degrees*right half-plane*" {section $path}
}

test records_section_fails_on_bad_input {
    set folder [scratch_folder]
    set path [write_section $folder 1e6 2.0 200 1e6 40e6]
    expect_error "*code_55.dat:*too far from DC*" {section $path}

    set path [write_section $folder 1e6 0.3 200 1e3 3e6]
    expect_error "*code_55.dat:*no half-power point*" {section $path}

    set path [write_section $folder 1e6 2.0]
    corrupt_field $path 0 2 bp
    expect_error "*no column bp_db*" {section $path}

    write_section $folder 1e6 2.0
    corrupt_field $path 120 1 x
    expect_error "*'x' is not a number*" {section $path}

    file delete $path
    expect_error "*code_55.dat: missing*" {section $path}
}

test records_value_range_both_orders {
    expect_equal "rising" [meas::value_range {1.5 2.5 4.0}] {1.5 0 4.0 2}
    expect_equal "falling" [meas::value_range {4.0 2.5 1.5}] {1.5 2 4.0 0}
    expect_equal "inside" [meas::value_range {2.5 -1 7 3}] {-1 1 7 2}
    expect_equal "gaps passed over" [meas::value_range {{} 5 {} 4 {}}] {4 3 5 1}
    expect_equal "first of equals" [meas::value_range {2 1 2 1}] {1 1 2 0}
}

test records_value_range_fails_on_bad_input {
    expect_error "*no figures*" {meas::value_range {{} {}}}
    expect_error "*no figures*" {meas::value_range {}}
    expect_error "*'none' is not a number*" {meas::value_range {1 none 2}}
}

test records_backward_steps {
    expect_equal "rising" [meas::backward_steps {1 2 3 4}] 0
    expect_equal "falling" [meas::backward_steps {4 3 2 1}] 3
    expect_equal "one step back" [meas::backward_steps {1 3 2 4}] 1
    expect_equal "equal counts" [meas::backward_steps {1 1 2}] 1
    expect_equal "over a gap" [meas::backward_steps {1 {} 0.5 2 {}}] 1
    expect_equal "no figures" [meas::backward_steps {{} {}}] 0
    expect_error "*'1,5' is not a number*" {meas::backward_steps {1 1,5 2}}
}

# A record of periods of the fundamental at points samples each, both end
# points kept when closed is set, through a data file as the records read it
proc write_record_file {folder fundamental args} {
    set options [dict merge {periods 4 points 400 closed 1 gain 4.6 harmonics {3 2e-3 5 4e-4} source 0} $args]
    dict with options {}
    set pi $support::pi
    set step [expr {1.0 / $fundamental / $points}]
    set source [expr {$source ? $source : $fundamental}]
    set amplitude [expr {0.05 * pow(10.0, $gain / 20.0)}]
    set rows {}
    for {set index 0} {$index < $periods * $points + ($closed ? 1 : 0)} {incr index} {
        set t [expr {20e-6 + $index * $step}]
        set phase [expr {2.0 * $pi * $fundamental * $index * $step}]
        set lp [expr {$amplitude * sin($phase - 1.1)}]
        foreach {harmonic size} $harmonics {
            set lp [expr {$lp + $size * sin($harmonic * $phase + 0.4)}]
        }
        lappend rows [list $t $lp [expr {0.05 * sin(2.0 * $pi * $source * $index * $step)}]]
    }
    set path [file join $folder thd.dat]
    write_rows $path {time lp vin} $rows
    return $path
}

proc record_figures {path fundamental} {
    set table [meas::read_table $path]
    return [meas::record_thd [dict get $table name] [meas::scale $table 3] [meas::column $table lp] \
        [meas::column $table vin] $fundamental 10]
}

test records_thd_other_fundamentals {
    set folder [scratch_folder]
    foreach {fundamental gain closed harmonics} {
        1e6 4.6 1 {3 2e-3 5 4e-4}
        10e3 -0.2 0 {2 1e-4 3 5e-4 9 1e-4 13 1e-2}
    } {
        set path [write_record_file $folder $fundamental gain $gain closed $closed harmonics $harmonics]
        set figures [record_figures $path $fundamental]
        set amplitude [expr {0.05 * pow(10.0, $gain / 20.0)}]
        set power 0.0
        foreach {harmonic size} $harmonics {
            if {$harmonic <= 10} {
                set power [expr {$power + $size ** 2}]
            }
        }
        expect_close "thd at $fundamental" [dict get $figures thd_db] [expr {10.0 * log10($power / $amplitude ** 2)}] 0.02
        expect_close "gain at $fundamental" [dict get $figures gain_db] $gain 0.005
    }
}

test records_thd_fails_on_bad_record {
    set folder [scratch_folder]
    set path [write_record_file $folder 1e6]
    expect_error "*not a whole number*" {record_figures $path 0.8e6}

    write_record_file $folder 1e6 source 2e6
    expect_error "*vin is not a 1e+06 Hz sine*" {record_figures $path 1e6}

    write_record_file $folder 1e6 points 18
    expect_error "*too few for 10 harmonics*" {record_figures $path 1e6}

    write_record_file $folder 1e6
    corrupt_field $path 0 1 out
    expect_error "*no column lp*" {record_figures $path 1e6}

    file delete $path
    expect_error "*thd.dat: missing*" {record_figures $path 1e6}
}
