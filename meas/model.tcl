# MODEL PARAMETERS

namespace eval meas {
    variable model_frequency 1e6      ;# Hz, where the transconductor's AC figures are taken
}

# Full-scale transconductance and the division ratio of every code from the
# DC code sweep of one transconductor (codes.dat, the differential output
# current for an input step of step volts). G_u is the undivided core's,
# 256/255 of code 255's, so that alpha(N) is N/256 on an exact ladder.
proc meas::alpha_table {table step} {
    variable codes

    set name [dict get $table name]
    lassign [columns $table code iout] code_list currents
    if {[llength $code_list] != $codes} {
        fail "$name: [llength $code_list] codes, not $codes"
    }
    set expected 0
    foreach code $code_list {
        if {$code != $expected} {
            fail "$name: holds code $code where $expected belongs"
        }
        incr expected
    }
    set full [lindex $currents end]
    if {$full <= 0} {
        fail "$name: code [expr {$codes - 1}] gives no positive current"
    }
    set gu [expr {$full / $step * $codes / ($codes - 1.0)}]
    set alphas [lmap current $currents {expr {$current / $step / $gu}}]
    return [list $gu $alphas]
}

# Input range of the tanh stage from a DC input sweep symmetric about zero:
# where the odd part of the transfer, (i(v) - i(-v))/2, has fallen 10 %
# below gm*v, as vlin*tanh(v/vlin) does at v = 0.58381*vlin. The odd part
# leaves out the offset and the even-order terms.
proc meas::tanh_range {table gm} {
    set name [dict get $table name]
    set inputs [scale $table 3]
    set currents [column $table iout]
    if {$gm <= 0} {
        fail "$name: transconductance is not positive"
    }
    set count [llength $inputs]
    set middle [expr {$count / 2}]
    if {$count % 2 == 0 || abs([lindex $inputs $middle]) > 1e-9} {
        fail "$name: the input sweep is not symmetric about zero"
    }
    for {set step 1} {$step <= $middle} {incr step} {
        if {abs([lindex $inputs $middle+$step] + [lindex $inputs $middle-$step]) > 1e-9} {
            fail "$name: the input sweep is not symmetric about zero"
        }
    }
    set previous_v 0.0
    set previous_ratio 1.0
    for {set step 1} {$step <= $middle} {incr step} {
        set v [lindex $inputs $middle+$step]
        set odd [expr {([lindex $currents $middle+$step] - [lindex $currents $middle-$step]) / 2.0}]
        set ratio [expr {$odd / ($gm * $v)}]
        if {$step == 1 && $ratio <= 0.9} {
            fail [format "%s: the current at %.3g V is %.3f of gm times the input, the wrong sign or already limiting" \
                $name $v $ratio]
        }
        if {$ratio <= 0.9} {
            set crossing [expr {$previous_v + (0.9 - $previous_ratio) / ($ratio - $previous_ratio) * ($v - $previous_v)}]
            return [expr {$crossing / 0.58381}]
        }
        set previous_v $v
        set previous_ratio $ratio
    }
    fail [format "%s: the sweep to %.3g V does not compress the current by 10 %%" $name [lindex $inputs end]]
}

