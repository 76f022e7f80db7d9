#!/usr/bin/env tclsh
# usage (from the project root, after the model bench): tclsh records/q_word.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

set codes [integer_list 0 255]
set f_codes {6 55 167}
set points_per_decade 2000

# SWEEPS
# Each F code is swept from a quarter to four times the model bench's own
# model f0 at that code, which holds the half-power points of an ideal
# section down to Q = 0.3.

set names code
set columns {}
set summary {}
set missing [dict create]
foreach f_code $f_codes {
    foreach corner $corners {
        set folder [file join $root build records q_word $corner f$f_code]
        lassign [sweep_figures $codes {
            set pole [bench_pole $corner $f_code]
            set sweep [format "dec %d %.6g %.6g" $points_per_decade [expr {$pole / 4}] [expr {$pole * 4}]]
            word_sweep $folder $corner "KHN biquad model over the Q word at F = $f_code, $corner" \
                q $codes f $f_code $sweep
        }] figures reasons
        set qs [pick $figures q]
        lappend names q_f${f_code}_$corner
        lappend columns [lmap value $qs {cell $value %.4f}]
        add_missing_codes missing $codes $reasons "at F = $f_code, $corner"

        if {[catch {meas::value_range $qs} span]} {
            lappend summary "#   F = $f_code, $corner: no figures"
            continue
        }
        lassign $span low low_code high high_code
        lassign [meas::value_range [pick $figures f0]] f0_low - f0_high -
        set line [format "#   F = %d, %s: Q %.3f (Q = %d) to %.2f (Q = %d), %d backward steps" \
            $f_code $corner $low $low_code $high $high_code [meas::backward_steps [lreverse $qs]]]
        foreach code {31 62 124 248} {
            append line [format ", %s at %d" [lindex [lindex $columns end] $code] $code]
        }
        append line [format ", f0 %.4g to %.4g kHz" [expr {$f0_low / 1e3}] [expr {$f0_high / 1e3}]]
        lappend summary $line
    }
}

# TABLE

set rows [code_rows $codes $columns]
set header [record_header "Q over the Q word at F = [join $f_codes {, }]" q_word.tcl]
lappend header \
    "# One AC sweep per Q code ($points_per_decade points a decade from a quarter to four times the model bench's" \
    "# model f0 at that F code and corner, codes set in place), the input at the fixture's 1 kOhm sources" \
    "# and the outputs loaded with 0.1 pF. Q is the geometric mean of the band-pass half-power frequencies" \
    "# over their difference. Backward steps count Q codes whose Q is not below that of the code before." \
    "# Over the codes with a figure:" {*}$summary {*}[missing_lines $missing "Q ="]
write_record [file join $root doc records model_q_word.txt] $header $names $rows
