#!/usr/bin/env tclsh
# usage (from the project root, after the model bench): tclsh records/code_map.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

set codes [integer_list 0 255]
set q_code 64
set sweep "dec 200 1k 40meg"
set bench_codes {6 28 55 110 167 255}

# SWEEPS

set names code
set columns {}
set summary {}
set missing [dict create]
foreach corner $corners {
    set folder [file join $root build records code_map $corner]
    lassign [sweep_figures $codes {
        word_sweep $folder $corner "KHN biquad model over the frequency word, $corner" f $codes q $q_code $sweep
    }] figures reasons
    set poles [pick $figures f0]
    set qs [pick $figures q]
    lappend names f0_khz_$corner q_$corner
    lappend columns [lmap value $poles {cell [expr {$value eq "" ? "" : $value / 1e3}] %.4g}] \
        [lmap value $qs {cell $value %.4f}]
    add_missing_codes missing $codes $reasons "at $corner"

    if {[catch {meas::value_range $poles} span]} {
        lappend summary "#   $corner: no figures"
        continue
    }
    lassign $span low low_code high high_code
    lassign [meas::value_range $qs] q_low q_low_code q_high q_high_code
    lappend summary [format "#   %s: f0 %.4g kHz (F = %d) to %.4g MHz (F = %d), %d backward steps, Q %.3f (F = %d) to %.3f (F = %d)" \
        $corner [expr {$low / 1e3}] $low_code [expr {$high / 1e6}] $high_code [meas::backward_steps $poles] \
        $q_low $q_low_code $q_high $q_high_code]

    # against the model bench's own sweep at its six codes
    set worst 0.0
    foreach code $bench_codes {
        set pole [lindex $poles $code]
        if {$pole ne ""} {
            set worst [expr {max($worst, 100.0 * abs($pole / [bench_pole $corner $code] - 1))}]
        }
    }
    lappend summary [format "#   %s: f0 within %.2f %% of the model bench's model f0 at F = %s" \
        $corner $worst [join $bench_codes {, }]]
}

# TABLE

set rows [code_rows $codes $columns]
set header [record_header "Pole frequency f0 and Q over the frequency word F, Q code $q_code" code_map.tcl]
lappend header \
    "# One AC sweep per code ($sweep, codes set in place), the input at the fixture's 1 kOhm sources and" \
    "# the outputs loaded with 0.1 pF. f0 is where the low-pass phase has fallen 90 degrees from DC, and Q" \
    "# is the geometric mean of the band-pass half-power frequencies over their difference." \
    "# Over the codes with a figure:" {*}$summary {*}[missing_lines $missing "F ="]
write_record [file join $root doc records model_code_map.txt] $header $names $rows
