# TRANSCONDUCTOR CODES

# Writes codes.dat with unit steps of 10 nA, except the steps given as a
# dict of code to step (in those units)
proc write_codes {folder {steps {}} {first 0} {last 255}} {
    set current 1e-6
    set rows {}
    for {set code $first} {$code <= $last} {incr code} {
        if {$code > $first} {
            set step [expr {[dict exists $steps $code] ? [dict get $steps $code] : 1.0}]
            set current [expr {$current + $step * 10e-9}]
        }
        lappend rows [list $code $current]
    }
    write_rows [file join $folder codes.dat] {code iout} $rows
}

# Smallest step in LSB and the count of steps that are not positive
proc expected_codes {steps} {
    set total [expr {255.0 - [dict size $steps]}]
    set smallest 1.0
    set down 0
    dict for {code step} $steps {
        set total [expr {$total + $step}]
        set smallest [expr {min($smallest, $step)}]
        if {$step <= 0} {
            incr down
        }
    }
    return [list [expr {$smallest * 255.0 / $total}] $down]
}

test codes_ideal {
    set folder [scratch_folder]
    write_codes $folder
    set figures [post_figures codes $folder]
    expect_close min_step_lsb [dict get $figures min_step_lsb] 1.0 1e-5
    expect_equal code_steps_down [dict get $figures code_steps_down] 0
}

test codes_worst_step_either_place {
    set folder [scratch_folder]
    foreach steps {
        {128 -0.5 64 0.3}
        {128 0.3 64 -0.8 32 0.0}
        {1 -2.0 255 -1.0 128 0.5}
        {255 -3.0 2 -1.0}
    } {
        write_codes $folder $steps
        lassign [expected_codes $steps] smallest down
        set figures [meas::bench_codes $folder]
        expect_close "min_step_lsb for $steps" [dict get $figures min_step_lsb] $smallest 1e-5
        expect_equal "code_steps_down for $steps" [dict get $figures code_steps_down] $down
    }
}

test codes_fail_on_bad_input {
    set folder [scratch_folder]
    write_codes $folder {} 0 254
    expect_post_fails codes $folder "*255 codes, not 256*"

    write_codes $folder {} 1 256
    expect_post_fails codes $folder "*holds code 1.0, not 0*"

    write_codes $folder {128 -300.0}
    expect_post_fails codes $folder "*full-scale step is not positive*"

    write_codes $folder
    corrupt_field [file join $folder codes.dat] 100 0 98.5
    expect_post_fails codes $folder "*holds code 98.5, not 99*"

    write_codes $folder
    corrupt_field [file join $folder codes.dat] 0 1 i_out
    expect_post_fails codes $folder "*no column iout*"
}