# Small-signal figures of one transconductor at the model frequency from
# ota_ac.dat: rows are frequencies, with the differential output current
# for a unit differential input (gm_re, gm_im, outputs held), the current
# into one input for a unit differential input (yin_re, yin_im), and the
# current into one output for a unit differential output (yout_re,
# yout_im). gm at the model frequency is taken against its value at the
# lowest frequency. Its fall in magnitude, 1/sqrt(1 + (omega*taup)^2), gives
# the pole taup, and the lag that the pole leaves becomes the delay tau of a
# first-order all-pass, whose phase is 2*atan(omega*tau/2). A gm that does not
# fall gives no pole, and a lag short of the pole's by under a microradian is
# rounding and leaves no delay.
proc meas::ota_small_signal {table} {
    variable model_frequency
    variable pi

    set name [dict get $table name]
    set freqs [frequencies $table]
    lassign [columns $table gm_re gm_im yin_re yin_im yout_re yout_im] gm_re gm_im yin_re yin_im yout_re yout_im
    set omega [expr {2 * $pi * $model_frequency}]
    foreach what {gm_re gm_im yin_im yout_re yout_im} {
        set value($what) [at_frequency $freqs [set $what] $model_frequency $what]
    }
    set low_re [lindex $gm_re 0]
    set low_im [lindex $gm_im 0]
    if {$low_re <= 0} {
        fail "$name: low-frequency transconductance is not positive"
    }
    set lag [expr {atan2($low_im, $low_re) - atan2($value(gm_im), $value(gm_re))}]
    if {$lag < 0 || $lag >= $pi / 2} {
        fail [format "%s: phase lag %.3f degrees at %.3g Hz is not between 0 and 90" \
            $name [expr {$lag * 180 / $pi}] $model_frequency]
    }
    set droop [expr {hypot($low_re, $low_im) / hypot($value(gm_re), $value(gm_im))}]
    set omega_low [expr {2 * $pi * [lindex $freqs 0]}]
    set taup [expr {$droop > 1 ? sqrt(($droop ** 2 - 1) / ($omega ** 2 - $droop ** 2 * $omega_low ** 2)) : 0.0}]
    set rest [expr {$lag - atan($omega * $taup) + atan($omega_low * $taup)}]
    if {$rest < -1e-6} {
        fail [format "%s: gm falls by %.3g %% at %.3g Hz, more than a pole with its %.3f degrees of lag" \
            $name [expr {100 * (1 - 1 / $droop)}] $model_frequency [expr {$lag * 180 / $pi}]]
    }
    if {$value(yout_re) <= 0} {
        fail "$name: output conductance is not positive"
    }
    return [dict create \
        tau [expr {2 * tan(max($rest, 0.0) / 2) / $omega}] \
        taup $taup \
        rout [expr {1.0 / $value(yout_re)}] \
        cout [expr {max(0.0, $value(yout_im) / $omega)}] \
        cin [expr {max(0.0, $value(yin_im) / $omega)}]]
}

# Resistances and capacitances of the filter's passives from passives.dat,
# one row, the current through each test element: r_* at 1 V DC and c_* at
# 1 V and the model frequency (imaginary part)
proc meas::passive_values {table} {
    variable model_frequency
    variable pi

    set name [dict get $table name]
    set omega [expr {2 * $pi * $model_frequency}]
    set values {}
    foreach column [dict get $table names] {
        set current [lindex [column $table $column] 0]
        if {$current <= 0} {
            fail "$name: $column is not positive"
        }
        if {[string match r_* $column]} {
            dict set values $column [expr {1.0 / $current}]
        } elseif {[string match c_* $column]} {
            dict set values $column [expr {$current / $omega}]
        }
    }
    foreach needed {r_sum c_sum r_lead c_lead r_mos c_mos c_int c_trim} {
        if {![dict exists $values $needed]} {
            fail "$name: no column $needed"
        }
    }
    return $values
}

# POLE FREQUENCY AGREEMENT

# Largest error of the model's pole frequency against the transistors', in
# percent of the transistors', over lists of equal length
proc meas::model_error {transistor model} {
    if {![llength $transistor] || [llength $transistor] != [llength $model]} {
        fail "[llength $transistor] transistor and [llength $model] model pole frequencies"
    }
    set worst 0.0
    foreach reference $transistor value $model {
        if {$reference <= 0 || $value <= 0} {
            fail "pole frequency $reference or $value is not positive"
        }
        set worst [expr {max($worst, 100.0 * abs($value / $reference - 1))}]
    }
    return $worst
}

# Pole frequency of each code's sweep, PREFIX_CODE.dat with frequency and
# lp_deg, in the order of codes
proc meas::code_poles {directory prefix code_list} {
    set poles {}
    foreach code $code_list {
        set table [read_table [file join $directory ${prefix}_$code.dat]]
        set freqs [frequencies $table]
        lappend poles [pole_frequency_near $freqs [column $table lp_deg]]
    }
    return $poles
}
