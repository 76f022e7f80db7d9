namespace eval support {
    variable passed 0
    variable failed 0
    variable scratch {}
    variable folders 0
    variable pi 3.141592653589793
}

# HARNESS

proc test {name body} {
    if {[catch {apply [list {} $body ::]} message]} {
        incr support::failed
        puts "FAIL $name: [meas::one_line $message]"
    } else {
        incr support::passed
        puts "pass $name"
    }
}

proc expect_close {label actual expected tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$label is $actual, expected $expected within $tolerance"
    }
}

proc expect_relative {label actual expected fraction} {
    expect_close $label $actual $expected [expr {abs($expected) * $fraction}]
}

proc expect_equal {label actual expected} {
    if {$actual ne $expected} {
        error "$label is '$actual', expected '$expected'"
    }
}

# Script must raise a measurement error whose message matches pattern
proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# FILES

proc scratch_folder {} {
    variable support::scratch
    if {$support::scratch eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set support::scratch [file join $base meas_tests_[pid]]
        file delete -force $support::scratch
        file mkdir $support::scratch
    }
    set folder [file join $support::scratch run[incr support::folders]]
    file mkdir $folder
    return $folder
}

proc remove_scratch {} {
    if {$support::scratch ne ""} {
        file delete -force $support::scratch
    }
}

proc write_rows {path names rows} {
    meas::write_table $path $names $rows
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Operating-point columns of a healthy circuit, with overrides as a dict
proc op_values {{overrides {}}} {
    set values [dict create vcm 0.9 hpp 0.91 hpn 0.89 bpp 0.93 bpn 0.87 lpp 0.88 lpn 0.92 \
        tail_hp 0.2 tail_lp 0.21]
    return [dict merge $values $overrides]
}

# The operating point, and the same point as the warm-started benches write
# it again after reading their netlist back, with the count of nodes that
# the warm start left out
proc write_op {folder {overrides {}}} {
    set values [op_values $overrides]
    foreach name {op.dat warm_op.dat} {
        write_rows [file join $folder $name] [list frequency {*}[dict keys $values]] \
            [list [list 1e3 {*}[dict values $values]]]
    }
    write_warm_left $folder
}

# Written as the warm-start script writes it, with grep's counts
proc write_warm_left {folder {ladder 160} {bits 66} {loads 90} {resistors 228}} {
    write_text [file join $folder warm_left.dat] " ladder_nodes code_bits switched_loads resistor_nodes\n $ladder $bits $loads $resistors\n"
}

# Rewrites column name of a data file through a command prefix that takes
# the row index and the old value
proc edit_column {path name command} {
    set table [meas::read_table $path]
    set names [dict get $table names]
    set rows {}
    for {set row 0} {$row < [dict get $table count]} {incr row} {
        set values {}
        foreach column $names {
            set value [lindex [dict get $table data $column] $row]
            if {$column eq $name} {
                set value [{*}$command $row $value]
            }
            lappend values $value
        }
        lappend rows $values
    }
    write_rows $path $names $rows
}

# Replaces the field at row (0 for the header) and column by text
proc corrupt_field {path row column text} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields $column $text
    lset lines $row " [join $fields { }]"
    write_text $path "[join $lines \n]\n"
}

# COMMAND LINE

proc run_post {bench folder} {
    set output_file [file join $support::scratch stdout.txt]
    set error_file [file join $support::scratch stderr.txt]
    set script [file join $::root meas post.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $script $bench $folder > $output_file 2> $error_file} \
            message options]} {
        set details [dict get $options -errorcode]
        if {[lindex $details 0] ne "CHILDSTATUS"} {
            error "post.tcl did not run: $message"
        }
        set code [lindex $details 2]
    }
    return [dict create code $code out [string trim [read_text $output_file]] \
        err [string trim [read_text $error_file]]]
}

# Figures printed by a successful run, as a dict
proc post_figures {bench folder} {
    set result [run_post $bench $folder]
    if {[dict get $result code] != 0} {
        error "$bench exited [dict get $result code]: [dict get $result err]"
    }
    set figures {}
    foreach line [split [dict get $result out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$bench printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A failing run exits non-zero, prints nothing and gives one reason line
proc expect_post_fails {bench folder {pattern *}} {
    set result [run_post $bench $folder]
    if {[dict get $result code] == 0} {
        error "$bench exited 0 and printed '[dict get $result out]'"
    }
    if {[dict get $result out] ne ""} {
        error "$bench printed '[dict get $result out]' while failing"
    }
    set reason [dict get $result err]
    if {$reason eq "" || [llength [split $reason \n]] != 1} {
        error "$bench gave the reason '$reason', not one line"
    }
    if {![string match -nocase $pattern $reason]} {
        error "reason '$reason' does not match '$pattern'"
    }
}

# SIGNALS

proc log_grid {start stop per_decade} {
    set count [expr {round(log10($stop / double($start)) * $per_decade)}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [expr {$start * pow(10.0, $index / double($per_decade))}]
    }
    return $grid
}

proc degrees {radians} {
    return [expr {$radians * 180.0 / $support::pi}]
}

# Ideal second-order sections at frequency f: magnitude in dB and phase in
# degrees of low-pass, band-pass (peak gain 2) and high-pass
proc biquad_point {f f0 q} {
    set x [expr {$f / $f0}]
    set real [expr {1.0 - $x * $x}]
    set imag [expr {$x / $q}]
    set size [expr {hypot($real, $imag)}]
    set angle [degrees [expr {atan2($imag, $real)}]]
    set lp_db [expr {-20.0 * log10($size)}]
    set bp_db [expr {20.0 * log10(2.0 * $x / $q / $size)}]
    set hp_db [expr {20.0 * log10($x * $x / $size)}]
    return [list $lp_db [expr {-$angle}] $bp_db [expr {90.0 - $angle}] $hp_db [expr {180.0 - $angle}]]
}
