#!/usr/bin/env tclsh
# usage (from the project root, as a signoff command bench): tclsh benches/model.tcl

set root [pwd]
lappend auto_path [file join $root meas]
package require meas

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set directory $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

set sampled_codes {6 28 55 110 167 255}
set ota_code 128
set code_step 0.01        ;# V, the codes bench's differential input step

proc spice {name text} {
    global directory
    meas::run_spice $directory $name $text
}

# TRANSCONDUCTOR DECKS
# Bias, input and held outputs as in the codes bench

set ota_fixture {
.options klu
vdd vdd 0 {vdd}
biref 0 iref i=10u*(temper+273.15)/300.15
riref iref 0 10meg
vpd pd 0 0
xbias iref pd ib1 vdd vdd vdd vdd vcp vcm vdd vdd vdd vdd 0 khn_bias
ehold hold 0 vcm 0 1
}

proc ota_large_deck {} {
    global header netlist ota_fixture
    return "khn_ota large-signal transfer at full code
.include $header
.include $netlist
$ota_fixture
vdiff dn 0 0
einp inps vcm dn 0 0.5
einn inns vcm dn 0 -0.5
rinp inps inp 1k
rinn inns inn 1k
xota inp inn outp outn hold hold bo bo dbo dbo vcm ib1 vcp pd ib1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 khn_ota
vsensep outp hold 0
vsensen outn hold 0
.control
set wr_vecnames
set wr_singlescale
dc vdiff -0.4 0.4 0.02
let iout = i(vsensep) - i(vsensen)
wrdata ota_large.dat iout
.endc
.end
"
}

# Run 1 drives the inputs, run 2 the outputs, each differentially with 1 V.
proc ota_ac_deck {code} {
    global header netlist ota_fixture
    set bits {}
    foreach bit {7 6 5 4 3 2 1 0} {
        append bits "vb$bit b$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]\n"
    }
    return "khn_ota small-signal figures at code $code
.include $header
.include $netlist
$ota_fixture
$bits
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
voutp outp hold dc 0 ac 0
voutn outn hold dc 0 ac 0
xota inp inn outp outn hold hold bo bo dbo dbo vcm ib1 vcp pd ib1 vdd b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 khn_ota
.control
set wr_vecnames
set wr_singlescale
ac dec 10 1k 10meg
let gm_re = real(i(voutp) - i(voutn))
let gm_im = imag(i(voutp) - i(voutn))
let yin_re = real(-i(vinp)/0.5)
let yin_im = imag(-i(vinp)/0.5)
set forward = \$curplot
alter @vinp\[acmag\] = 0
alter @vinn\[acmag\] = 0
alter @voutp\[acmag\] = 0.5
alter @voutn\[acmag\] = 0.5
alter @voutn\[acphase\] = 180
ac dec 10 1k 10meg
let yout_re = real(-i(voutp)/0.5)
let yout_im = imag(-i(voutp)/0.5)
let gm_re = {\$forward}.gm_re
let gm_im = {\$forward}.gm_im
let yin_re = {\$forward}.yin_re
let yin_im = {\$forward}.yin_im
wrdata ota_ac.dat gm_re gm_im yin_re yin_im yout_re yout_im
.endc
.end
"
}

proc ota_codes_deck {} {
    global header netlist root
    set lines [split [meas::read_text [file join $root benches codes.sp]] \n]
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n[join [lrange $lines 1 end] \n]"
}

# PASSIVES
# Each element of the filter is simulated alone with its drawn size, a
# resistor from one end (r_*) or with both ends together for its
# capacitance to the substrate (c_*).

# Fields of one instance line of the filter netlist: the device and its w
# and l, or a capacitor's value
proc filter_element {text instance} {
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $instance} {
            continue
        }
        if {[string match c* $instance]} {
            return [spice_number [lindex $fields 3]]
        }
        set element [dict create device [lsearch -inline -glob $fields sky130_fd_pr__*]]
        foreach field $fields {
            if {[regexp {^(w|l)=(\S+)$} $field -> key value]} {
                dict set element $key $value
            }
        }
        if {![dict exists $element w] || ![dict exists $element l]} {
            error "spice/khn_filter.spice: $instance has no w and l"
        }
        return $element
    }
    error "spice/khn_filter.spice: no instance $instance"
}

