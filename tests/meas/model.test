# MODEL PARAMETERS

# codes.dat of a ladder whose code N gives scale*N/256 of 97 uS for the
# 10 mV step, with the currents given as a dict of code to current
proc write_model_codes {folder {scale 1.0} {overrides {}} {count 256}} {
    set rows {}
    for {set code 0} {$code < $count} {incr code} {
        set current [expr {$scale * 97e-6 * $code / 256.0 * 0.01}]
        if {[dict exists $overrides $code]} {
            set current [dict get $overrides $code]
        }
        lappend rows [list $code $code $current]
    }
    write_rows [file join $folder codes.dat] {index code iout} $rows
}

proc model_codes {folder} {
    return [meas::alpha_table [meas::read_table [file join $folder codes.dat]] 0.01]
}

test model_alpha_table_exact_ladder {
    set folder [scratch_folder]
    write_model_codes $folder
    lassign [model_codes $folder] gu alphas
    expect_relative gu $gu 97e-6 1e-9
    expect_equal count [llength $alphas] 256
    foreach code {0 1 55 128 255} {
        expect_close "alpha($code)" [lindex $alphas $code] [expr {$code / 256.0}] 1e-12
    }
}

test model_alpha_table_heavy_low_code {
    set folder [scratch_folder]
    write_model_codes $folder 2.0 {1 3.0e-9}
    lassign [model_codes $folder] gu alphas
    expect_relative gu $gu 194e-6 1e-9
    expect_relative alpha(1) [lindex $alphas 1] [expr {3.0e-9 / 0.01 / 194e-6}] 1e-9
    expect_close alpha(128) [lindex $alphas 128] 0.5 1e-12
}

test model_alpha_table_fails_on_bad_input {
    set folder [scratch_folder]
    write_model_codes $folder 1.0 {} 255
    expect_error "*255 codes, not 256*" {model_codes $folder}

    write_model_codes $folder 1.0 {255 -1e-7}
    expect_error "*code 255 gives no positive current*" {model_codes $folder}

    write_model_codes $folder
    corrupt_field [file join $folder codes.dat] 41 1 41.5
    expect_error "*holds code 41.5 where 40 belongs*" {model_codes $folder}

    write_model_codes $folder
    corrupt_field [file join $folder codes.dat] 0 2 current
    expect_error "*no column iout*" {model_codes $folder}

    file delete [file join $folder codes.dat]
    expect_error "*codes.dat: missing*" {model_codes $folder}
}

# ota_large.dat of a tanh stage of transconductance gm and range vlin,
# with an offset current and an even-order term
proc write_large {folder gm vlin {offset 0.0} {square 0.0} {span 0.8}} {
    set rows {}
    for {set step -40} {$step <= 40} {incr step} {
        set v [expr {$span * $step / 40.0}]
        set i [expr {$gm * $vlin * tanh($v / $vlin) + $offset + $square * $v * $v}]
        lappend rows [list $v $i]
    }
    write_rows [file join $folder ota_large.dat] {v-sweep iout} $rows
}

proc large_range {folder gm} {
    return [meas::tanh_range [meas::read_table [file join $folder ota_large.dat]] $gm]
}

test model_tanh_range_known {
    set folder [scratch_folder]
    foreach {gm vlin} {97e-6 0.1 97e-6 0.2 194e-6 0.1} {
        write_large $folder $gm $vlin
        expect_relative "vlin $vlin at gm $gm" [large_range $folder $gm] $vlin 0.005
    }
}

test model_tanh_range_ignores_offset_and_even_order {
    set folder [scratch_folder]
    write_large $folder 97e-6 0.2 2e-7 5e-6
    expect_relative "vlin with offset and square term" [large_range $folder 97e-6] 0.2 0.005
    write_large $folder 97e-6 0.2 -2e-7 -5e-6
    expect_relative "vlin with both of the other sign" [large_range $folder 97e-6] 0.2 0.005
}

test model_tanh_range_fails_on_bad_input {
    set folder [scratch_folder]
    write_large $folder -97e-6 0.2
    expect_error "*wrong sign or already limiting*" {large_range $folder 97e-6}

    write_large $folder 97e-6 0.2
    expect_error "*wrong sign or already limiting*" {large_range $folder 194e-6}

    write_large $folder 97e-6 0.5 0.0 0.0 0.25
    expect_error "*does not compress the current by 10 %*" {large_range $folder 97e-6}

    write_large $folder 97e-6 0.2
    expect_error "*transconductance is not positive*" {large_range $folder 0.0}

    write_large $folder 97e-6 0.2
    corrupt_field [file join $folder ota_large.dat] 5 1 nan
    expect_error "*'nan' is not a number*" {large_range $folder 97e-6}

    write_large $folder 97e-6 0.2
    corrupt_field [file join $folder ota_large.dat] 1 0 -0.81
    expect_error "*not symmetric about zero*" {large_range $folder 97e-6}
}

