#!/usr/bin/env tclsh
# usage (from the project root, after the model bench): tclsh records/thd.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

set f_code 55
set q_code 64
set amplitudes {25 50 100 200 400}                 ;# mVpp differential, at 100 kHz
set frequencies {10e3 20e3 50e3 100e3 200e3 500e3 1e6}   ;# Hz, at 100 mVpp
set points_per_period 2000
set record_periods 4
set settle_time 20e-6          ;# s, at least two periods
set harmonics $meas::thd_harmonics

# Low-pass record of whole periods after the settling time, with the
# output pairs for the operating-point check. At tt, five cases moved by at
# most 0.15 dB between 500 and 2000 points a period and between reltol
# 1e-5 and 1e-7.
proc thd_deck {corner vpp frequency} {
    global f_code q_code points_per_period record_periods settle_time
    set period [expr {1.0 / $frequency}]
    set settle [expr {max(2, int(ceil($settle_time / $period - 1e-9)))}]
    set step [format %.6g [expr {$period / $points_per_period}]]
    set amplitude [expr {$vpp / 4e3}]
    set deck [model_deck "KHN biquad model low-pass distortion, $vpp mVpp at $frequency Hz, $corner" $corner \
        "vsp sp 0 dc {vicm} sin({vicm} $amplitude $frequency)\nvsn sn 0 dc {vicm} sin({vicm} -$amplitude $frequency)"]
    append deck ".options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set wr_vecnames
set wr_singlescale
op
let supply = v(vdd)
let code = $f_code
[meas::code_bits @v.xdrive.vfBIT\[dc\]]
let code = $q_code
[meas::code_bits @v.xdrive.vqBIT\[dc\]]
tran $step [format %.6g [expr {($settle + $record_periods) * $period}]] [format %.6g [expr {$settle * $period}]] $step
linearize
let lp = v(lpp)-v(lpn)
let vin = v(sp)-v(sn)
wrdata thd.dat lp vin vcm hpp hpn bpp bpn lpp lpn
.endc
.end
"
    return $deck
}

# CASES
# The 100 mVpp, 100 kHz case belongs to both sweeps and is run once.

set cases {}
foreach vpp $amplitudes {
    lappend cases [list amplitude $vpp 100e3]
}
foreach frequency $frequencies {
    lappend cases [list frequency 100 $frequency]
}

set results [dict create]
set missing [dict create]
foreach corner $corners {
    set corner_failure [catch {bench_folder $corner} reason]
    if {$corner_failure} {
        add_missing missing [meas::one_line $reason] "at $corner" "every case"
    }
    foreach case $cases {
        lassign $case sweep vpp frequency
        set key [list $corner $vpp $frequency]
        if {[dict exists $results $key]} {
            continue
        }
        if {$corner_failure} {
            dict set results $key {}
            continue
        }
        set folder [file join $root build records thd $corner [format %gmvpp_%gkhz $vpp [expr {$frequency / 1e3}]]]
        if {[catch {
            file delete -force $folder
            spice $folder thd [thd_deck $corner $vpp $frequency]
            set table [meas::read_table [file join $folder thd.dat]]
            meas::check_operating_point $table
            meas::record_thd thd.dat [meas::scale $table 3] [meas::column $table lp] [meas::column $table vin] \
                $frequency $harmonics
        } result]} {
            dict set results $key {}
            add_missing missing [meas::one_line $result] "at $corner" [format "%g mVpp at %g kHz" $vpp [expr {$frequency / 1e3}]]
        } else {
            dict set results $key $result
        }
    }
}

# TABLE

set names {sweep vin_mvpp f_khz}
foreach corner $corners {
    lappend names thd_dbc_$corner
}
foreach corner $corners {
    lappend names gain_db_$corner
}
set rows {}
foreach case $cases {
    lassign $case sweep vpp frequency
    set row [list $sweep $vpp [format %g [expr {$frequency / 1e3}]]]
    foreach figure {thd_db gain_db} {
        foreach corner $corners {
            set result [dict get $results [list $corner $vpp $frequency]]
            lappend row [cell [expr {$result eq "" ? "" : [dict get $result $figure]}] %.2f]
        }
    }
    lappend rows $row
}

set summary {}
foreach corner $corners {
    foreach sweep {amplitude frequency} {
        set labels {}
        set values {}
        foreach case $cases {
            if {[lindex $case 0] eq $sweep} {
                set result [dict get $results [list $corner {*}[lrange $case 1 2]]]
                lappend values [expr {$result eq "" ? "" : [dict get $result thd_db]}]
                lappend labels [format "%g mVpp at %g kHz" [lindex $case 1] [expr {[lindex $case 2] / 1e3}]]
            }
        }
        if {[catch {meas::value_range $values} span]} {
            lappend summary "#   $corner, $sweep sweep: no figures"
            continue
        }
        lassign $span low low_index high high_index
        lappend summary [format "#   %s, %s sweep: %.1f dBc (%s) to %.1f dBc (%s)" $corner $sweep \
            $low [lindex $labels $low_index] $high [lindex $labels $high_index]]
    }
}

set header [record_header "Low-pass THD over input amplitude and frequency at F = $f_code, Q code $q_code" thd.tcl]
lappend header \
    "# Transient per case with a differential sine at the fixture's 1 kOhm sources and 0.1 pF loads:" \
    "# $points_per_period points a period, [format %g [expr {$settle_time * 1e6}]] us (at least two periods) to settle, then a record of\
$record_periods whole periods." \
    "# THD is the power of harmonics 2 to $harmonics against the fundamental of the differential low-pass output, and" \
    "# gain is that of the fundamental from the differential source voltage, ahead of the 1 kOhm resistors." \
    "# The 100 mVpp, 100 kHz case is one run, listed in both sweeps." \
    "# Over each sweep:" {*}$summary {*}[missing_lines $missing {}]
write_record [file join $root doc records model_thd.txt] $header $names $rows