# A SPICE value with its scale suffix, 20f or 1.5meg, as a number
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc passives_deck {filter} {
    global header
    set lines {}
    foreach {column instance nodes} {
        r_sum xrsuma {a1 0 0}   c_sum xrsuma {a2 a2 0}
        r_lead xlbpp {a3 0 0}   c_lead xlbpp {a4 a4 0}
        c_int xcbpp {a5 0}      c_trim xcsbpp {a6 0}
    } {
        set element [filter_element $filter $instance]
        lappend lines "v$column [lindex $nodes 0] 0 dc 0 ac 1"
        lappend lines "x$column $nodes [dict get $element device] w=[dict get $element w] l=[dict get $element l]"
        lappend measures "let $column = [expr {[string match r_* $column] ? {real} : {imag}}](-i(v$column))"
    }

    # the MOS part of the lead in triode at the output common mode, gate at VDD
    set element [filter_element $filter xmbpp]
    set size "[dict get $element device] w=[dict get $element w] l=[dict get $element l]"
    lappend lines "vgate gate 0 dc {vdd}" "vside side 0 dc {0.36*vdd}"
    lappend lines "vr_mos a7 0 dc {0.36*vdd} ac 1" "xr_mos a7 gate side 0 $size"
    lappend lines "vc_mos a8 0 dc {0.36*vdd} ac 1" "xc_mos a8 gate a8 0 $size"
    lappend measures "let r_mos = real(-i(vr_mos))" "let c_mos = imag(-i(vc_mos))"
    return "filter passives at this corner
.include $header
[join $lines \n]
.control
set wr_vecnames
set wr_singlescale
ac lin 1 1meg 1meg
[join $measures \n]
wrdata passives.dat r_sum c_sum r_lead c_lead r_mos c_mos c_int c_trim
.endc
.end
"
}

# FILTER DECKS
# The transistor filter and the model sit in the same drive and load, and
# are swept over the same codes. The sweep spans every pole frequency the
# word can reach at any corner, so a wrong code map still gives figures.

proc code_loop {prefix file source} {
    global sampled_codes
    return "let supply = v(vdd)
set supply_text = \$&supply
foreach code_text $sampled_codes
    let supply = \$supply_text
    let code = \$code_text
[meas::code_bits $source]
    ac dec 30 5k 40meg
    let lp_deg = 180/pi*cph(v(${prefix}lpp)-v(${prefix}lpn))
    wrdata ${file}_{\$code_text}.dat lp_deg
    destroy \$curplot
end"
}

proc transistor_deck {} {
    global header netlist root
    set loop [code_loop xb. transistor @v.xb.xdrive.vfBIT\[dc\]]
    return "KHN biquad pole frequency at the sampled codes, transistors
.include $header
.include $netlist
.include [file join $root benches khn_bench.spice]
vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
vpd pds 0 0
xb sp sn pds vdd khn_bench
.control
set wr_vecnames
set wr_singlescale
op
wrdata op.dat xb.vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn xb.tail1a xb.tail1b xb.tail2a xb.tail2b
+ xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b
let idd = -i(vdd)
wrdata supply.dat idd
$loop
.endc
.end
"
}

proc model_deck {} {
    global root env
    set loop [code_loop {} model @v.xdrive.vfBIT\[dc\]]
    return "KHN biquad pole frequency at the sampled codes, model
.param vdd=$env(SIGNOFF_VDD)
.temp $env(SIGNOFF_TEMP)
.include [file join $root benches khn_bench.spice]
.include khn_model.lib
vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
vpd pds 0 0
xdrive sp sn pds inp inn pd iref f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 hpp hpn bpp bpn lpp lpn khn_drive
nmodel inp inn hpp hpn bpp bpn lpp lpn f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 pd iref vcm vdd 0 khn_model
.control
set wr_vecnames
set wr_singlescale
op
$loop
.endc
.end
"
}

# The model card, for this bench and for the long records
proc model_card {parameters alphas} {
    global env
    set lines [list "* khn_biquad model parameters at $env(SIGNOFF_CORNER), from benches/model.tcl" \
        ".model khn_model khn_biquad"]
    dict for {name value} $parameters {
        lappend lines [format "+ %s=%.6g" $name $value]
    }
    set code 0
    foreach alpha $alphas {
        lappend lines [format "+ alpha_%03d=%.8g" $code $alpha]
        incr code
    }
    return "[join $lines \n]\n"
}