# ota_ac.dat of a transconductor with a delay of tau (all-pass) and a pole
# of taup, output conductance gout and capacitance cout, and input
# capacitance cin
proc write_ota_ac {folder gm tau gout cout cin {taup 0.0}} {
    set rows {}
    foreach f [log_grid 1e3 10e6 10] {
        set w [expr {2 * $support::pi * $f}]
        set phase [expr {-2 * atan($w * $tau / 2) - atan($w * $taup)}]
        set magnitude [expr {$gm / sqrt(1 + ($w * $taup) ** 2)}]
        lappend rows [list $f [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}] \
            0.0 [expr {$w * $cin}] $gout [expr {$w * $cout}]]
    }
    write_rows [file join $folder ota_ac.dat] {frequency gm_re gm_im yin_re yin_im yout_re yout_im} $rows
}

proc ota_figures {folder} {
    return [meas::ota_small_signal [meas::read_table [file join $folder ota_ac.dat]]]
}

test model_ota_small_signal_known {
    set folder [scratch_folder]
    foreach {tau gout cout cin} {6.5e-9 1.5e-8 61e-15 160e-15 13e-9 3e-8 30e-15 80e-15} {
        write_ota_ac $folder 48e-6 $tau $gout $cout $cin
        set figures [ota_figures $folder]
        expect_relative "tau $tau" [dict get $figures tau] $tau 3e-3
        expect_relative "rout $gout" [dict get $figures rout] [expr {1.0 / $gout}] 1e-6
        expect_relative "cout $cout" [dict get $figures cout] $cout 1e-6
        expect_relative "cin $cin" [dict get $figures cin] $cin 1e-6
        expect_close "no pole" [dict get $figures taup] 0.0 1e-12
    }
}

test model_ota_small_signal_pole_and_delay {
    set folder [scratch_folder]
    # either part the larger, and each alone
    foreach {tau taup} {3.5e-9 9e-9 9e-9 3.5e-9 0.0 6e-9} {
        write_ota_ac $folder 48e-6 $tau 1.5e-8 61e-15 160e-15 $taup
        set figures [ota_figures $folder]
        expect_relative "taup $taup" [dict get $figures taup] $taup 1e-2
        expect_close "tau $tau" [dict get $figures tau] $tau 5e-11
    }
    # a gm that rises with frequency has no pole, and its lag is all delay
    set rows {}
    foreach f [log_grid 1e3 10e6 10] {
        set w [expr {2 * $support::pi * $f}]
        set phase [expr {-2 * atan($w * 5e-9 / 2)}]
        set magnitude [expr {48e-6 * (1 + ($w * 20e-9) ** 2)}]
        lappend rows [list $f [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}] 0.0 1e-9 1.5e-8 1e-9]
    }
    write_rows [file join $folder ota_ac.dat] {frequency gm_re gm_im yin_re yin_im yout_re yout_im} $rows
    set figures [ota_figures $folder]
    expect_close "rising gm" [dict get $figures taup] 0.0 1e-15
    expect_relative "rising gm delay" [dict get $figures tau] 5e-9 3e-3
}

test model_ota_small_signal_fails_on_bad_input {
    set folder [scratch_folder]
    # a phase lead is not an excess phase
    write_ota_ac $folder 48e-6 -5e-9 1.5e-8 61e-15 160e-15
    expect_error "*phase lag*not between 0 and 90*" {ota_figures $folder}

    write_ota_ac $folder -48e-6 5e-9 1.5e-8 61e-15 160e-15
    expect_error "*transconductance is not positive*" {ota_figures $folder}

    write_ota_ac $folder 48e-6 5e-9 -1.5e-8 61e-15 160e-15
    expect_error "*output conductance is not positive*" {ota_figures $folder}

    # a fall in magnitude with no lag to go with it
    set rows {}
    foreach f [log_grid 1e3 10e6 10] {
        set magnitude [expr {48e-6 / sqrt(1 + (2 * $support::pi * $f * 9e-9) ** 2)}]
        lappend rows [list $f $magnitude 0.0 0.0 1e-9 1.5e-8 1e-9]
    }
    write_rows [file join $folder ota_ac.dat] {frequency gm_re gm_im yin_re yin_im yout_re yout_im} $rows
    expect_error "*gm falls by*more than a pole with its*" {ota_figures $folder}

    write_ota_ac $folder 48e-6 5e-9 1.5e-8 61e-15 160e-15
    corrupt_field [file join $folder ota_ac.dat] 0 5 y_out
    expect_error "*no column yout_re*" {ota_figures $folder}
}

