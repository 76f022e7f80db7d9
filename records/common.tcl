set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

set corners {tt ss_hot ss_cold ff_cold}
set bench_root [file join $root build records model]

# REVISION

proc revision {} {
    global env root
    if {[info exists env(RECORDS_REVISION)] && $env(RECORDS_REVISION) ne ""} {
        return $env(RECORDS_REVISION)
    }
    set revision [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain] ne ""} {
        append revision " with uncommitted changes"
    }
    return $revision
}

# MODEL BENCH RESULTS

proc bench_folder {corner} {
    global bench_root
    set folder [file join $bench_root spec model $corner]
    if {![file isfile [file join $folder khn_model.lib]]} {
        set log [file join $folder command.log]
        if {[file isfile $log]} {
            error "the model bench gave no model card ([meas::one_line [meas::read_text $log]])"
        }
        error "no model card in $folder (run the model bench first)"
    }
    return $folder
}

# Supply and temperature of the corner, as the model bench's own model deck
# set them
proc corner_settings {corner} {
    set deck [meas::read_text [file join [bench_folder $corner] model.sp]]
    if {![regexp -line {^\.param vdd=(\S+)$} $deck -> vdd] || ![regexp -line {^\.temp (\S+)$} $deck -> temp]} {
        error "model.sp at $corner holds no .param vdd or .temp line"
    }
    return [list $vdd $temp]
}

# Model pole frequency of the bench at code, from model_poles.dat
proc bench_pole {corner code} {
    set table [meas::read_table [file join [bench_folder $corner] model_poles.dat]]
    set index [lsearch -exact -real [meas::column $table code] $code]
    if {$index < 0} {
        error "model_poles.dat at $corner has no code $code"
    }
    return [lindex [meas::column $table f0_model_hz] $index]
}

# DECKS

# The model in the khn_drive fixture, with the model bench's card
proc model_deck {title corner sources} {
    global root
    lassign [corner_settings $corner] vdd temp
    return "$title
.param vdd=$vdd
.temp $temp
.include [file join $root benches khn_bench.spice]
.include [file join [bench_folder $corner] khn_model.lib]
vdd vdd 0 {vdd}
$sources
vpd pds 0 0
xdrive sp sn pds inp inn pd iref f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 hpp hpn bpp bpn lpp lpn khn_drive
nmodel inp inn hpp hpn bpp bpn lpp lpn f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 pd iref vcm vdd 0 khn_model
"
}

# Control lines that hold the fixed word at fixed_code and run one AC
# sweep for every code of word, each written to PREFIX_CODE.dat with lp_deg
# and bp_db
proc code_loop {word codes fixed_word fixed_code sweep prefix} {
    return "let supply = v(vdd)
set supply_text = \$&supply
let code = $fixed_code
[meas::code_bits @v.xdrive.v${fixed_word}BIT\[dc\]]
foreach code_text $codes
    let supply = \$supply_text
    let code = \$code_text
[meas::code_bits @v.xdrive.v${word}BIT\[dc\]]
    ac $sweep
    let lp_deg = 180/pi*cph(v(lpp)-v(lpn))
    let bp_db = db(v(bpp)-v(bpn))
    wrdata ${prefix}_{\$code_text}.dat lp_deg bp_db
    destroy \$curplot
end"
}

# f0 and Q of every code of word over one AC sweep each, as a list of
# {f0 q} dicts, with an empty entry and its reason where a code gives none
proc word_sweep {folder corner title word codes fixed_word fixed_code sweep} {
    file delete -force $folder
    set deck [model_deck $title $corner "vsp sp 0 dc {vicm} ac 0.5\nvsn sn 0 dc {vicm} ac 0.5 180"]
    append deck ".control
set wr_vecnames
set wr_singlescale
op
[code_loop $word $codes $fixed_word $fixed_code $sweep code]
.endc
.end
"
    spice $folder sweep $deck
    set figures {}
    set reasons {}
    foreach code $codes {
        if {[catch {meas::section_figures [meas::read_table [file join $folder code_$code.dat]]} result]} {
            lappend figures {}
            lappend reasons [regsub {^code_[0-9]+\.dat: } [meas::one_line $result] {}]
        } else {
            lappend figures $result
            lappend reasons {}
        }
    }
    return [list $figures $reasons]
}

