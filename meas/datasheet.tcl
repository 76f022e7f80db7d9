package require meas

# DATASHEET FIGURES

# Figures of one resp run for the datasheet: f0 in Hz and Q as the bench
# takes them, the high-pass gain at 10·f0 and at the top of the sweep, and
# the low-pass gain at 5·f0 and 10·f0, in dB
proc meas::response_figures {table} {
    set freqs [frequencies $table]
    lassign [columns $table lp_db lp_deg bp_db hp_db] lp_db lp_deg bp_db hp_db

    set f0 [pole_frequency $freqs $lp_deg]
    set q [dict get [bandpass $freqs $bp_db] q]
    return [dict create f0 $f0 q $q \
        hp_10 [at_frequency $freqs $hp_db [expr {10.0 * $f0}] "high-pass gain"] \
        hp_top [lindex $hp_db end] \
        lp_5 [at_frequency $freqs $lp_db [expr {5.0 * $f0}] "low-pass gain"] \
        lp_10 [at_frequency $freqs $lp_db [expr {10.0 * $f0}] "low-pass gain"]]
}

proc meas::percent_change {nominal value} {
    if {$nominal <= 0} {
        fail "nominal value [format %.4g $nominal] is not positive"
    }
    return [expr {100.0 * ($value - $nominal) / $nominal}]
}

# Rows of code and f0 in kHz, one column a sweep_f0.dat, for codes that
# every file holds in the same order
proc meas::f0_by_code {paths} {
    if {![llength $paths]} {
        fail "no sweep_f0.dat given"
    }
    set codes {}
    set columns {}
    foreach path $paths {
        set table [read_table $path]
        set these [column $table code]
        if {![llength $codes]} {
            set codes $these
        } elseif {$these ne $codes} {
            fail "[file tail [file dirname $path]]/[dict get $table name]: codes differ from the first file's"
        }
        lappend columns [lmap f0 [column $table f0_hz] {expr {$f0 / 1e3}}]
    }

    set rows {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        set row [list [expr {round([lindex $codes $index])}]]
        foreach column $columns {
            lappend row [lindex $column $index]
        }
        lappend rows $row
    }
    return $rows
}

# RUN FOLDERS

# signoff sim names each run folder CORNER or CORNER_NAME_VALUE..., as in
# tt_fcode_6.0_irefscale_0.8. Returns the one folder of bench at corner
# whose settings are exactly those given, values compared as numbers.
proc meas::find_run {root bench corner settings} {
    set found {}
    foreach folder [glob -nocomplain -types d -directory [file join $root spec $bench] *] {
        set name [file tail $folder]
        if {$name eq $corner} {
            set pairs {}
        } elseif {[string first ${corner}_ $name] == 0} {
            set pairs [split [string range $name [string length $corner]+1 end] _]
        } else {
            continue
        }
        if {[llength $pairs] % 2 || [dict size $pairs] != [dict size $settings]} {
            continue
        }
        set match 1
        dict for {key value} $settings {
            if {![dict exists $pairs $key] || ![string is double -strict [dict get $pairs $key]]
                    || [dict get $pairs $key] != $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $folder
        }
    }
    set wanted [string trim "$corner $settings"]
    if {![llength $found]} {
        fail "no $bench run at $wanted under $root"
    }
    if {[llength $found] > 1} {
        fail "[llength $found] $bench runs at $wanted under $root"
    }
    return [lindex $found 0]
}
