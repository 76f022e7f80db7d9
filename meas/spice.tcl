# FILES AND NGSPICE RUNS
# shared by the model bench and the long records

proc meas::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc meas::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Writes deck NAME.sp into folder and runs it there, with the ngspice
# start-up file of init where one is given. ngspice does not always exit
# non-zero on a failed analysis, so its log is searched as well.
proc meas::run_spice {folder name text {init ""}} {
    file mkdir $folder
    write_text [file join $folder $name.sp] $text
    set command [list sh -c "cd '$folder' && exec ngspice -b $name.sp > $name.log 2>&1"]
    if {$init ne ""} {
        if {![file isfile [file join $init .spiceinit]]} {
            error "no .spiceinit in $init"
        }
        set command [list env SPICE_USERINIT_DIR=$init {*}$command]
    }
    set status [catch {exec {*}$command} message]
    set lines [split [read_text [file join $folder $name.log]] \n]
    set errors [lsearch -all -inline -regexp $lines {^(Error|ERROR)|[Ee]rror:|simulation\(s\) aborted|incomplete or empty netlist}]
    if {$status || [llength $errors]} {
        set reason [expr {[llength $errors] ? [lindex $errors 0] : $message}]
        error "$name.sp failed: [string trim $reason]"
    }
}

# Control lines that set the eight code sources named by source, with BIT
# standing for the bit, to the vector code of the current plot
proc meas::code_bits {source} {
    set lines {}
    foreach bit {0 1 2 3 4 5 6 7} {
        lappend lines "    let level = (floor(code/2^$bit) - 2*floor(code/2^[expr {$bit + 1}]))*supply"
        lappend lines "    alter [string map [list BIT $bit] $source] = \$&level"
    }
    return [join $lines \n]
}