# One figure of each code's dict, empty where the code gave none
proc pick {figures name} {
    return [lmap entry $figures {expr {$entry eq "" ? "" : [dict get $entry $name]}}]
}

# Runs one deck in folder with the model bench's ngspice start-up file,
# which loads the compiled model and keeps ngspice to one thread
proc spice {folder name text} {
    global bench_root
    meas::run_spice $folder $name $text [file join $bench_root spice]
}

# TABLES

# Rows of a table from a list of codes and one list per column indexed by code
proc code_rows {codes columns} {
    set rows {}
    foreach code $codes {
        set row [list $code]
        foreach column $columns {
            lappend row [lindex $column $code]
        }
        lappend rows $row
    }
    return $rows
}

proc integer_list {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# A figure, or none where the code gave none
proc cell {value format} {
    if {$value eq ""} {
        return none
    }
    return [format $format $value]
}

# Runs of consecutive integers as "0 to 5, 9"; other items joined as they are
proc compress {items} {
    if {[lsearch -not -regexp $items {^[0-9]+$}] >= 0} {
        return [join $items {, }]
    }
    set parts {}
    set first {}
    foreach item [concat $items {{}}] {
        if {$first ne "" && ($item eq "" || $item != $last + 1)} {
            lappend parts [expr {$last == $first ? $first : "$first to $last"}]
            set first {}
        }
        if {$first eq ""} {
            set first $item
        }
        set last $item
    }
    return [join $parts {, }]
}

# Missing figures are kept as a dict of {reason place} to items, codes or
# cases, and written as comment lines grouped by reason.
proc add_missing {name reason place item} {
    upvar 1 $name missing
    dict lappend missing [list $reason $place] $item
}

# Figures and reasons of word_sweep, run by script in the caller, or the
# failure as the reason of every code
proc sweep_figures {codes script} {
    if {[catch {uplevel 1 $script} result]} {
        set reason [meas::one_line $result]
        return [list [lrepeat [llength $codes] {}] [lrepeat [llength $codes] $reason]]
    }
    return $result
}

# Every code without a figure, under its reason and the place
proc add_missing_codes {name codes reasons place} {
    upvar 1 $name missing
    foreach code $codes reason $reasons {
        if {$reason ne ""} {
            add_missing missing $reason $place $code
        }
    }
}

proc missing_lines {missing word} {
    if {![dict size $missing]} {
        return [list "# Every code and case gave a figure."]
    }
    set lines [list "# No figure (written as none):"]
    dict for {key items} $missing {
        lassign $key reason place
        lappend lines "#   [string trim "$word [compress $items]"] $place: $reason"
    }
    return $lines
}

# Header of every record table
proc record_header {title script} {
    return [list \
        "# $title" \
        "# Generated by records/$script, run by `make records`, at revision [revision]." \
        "# Every figure comes from the Verilog-A model (model/khn_biquad.va) with the parameters that the" \
        "# model bench (benches/model.tcl) took at the same corner, not from the transistors."]
}

proc write_record {path header names rows} {
    set widths [lmap name $names {string length $name}]
    foreach row $rows {
        set index 0
        foreach field $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set lines $header
    foreach row [linsert $rows 0 $names] {
        set fields {}
        foreach field $row width $widths {
            lappend fields [format %${width}s $field]
        }
        lappend lines [join $fields "  "]
    }
    file mkdir [file dirname $path]
    meas::write_text $path "[join $lines \n]\n"
    puts "wrote [file tail $path]"
}