# passives.dat as the bench writes it: currents at 1 V
proc write_passives {folder {overrides {}}} {
    set w [expr {2 * $support::pi * 1e6}]
    set values [dict create r_sum [expr {1 / 20.7e3}] c_sum [expr {$w * 6.8e-15}] \
        r_lead [expr {1 / 2.1e3}] c_lead [expr {$w * 0.7e-15}] \
        r_mos [expr {1 / 3.6e3}] c_mos [expr {$w * 9.5e-15}] \
        c_int [expr {$w * 2.99e-12}] c_trim [expr {$w * 32e-15}]]
    set values [dict merge $values $overrides]
    write_rows [file join $folder passives.dat] [list frequency {*}[dict keys $values]] \
        [list [list 1e6 {*}[dict values $values]]]
}

proc passive_figures {folder} {
    return [meas::passive_values [meas::read_table [file join $folder passives.dat]]]
}

test model_passive_values_known {
    set folder [scratch_folder]
    write_passives $folder
    set values [passive_figures $folder]
    expect_relative r_sum [dict get $values r_sum] 20.7e3 1e-9
    expect_relative r_lead [dict get $values r_lead] 2.1e3 1e-9
    expect_relative r_mos [dict get $values r_mos] 3.6e3 1e-9
    expect_relative c_mos [dict get $values c_mos] 9.5e-15 1e-9
    expect_relative c_int [dict get $values c_int] 2.99e-12 1e-9
    expect_relative c_sum [dict get $values c_sum] 6.8e-15 1e-9
}

test model_passive_values_fail_on_bad_input {
    set folder [scratch_folder]
    write_passives $folder {r_lead -1e-4}
    expect_error "*r_lead is not positive*" {passive_figures $folder}

    write_passives $folder {r_mos 0}
    expect_error "*r_mos is not positive*" {passive_figures $folder}

    set w [expr {2 * $support::pi * 1e6}]
    write_passives $folder
    set table [meas::read_table [file join $folder passives.dat]]
    write_rows [file join $folder passives.dat] {frequency r_sum c_sum r_lead c_lead c_int} \
        [list [list 1e6 5e-5 [expr {$w * 6.8e-15}] 1.6e-4 [expr {$w * 2e-15}] [expr {$w * 3e-12}]]]
    expect_error "*no column r_mos*" {passive_figures $folder}
}

# POLE FREQUENCY AGREEMENT

test model_error_worst_either_place {
    expect_close "model 5 % high" [meas::model_error {1e6 2e6} {1.05e6 2e6}] 5.0 1e-9
    expect_close "model 5 % low" [meas::model_error {1e6 2e6} {0.95e6 2e6}] 5.0 1e-9
    expect_close "worst last" [meas::model_error {1e6 2e6 3e6} {1.01e6 1.98e6 3.3e6}] 10.0 1e-9
    expect_close "worst first" [meas::model_error {3e6 2e6 1e6} {3.3e6 1.98e6 1.01e6}] 10.0 1e-9
    expect_close "agreement" [meas::model_error {1e6} {1e6}] 0.0 1e-12
}

test model_error_fails_on_bad_input {
    expect_error "*2 transistor and 1 model*" {meas::model_error {1e6 2e6} {1e6}}
    expect_error "*0 transistor and 0 model*" {meas::model_error {} {}}
    expect_error "*not positive*" {meas::model_error {1e6 0} {1e6 2e6}}
}

proc write_code_sweep {folder prefix code f0} {
    set rows {}
    foreach f [log_grid 5e3 40e6 30] {
        lappend rows [list $f [lindex [biquad_point $f $f0 2.0] 1]]
    }
    write_rows [file join $folder ${prefix}_$code.dat] {frequency lp_deg} $rows
}

test model_code_poles_in_code_order {
    set folder [scratch_folder]
    foreach code {6 55 255} f0 {110e3 1.0e6 5.5e6} {
        write_code_sweep $folder model $code $f0
    }
    set poles [meas::code_poles $folder model {255 6 55}]
    foreach pole $poles expected {5.5e6 110e3 1.0e6} {
        expect_relative "pole $expected" $pole $expected 0.003
    }
    expect_error "*model_28.dat: missing*" {meas::code_poles $folder model {6 28}}
}
