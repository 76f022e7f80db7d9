# DISTORTION

# Writes thd.dat: periods of 100 kHz at points samples each, both end
# points kept when closed is set. Options set the low-pass gain in dB, the
# harmonic amplitudes (dict of harmonic to volts) and the vin frequency.
proc write_thd {folder args} {
    set options [dict merge {periods 5 points 200 closed 1 start 50e-6 gain -0.4 \
        harmonics {2 2e-4 3 1e-3 5 3e-4 11 5e-3} source 100e3 op {} jitter {}} $args]
    dict with options {}
    set pi $support::pi
    set step [expr {10e-6 / $points}]
    set count [expr {$periods * $points + ($closed ? 1 : 0)}]
    set amplitude [expr {0.05 * pow(10.0, $gain / 20.0)}]
    set op [op_values $op]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$start + $index * $step}]
        if {$jitter ne "" && $index == [lindex $jitter 0]} {
            set t [expr {$t + [lindex $jitter 1] * $step}]
        }
        set phase [expr {2.0 * $pi * 100e3 * ($t - $start)}]
        set lp [expr {0.01 + $amplitude * sin($phase + 0.3)}]
        foreach {harmonic size} $harmonics {
            set lp [expr {$lp + $size * sin($harmonic * $phase + $harmonic)}]
        }
        set vin [expr {0.05 * sin(2.0 * $pi * $source * ($t - $start))}]
        lappend rows [list $t $lp $vin {*}[dict values $op]]
    }
    write_rows [file join $folder thd.dat] [list time lp vin {*}[dict keys $op]] $rows
}

proc expected_thd {fundamental harmonics} {
    set sum 0.0
    foreach {harmonic size} $harmonics {
        if {$harmonic <= 10} {
            set sum [expr {$sum + $size ** 2}]
        }
    }
    return [expr {10.0 * log10($sum / $fundamental ** 2)}]
}

test thd_known_harmonics {
    set folder [scratch_folder]
    write_thd $folder
    set figures [post_figures thd $folder]
    set fundamental [expr {0.05 * pow(10.0, -0.4 / 20.0)}]
    expect_close thd_db [dict get $figures thd_db] [expected_thd $fundamental {2 2e-4 3 1e-3 5 3e-4}] 0.02
    expect_close gain_db [dict get $figures gain_db] -0.4 0.005
}

test thd_open_record_and_other_harmonics {
    set folder [scratch_folder]
    set harmonics {4 5e-4 7 2e-4 10 1e-4 12 1e-2}
    write_thd $folder closed 0 periods 3 points 150 gain 0.7 harmonics $harmonics start 0
    set figures [meas::bench_thd $folder]
    set fundamental [expr {0.05 * pow(10.0, 0.7 / 20.0)}]
    expect_close thd_db [dict get $figures thd_db] [expected_thd $fundamental $harmonics] 0.02
    expect_close gain_db [dict get $figures gain_db] 0.7 0.005
}

test thd_gain_limit {
    set folder [scratch_folder]
    write_thd $folder gain 0.9
    expect_close gain_db [dict get [meas::bench_thd $folder] gain_db] 0.9 0.005
    foreach gain {1.2 -1.2 6.02 -40} {
        write_thd $folder gain $gain
        expect_post_fails thd $folder "*gain*"
    }
}

test thd_fails_on_bad_record {
    set folder [scratch_folder]
    write_thd $folder periods 4 points 200 closed 0
    set path [file join $folder thd.dat]
    set lines [split [string trim [read_text $path]] \n]
    write_text $path "[join [lrange $lines 0 end-100] \n]\n"
    expect_post_fails thd $folder "*whole number*"

    write_thd $folder jitter {400 0.05}
    expect_post_fails thd $folder "*not uniformly sampled near row 401*"

    write_thd $folder source 200e3
    expect_post_fails thd $folder "*not a 100000 Hz sine*"

    write_thd $folder points 18 periods 5
    expect_post_fails thd $folder "*too few*"

    write_thd $folder
    edit_column $path lp {apply {{row value} {return 0.0}}}
    expect_post_fails thd $folder "*no fundamental*"

    write_thd $folder
    edit_column $path lpp {apply {{row value} {expr {$row == 500 ? $value + 0.2 : $value}}}}
    expect_post_fails thd $folder "*row 501: lp common mode*"

    write_thd $folder op {tail_bp 0.029}
    expect_post_fails thd $folder "*tail_bp*"

    write_thd $folder
    corrupt_field $path 0 2 vsrc
    expect_post_fails thd $folder "*no column vin*"

    write_thd $folder
    corrupt_field $path 300 1 ""
    expect_post_fails thd $folder "*line 301 has 11 fields*"
}
