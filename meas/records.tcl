# LONG RECORDS

namespace eval meas {
    variable half_power_points 5      ;# fewest sweep points between the band-pass half-power points
}

# Pole frequency and Q of one code's AC sweep (frequency, lp_deg, bp_db).
# A low-pass phase that rises instead of falling is named as such, because
# the band-pass peak of an unstable section still gives a Q. A peak too
# sharp for the grid gives no Q rather than a wrong one, so the half-power
# band must hold a few sweep points.
proc meas::section_figures {table} {
    variable half_power_points

    set name [dict get $table name]
    set freqs [frequencies $table]
    lassign [columns $table lp_deg bp_db] lp_deg bp_db
    if {[catch {pole_frequency_near $freqs $lp_deg} f0]} {
        set phase [unwrap $lp_deg]
        if {[tcl::mathfunc::max {*}$phase] >= [lindex $phase 0] + 90.0} {
            fail "$name: low-pass phase rises by 90 degrees, so the poles lie in the right half-plane"
        }
        fail "$name: $f0"
    }
    if {[catch {bandpass $freqs $bp_db} bp]} {
        fail "$name: $bp"
    }
    set inside 0
    foreach f $freqs {
        if {$f > [dict get $bp low] && $f < [dict get $bp high]} {
            incr inside
        }
    }
    if {$inside < $half_power_points} {
        fail "$name: $inside sweep points between the half-power points, fewer than $half_power_points"
    }
    return [dict create f0 $f0 q [dict get $bp q]]
}

# Smallest and largest figure with their indices, the first where several
# are equal. An empty entry is a code without a figure and is passed over.
proc meas::value_range {values} {
    set low {}
    set high {}
    set index 0
    foreach value $values {
        if {$value ne ""} {
            if {![string is double -strict $value]} {
                fail "'$value' is not a number"
            }
            if {$low eq "" || $value < $low} {
                set low $value
                set low_index $index
            }
            if {$high eq "" || $value > $high} {
                set high $value
                set high_index $index
            }
        }
        incr index
    }
    if {$low eq ""} {
        fail "no figures"
    }
    return [list $low $low_index $high $high_index]
}

# Figures not above the figure before them, over the entries that have one
proc meas::backward_steps {values} {
    set count 0
    set previous {}
    foreach value $values {
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "'$value' is not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            incr count
        }
        set previous $value
    }
    return $count
}