# MAIN
# The run has two stages, and each computes all its figures before any is
# printed. A simulation that fails voids the run. The first stage takes the
# division ratios from khn_ota's DC code sweep. A measurement that fails in
# the second (a transconductor so broken that its AC figures or the filter's
# pole make no sense) withholds only that stage's figures, so the division
# ratios still show what the model took from the circuit.

proc print_figures {figures} {
    foreach {name value} $figures {
        puts "$name = [meas::format_value $value]"
    }
}

# Stops the run on a failed simulation, and returns true on a failed
# measurement
proc measurement_failed {message options} {
    if {[lindex [dict get $options -errorcode] 0] ne "MEAS"} {
        puts stderr "model: [meas::one_line $message]"
        exit 1
    }
    puts stderr "model: no model figures: [meas::one_line $message]"
    return 1
}

if {[catch {
    spice ota_codes [ota_codes_deck]
    lassign [meas::alpha_table [meas::read_table [file join $directory codes.dat]] $code_step] gu alphas
    set ota_figures [list alpha_half [lindex $alphas 128] gu_us [expr {$gu * 1e6}]]
} message]} {
    puts stderr "model: [meas::one_line $message]"
    exit 1
}

if {[catch {
    set filter [meas::read_text [file join $root spice khn_filter.spice]]
    set gm_full [expr {$gu * [lindex $alphas end]}]
    spice ota_large [ota_large_deck]
    set vlin [meas::tanh_range [meas::read_table [file join $directory ota_large.dat]] $gm_full]
    spice ota_ac [ota_ac_deck $ota_code]
    set small [meas::ota_small_signal [meas::read_table [file join $directory ota_ac.dat]]]

    spice passives [passives_deck $filter]
    set passive [meas::passive_values [meas::read_table [file join $directory passives.dat]]]

    spice transistors [transistor_deck]
    meas::check_op_file $directory
    set idd [lindex [meas::column [meas::read_table [file join $directory supply.dat]] idd] 0]

    set c_lead_half [expr {([dict get $passive c_lead] + [dict get $passive c_mos]) / 2}]
    set parameters [dict create \
        gu $gu vlin $vlin \
        rout [dict get $small rout] cout [dict get $small cout] cin [dict get $small cin] tau [dict get $small tau] taup [dict get $small taup] \
        rsum [expr {2 * [dict get $passive r_sum]}] \
        rlead [expr {[dict get $passive r_lead] + [dict get $passive r_mos]}] \
        cint [expr {[dict get $passive c_int] + $c_lead_half}] \
        chp [expr {[dict get $passive c_sum] / 2 + [filter_element $filter cwhpp]}] \
        cbp [expr {[dict get $passive c_trim] + $c_lead_half + [filter_element $filter cwbpp]}] \
        clp [expr {[dict get $passive c_trim] + $c_lead_half + [filter_element $filter cwlpp]}] \
        idd $idd]
    meas::write_text [file join $directory khn_model.lib] [model_card $parameters $alphas]
    spice model [model_deck]

    set transistor_poles [meas::code_poles $directory transistor $sampled_codes]
    set model_poles [meas::code_poles $directory model $sampled_codes]
    set error_pct [meas::model_error $transistor_poles $model_poles]
    set rows {}
    foreach code $sampled_codes reference $transistor_poles value $model_poles {
        lappend rows [list $code $reference $value]
    }
    meas::write_table [file join $directory model_poles.dat] {code f0_transistor_hz f0_model_hz} $rows
    set model_figures [list \
        fp_err_pct $error_pct \
        f0_1mhz_mhz [expr {[lindex $model_poles [lsearch $sampled_codes 55]] / 1e6}] \
        tau_ns [expr {[dict get $small tau] * 1e9}] \
        taup_ns [expr {[dict get $small taup] * 1e9}] \
        rout_mohm [expr {[dict get $small rout] / 1e6}]]
} message options] && [measurement_failed $message $options]} {
    set model_figures {}
}

print_figures $model_figures
print_figures $ota_figures
