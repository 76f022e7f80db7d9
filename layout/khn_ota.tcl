# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/khn_ota.tcl

set out build/layout
file delete -force $out/cells
file mkdir $out/cells

# DEVICES
# W, L and nets are read from the schematic, so a size change needs no edit
# here. The layout adds fingers (segments of a bent resistor) where the rule in
# fingers_of does not suit, and splits a device into equal parts for a common
# centroid. Table entries: name, model, W and L in um, fingers, nets in the
# schematic's order (MOS d g s b, resistor a b body, MIM top bottom).
set schematic spice/khn_ota.spice
set divider_schematic spice/khn_cdn.spice

# fingers where one per 10 um would make a row taller or the input pair wider.
# The switched sinks and loads keep one finger width each, 7.5 um for the sinks
# (as the NMOS reference) and 10 um for the loads (as the PMOS reference),
# because the simulator picks the model bin by finger width. With 5 um fingers
# the loads of bits 6 and 5 ran 4 % strong, the integrators' common mode fell
# by 29 mV from F = 127 to 128, and the pole frequency fell with it.
array set fingers {
    xm1a 16  xm1b 16  xm2a 16  xm2b 16
    xta 2  xtb 2
    xcp 2  xcn 2  xcda 2  xcdb 2
    xclp 8  xcln 8  xlsp7 4  xlsn7 4  xlsp6 2  xlsn6 2
    xssa7 4  xssb7 4  xcmm 2
    xshp 2  xshn 2  xshda 2  xshdb 2
    xlbp 2  xlbn 2  xlbda 2  xlbdb 2
    xsfp 1  xsfn 1  xlfp 1  xlfn 1
}
set parts {xm1 {xm1a xm1b} xm2 {xm2a xm2b}}

array set model_of {
    sky130_fd_pr__nfet_01v8     n
    sky130_fd_pr__nfet_01v8_lvt nlvt
    sky130_fd_pr__pfet_01v8     p
    sky130_fd_pr__pfet_01v8_lvt plvt
    sky130_fd_pr__res_high_po   rhp
    sky130_fd_pr__cap_mim_m3_1  mim
}

# One finger per 10 um of W. A resistor over 14 um is bent into an even number
# of segments of at most 14 um, so both heads sit at the bottom and the cell
# stays within a resistor row.
proc fingers_of {name model w l} {
    global fingers
    if {[info exists fingers($name)]} {return $fingers($name)}
    if {$model eq "mim"} {return 1}
    if {$model eq "rhp"} {
        if {$l <= 14} {return 1}
        return [expr {2 * int(ceil($l / 28.0 - 1e-6))}]
    }
    return [expr {max(1, int(ceil($w / 10.0 - 1e-6)))}]
}

# the ports and instance lines of one subcircuit, continuations joined and comments cut
proc read_subckt {path cell} {
    set fp [open $path]
    set text [regsub -all {\n\+} [read $fp] " "]
    close $fp
    set inside 0
    set ports {}
    set instances {}
    foreach line [split $text \n] {
        set line [lindex [split $line ";"] 0]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            break
        } elseif {$inside && [string match x* [lindex $words 0]]} {
            lappend instances $words
        }
    }
    if {!$inside} {error "no subcircuit $cell in $path"}
    return [list $ports $instances]
}

lassign [read_subckt $schematic khn_ota] ports instances
set divider_ports [lindex [read_subckt $divider_schematic khn_cdn] 0]
set devices {}
set dividers {}
foreach words $instances {
    set name [lindex $words 0]
    set index [lsearch -regexp $words {^(sky130_fd_pr__|khn_cdn$)}]
    if {$index < 0} {error "unknown device in $schematic: $words"}
    set nets [lrange $words 1 [expr {$index - 1}]]
    set cell [lindex $words $index]
    if {$cell eq "khn_cdn"} {
        set map {}
        foreach port $divider_ports net $nets {dict set map $port $net}
        lappend dividers $name $map
        continue
    }
    if {![info exists model_of($cell)]} {error "no generator for $cell ($name)"}
    set model $model_of($cell)
    set params {}
    foreach pair [lrange $words [expr {$index + 1}] end] {
        lassign [split $pair =] key value
        dict set params $key $value
    }
    set w [dict get $params w]
    set l [dict get $params l]
    set names [list $name]
    if {[dict exists $parts $name]} {
        set names [dict get $parts $name]
        set w [expr {double($w) / [llength $names]}]
    }
    foreach part $names {
        lappend devices $part $model $w $l [fingers_of $part $model $w $l] $nets
    }
}

# DIVIDER UNIT
# Every khn_cdn element is this nfet_01v8. Its nets are local to one divider,
# except in, out, dump, the bits, vdd and vss.
set ladder_unit {n 0.6 2.8 1}
set ladder {
    l7 {in vdd m7}  o7 {m7 b7 out}  d7 {m7 bn7 dump}  s7 {in vdd n6}
    l6 {n6 vdd m6}  o6 {m6 b6 out}  d6 {m6 bn6 dump}  s6 {n6 vdd n5}
    l5 {n5 vdd m5}  o5 {m5 b5 out}  d5 {m5 bn5 dump}  s5 {n5 vdd n4}
    l4 {n4 vdd m4}  o4 {m4 b4 out}  d4 {m4 bn4 dump}  s4 {n4 vdd n3}
    l3 {n3 vdd m3}  o3 {m3 b3 out}  d3 {m3 bn3 dump}  s3 {n3 vdd n2}
    l2 {n2 vdd m2}  o2 {m2 b2 out}  d2 {m2 bn2 dump}  s2 {n2 vdd n1}
    l1 {n1 vdd m1}  o1 {m1 b1 out}  d1 {m1 bn1 dump}  s1 {n1 vdd n0}
    l0 {n0 vdd m0}  o0 {m0 b0 out}  d0 {m0 bn0 dump}
    lt {n0 vdd mt}  dt {mt vdd dump}
    c7a {m7 vdd m7}  c7b {m7 vdd m7}  c7c {m7 vdd m7}
}

# PROBES
# inner nets labelled for the benches, besides the ports of the schematic
set probes {dt1 dt2 busp busn dumpa dumpb f1 f2}

# PLACEMENT
# Rows from the bottom up, each listed left to right. Devices right of the
# axis are mirrored, so the halves of the signal path are mirror images.
# Ladder rows are filled by the ladder_row proc below. The ladder inputs,
# folding sinks and input pair are kept in neighbouring rows, because wiring
# on the fold nodes raises the filter's Q. A device without a partner on the
# other side is placed at the centre of its row, so it shifts no pair.
set rows {
    {xbn xrzn xcbn xcdn xcbda xbda xbdb xcbdb xcdp xcbp xrzp xbp}
    {xshn xmn xdsn xtsn xqgn xqgda xcn xcda xtsda xdsda xmda xshda xi7n xi6n xi5n xi4n xipn xqnb xi3n xi2n xi1n xi0n xshdb xmdb xdsdb xtsdb xcdb xcp xqgdb xqbo xtsp xdsp xmp xshp}
    {xssa4l xssa4 xsoa4 xsda4 xssa5 xsoa5 xsda5 xssa6 xsoa6 xsda6 xsoa7 xsda7 xsfda xsfdb xsdb7 xsob7 xsdb6 xsob6 xssb6 xsdb5 xsob5 xssb5 xsdb4 xsob4 xssb4 xssb4l}
    LADDER
    {xssa7 xf1a xf1b xsfn xnd xnbf xsfp xf2b xf2a xssb7}
    {xrta xrln7 xrssa4 xrssa5 xrssa6 xrssa7 xrt1 xrf1 xrsfda xrsfn xrln6 xrnbf xrpd xrs xrnf xrnd xrlp6 xrsfp xrsfdb xrf2 xrt2 xrssb7 xrssb6 xrssb5 xrssb4 xrlp7 xrtb}
    {xm1a xm2a xm2b xm1b}
    {xta xln7 xt1a xt1b xlfn xnfb xpd xnf xnc xlfp xt2b xt2a xlp7 xtb}
    {xlsn7 xln6 xln5 xln4u xln4 xcmd xcsn xts xcmpd xcmm xcsp xcmr xlp4 xlp4u xlp5 xlp6 xlsp7}
    {xlsn6 xlbn xlbda xcln xsap xsan xsar1 xsar2 xscp xscr1 xpbd xscr2 xscn xsbr2 xsbr1 xsbn xsbp xclp xlbdb xlbp xlsp6}
    {xlsn5 xlsn4 xlsn xpun xpmn xlsda xpuda xpmda xi7p xi6p xi5p xi4p xi3p xi2p xi1p xi0p xipp xqib xqpbb xpmdb xpudb xlsdb xpmp xpup xlsp xlsp4 xlsp5}
    {xrln4 xrln5 xrlfn xrcsn xrts xrcmp xrcsp xrlfp xrlp5 xrlp4}
}

# Units are listed left to right. The chain runs from the ladder inputs at the
# centre of the top row and turns at each row end, so every ladder node stays
# within a row or two of the turn.
set ladder_rows {
    {s1 l0 o0 d0 lt dt}
    {d1 o1 l1 s2 d2 o2}
    {d4 s4 l3 o3 d3 s3 l2}
    {o4 l4 s5 d5 o5 l5 s6}
    {o7 d7 c7a c7b c7c l7 s7 l6 o6 d6}
}

# GEOMETRY RULES
set device_gap 1.3      ;# clears n-well to n-well spacing of 1.27
set ptap_gap 0.6        ;# rows without n-well
set track_pitch 0.66
set track_width 0.34
set spine_pitch 0.9
set track_space 0.4
set row_margin 0.4
set mim_margin 1.6      ;# met3 clears the bottom plate by 1.2 and capm by 1.34

# GENERATORS
array set generator {
    n    sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    mim  sky130_fd_pr__cap_mim_m3_1
}

proc resistor_generator {w} {
    if {$w <= 0.35} {return sky130_fd_pr__res_high_po_0p35}
    if {$w <= 0.69} {return sky130_fd_pr__res_high_po_0p69}
    return sky130_fd_pr__res_high_po_1p41
}

# Expand the dividers into the device table, with a dummy unit at each row end.
foreach {instance map} $dividers {
    foreach {unit nets} $ladder {
        set global {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend global [dict get $map $net]
            } else {
                lappend global ${instance}_$net
            }
        }
        lappend global [dict get $map vss]
        lappend devices ${instance}_x$unit {*}$ladder_unit $global
    }
}
set dummy 0
proc ladder_row {units} {
    global devices ladder_unit dummy
    set left [list ldummy$dummy]
    lappend devices ldummy$dummy {*}$ladder_unit {vss vss vss vss}
    incr dummy
    set half [expr {[llength $units] / 2}]
    set index 0
    set right {}
    foreach unit $units {
        if {$index < $half} {
            lappend left xcdna_x$unit xcdnb_x$unit
        } else {
            lappend right xcdnb_x$unit xcdna_x$unit
        }
        incr index
    }
    lappend right ldummy$dummy
    lappend devices ldummy$dummy {*}$ladder_unit {vss vss vss vss}
    incr dummy
    return [concat $left $right]
}
set placed {}
foreach row $rows {
    if {$row eq "LADDER"} {
        foreach units $ladder_rows {lappend placed [ladder_row $units]}
    } else {
        lappend placed $row
    }
}

# A device left out of the rows, or placed twice, stops the build here
# rather than as an LVS mismatch.
set names [concat {*}$placed]
foreach {name model w l nf nets} $devices {
    set count [llength [lsearch -all -exact $names $name]]
    if {$count != 1} {error "$name is placed $count times"}
}
if {[llength $names] != [llength $devices] / 6} {error "a placed name is not in the device table"}

# CELL GEOMETRY
# A generated cell is saved and its own .mag read back, to find the
# contacts that wiring lands on. Coordinates are kept in um.
proc read_rects {path} {
    set rects {}
    set layer ""
    set fp [open $path]
    foreach line [split [read $fp] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq "checkpaint"} continue
            lappend rects [list $layer [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $fp
    return $rects
}

proc extent {rects} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        lassign $r layer x0 y0 x1 y1
        set box [list [expr {min([lindex $box 0], $x0)}] [expr {min([lindex $box 1], $y0)}] \
            [expr {max([lindex $box 2], $x1)}] [expr {max([lindex $box 3], $y1)}]]
    }
    return $box
}

proc of_layer {rects pattern} {
    set found {}
    foreach r $rects {
        if {[regexp "^($pattern)\$" [lindex $r 0]]} {lappend found [lrange $r 1 end]}
    }
    return $found
}

# the top-right corner of a guard ring, where the body contact goes
proc ring_corner {rects} {
    set taps [of_layer $rects {psubdiffcont|nsubdiffcont}]
    set xr -1e9
    set yt -1e9
    foreach t $taps {
        lassign $t x0 y0 x1 y1
        if {$y1 - $y0 > $x1 - $x0} {
            set xr [expr {max($xr, ($x0 + $x1) / 2.0)}]
        } else {
            set yt [expr {max($yt, ($y0 + $y1) / 2.0)}]
        }
    }
    return [list $xr $yt]
}

proc drawn_length {cell} {
    global out
    load $cell
    set here [pwd]
    cd $out/cells
    extract all
    ext2spice lvs
    ext2spice -o length.spice
    set fp [open length.spice]
    regexp {\sl=([0-9.]+)} [read $fp] -> length
    close $fp
    file delete {*}[glob *.ext] length.spice
    cd $here
    return $length
}

# Each cell becomes: its extent, pins {net layer x y} where a wire leaves
# upward, and local wiring {layer x0 y0 x1 y1}, all in the cell's own frame.
proc make_cell {name model w l nf nets} {
    global generator out
    if {$model eq "rhp"} {
        # The generator draws a segment off the 0.01 um grid with a length that does
        # not follow L, which would mislead the correction below.
        set segment [expr {round($l / $nf * 100) / 100.0}]
        set params [list w $w l $segment nx $nf snake [expr {$nf > 1}] guard 1]
        set gen [resistor_generator $w]
    } elseif {$model eq "mim"} {
        set params [list w $w l $l]
        set gen $generator($model)
    } else {
        set params [list w [expr {double($w) / $nf}] l $l nf $nf topc 1 botc 0 guard 1]
        if {double($w) / $nf >= 3} {
            # Metal covers only the top of a wide finger's contacts, where the
            # wiring leaves, so drain and source columns couple less. The local
            # interconnect below carries the current.
            lappend params viasrc -30 viadrn -30
        }
        set gen $generator($model)
    }
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    if {$model eq "rhp" && $nf > 1} {
        # Magic counts each bend of a snake as more or less than its centre line,
        # so the segments are redrawn to make the extracted length equal L.
        set segment [expr {round(($segment + ($l - [drawn_length $cell]) / $nf) * 100) / 100.0}]
        dict set params l $segment
        set cell [magic::gencell_makecell sky130::$gen {*}$params]
    }
    if {![file exists $out/cells/$cell.mag]} {
        load $cell
        save $out/cells/$cell
    }
    set rects [read_rects $out/cells/$cell.mag]
    set box [extent $rects]
    set pins {}
    set wires {}

    if {$model eq "mim"} {
        lassign [lindex [of_layer $rects mimcapcontact] 0] x0 y0 x1 y1
        lappend pins [list [lindex $nets 0] m4 [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.5}]]
        lassign [lindex [of_layer $rects via3] 0] x0 y0 x1 y1
        lappend pins [list [lindex $nets 1] m4 [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.5}]]
    } elseif {$model eq "rhp"} {
        set heads [of_layer $rects xpolycontact]
        set edge [lindex $box 2]
        foreach head $heads net [lrange $nets 0 1] {
            lassign $head x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            set contacted 0
            foreach c [of_layer $rects viali] {
                if {[lindex $c 0] < $x1 && [lindex $c 2] > $x0 && [lindex $c 1] < $y1 && [lindex $c 3] > $y0} {set contacted 1}
            }
            if {!$contacted} {
                # snaked cells come without metal on their heads
                set half [expr {max(0.085, ($x1 - $x0) / 2.0 - 0.1)}]
                lappend wires [list mcon [expr {$x - $half}] [expr {$y0 + 0.12}] [expr {$x + $half}] [expr {$y1 - 0.12}]]
                lappend wires [list m1 [expr {$x0 + 0.04}] [expr {$y0 + 0.06}] [expr {$x1 - 0.04}] [expr {$y1 - 0.06}]]
            }
            set blocked 0
            foreach other $heads {
                if {[lindex $other 1] > $y1 && [lindex $other 0] < $x1 && [lindex $other 2] > $x0} {set blocked 1}
            }
            if {$blocked} {
                # a head under the other end leaves sideways, beside the body
                set xe [expr {$edge + 0.6}]
                lappend wires [list m1 $x [expr {$y - 0.15}] [expr {$xe + 0.18}] [expr {$y + 0.15}]]
                lappend pins [list $net m2 $xe $y]
            } else {
                lappend pins [list $net m2 $x $y]
            }
        }
        lappend pins [list [lindex $nets 2] m2 {*}[ring_corner $rects] ring]
    } else {
        lassign $nets d g s b
        set gates [lsort -real -index 0 [of_layer $rects viali]]
        set columns {}
        set pads {}
        foreach c $gates {
            lassign $c x0 y0 x1 y1
            if {$y1 - $y0 > $x1 - $x0} {lappend columns $c} else {lappend pads $c}
        }
        set gy0 1e9
        set gy1 -1e9
        set gx1 -1e9
        foreach p $pads {
            set gy0 [expr {min($gy0, [lindex $p 1])}]
            set gy1 [expr {max($gy1, [lindex $p 3])}]
            set gx1 [expr {max($gx1, [lindex $p 2])}]
        }
        set bar_low [expr {$gy0 - 0.03}]
        set bar_high [expr {$gy1 + 0.03}]
        set xg [expr {[lindex $box 0] - 0.5}]
        lappend wires [list m1 [expr {$xg - 0.18}] $bar_low $gx1 $bar_high]
        lappend pins [list $g m2 $xg [expr {($bar_low + $bar_high) / 2.0}]]
        set index 0
        foreach c $columns {
            lassign $c x0 y0 x1 y1
            set y [expr {min($y1 - 0.07, $bar_low - 0.14 - 0.13)}]
            lappend pins [list [expr {$index % 2 ? $s : $d}] m2 [expr {($x0 + $x1) / 2.0}] $y]
            incr index
        }
        lappend pins [list $b m2 {*}[ring_corner $rects] ring]
        set box [lreplace $box 0 0 [expr {$xg - 0.3}]]
    }
    foreach p $pins {
        set x [lindex $p 2]
        set box [lreplace $box 2 2 [expr {max([lindex $box 2], $x + 0.3)}]]
    }
    return [list $cell $box $pins $wires]
}

# PAINTING
proc paint_um {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1_at {x y} {
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_um m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint_um m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

proc via2_at {x y} {
    paint_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_um m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    paint_um m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}

proc via3_at {x y} {
    paint_um via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um m3 [expr {$x - 0.21}] [expr {$y - 0.17}] [expr {$x + 0.21}] [expr {$y + 0.17}]
    paint_um m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc mcon_at {x y} {
    paint_um mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_um m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# straight wire from (x, y0) up to (x, y1)
proc vertical {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    paint_um $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc horizontal {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    paint_um $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# BUILD CELLS
array set cells {}
addpath $out/cells
foreach {name model w l nf nets} $devices {
    set cells($name) [make_cell $name $model $w $l $nf $nets]
}

cellname create khn_ota
load khn_ota
snap internal

# PLACE ROWS IN X
# A placed pin is {net layer x v kind}, with v above the bottom of its row.
set layout_rows {}
set width_max 0
foreach row $placed {
    set gap $ptap_gap
    foreach name $row {
        set model [lindex $devices [expr {[lsearch -exact $devices $name] + 1}]]
        if {$model in {p plvt}} {set gap [expr {max($gap, $device_gap)}]}
        if {$model eq "mim"} {set gap [expr {max($gap, $mim_margin)}]}
    }
    set total [expr {-$gap}]
    set height 0
    set margin $row_margin
    foreach name $row {
        lassign [lindex $cells($name) 1] x0 y0 x1 y1
        set total [expr {$total + $x1 - $x0 + $gap}]
        set height [expr {max($height, $y1 - $y0)}]
        if {[lindex $devices [expr {[lsearch -exact $devices $name] + 1}]] eq "mim"} {set margin $mim_margin}
    }
    set width_max [expr {max($width_max, $total)}]
    set x [expr {-$total / 2.0}]
    set items {}
    set pins {}
    foreach name $row {
        lassign $cells($name) cell box local wires
        lassign $box x0 y0 x1 y1
        # mirror image for every cell right of the axis
        if {$x + ($x1 - $x0) / 2.0 > 0.01} {
            set sign -1
            set cx [expr {$x + $x1}]
            set orient h
        } else {
            set sign 1
            set cx [expr {$x - $x0}]
            set orient 0
        }
        lappend items [list $name $cx [expr {-$y0}] $sign $orient]
        foreach pin $local {
            lassign $pin net layer u v kind
            lappend pins [list $net $layer [expr {$cx + $sign * $u}] [expr {$v - $y0}] $kind]
        }
        set x [expr {$x + $x1 - $x0 + $gap}]
    }
    lappend layout_rows [list $items $pins $height $margin]
}

# SPINES
# A net used in more than one channel gets an m4 spine on a free slot over the
# channels it spans. The slot is the one that adds the least m3 beyond the
# net's pins in those channels, and of equals the one nearest their median.
# MIM wires rise on m4 in the first channel.
set uses {}
set reserved {}
set ranges {}
set index 0
foreach row $layout_rows {
    foreach pin [lindex $row 1] {
        lassign $pin net layer x
        if {![dict exists $uses $net] || [lindex [dict get $uses $net] end] != $index} {
            dict lappend uses $net $index
        }
        dict lappend pin_xs $net $x
        if {[dict exists $ranges $net $index]} {
            lassign [dict get $ranges $net $index] low high
            dict set ranges $net $index [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set ranges $net $index [list $x $x]
        }
        if {$layer eq "m4"} {lappend reserved [list $x $index $index]}
    }
    incr index
}
set slots [expr {int($width_max / 2.0 / $spine_pitch)}]
set spines {}
set order {}
dict for {net list} $uses {
    if {[llength $list] > 1} {
        lappend order [list $net [expr {[lindex $list end] - [lindex $list 0]}]]
    }
}
foreach entry [lsort -integer -decreasing -index 1 $order] {
    set net [lindex $entry 0]
    set list [dict get $uses $net]
    set first [lindex $list 0]
    set last [lindex $list end]
    set xs [lsort -real [dict get $pin_xs $net]]
    set target [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $spine_pitch)}]
    set best ""
    for {set step 0} {$step <= 2 * $slots} {incr step} {
        set slot [expr {$target + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
        if {abs($slot) > $slots} continue
        set x [expr {$slot * $spine_pitch}]
        set free 1
        foreach taken $reserved {
            lassign $taken xr c0 c1
            if {abs($xr - $x) < $spine_pitch - 0.01 && $c0 <= $last && $c1 >= $first} {set free 0; break}
        }
        if {!$free} continue
        set cost 0.0
        dict for {channel range} [dict get $ranges $net] {
            lassign $range low high
            set cost [expr {$cost + max(0.0, $low - $x, $x - $high)}]
        }
        if {$best eq "" || $cost < $best_cost - 1e-6} {
            set best $x
            set best_cost $cost
        }
        if {$best_cost < 1e-6} break
    }
    if {$best eq ""} {error "no spine slot for $net"}
    dict set spines $net $best
    lappend reserved [list $best $first $last]
}

# CHANNELS
# Nets whose spans do not overlap share an m3 track.
# Over the input pair the tracks are stacked so that each fold node runs
# beside nets of the other half. Beside its own source or gate, a fold node
# gets a feedforward capacitance of the wrong sign, which adds excess phase.
set track_order {xm1a {inp s2 f1 inn s1 f2}}
set channels {}
set index 0
foreach row $layout_rows names $placed {
    set first_nets {}
    foreach {name nets} $track_order {
        if {$name in $names} {set first_nets $nets}
    }
    set spans {}
    foreach pin [lindex $row 1] {
        dict lappend spans [lindex $pin 0] [lindex $pin 2]
    }
    set intervals {}
    dict for {net xs} $spans {
        if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x0 + 0.8)}]
        lappend intervals [list $net $x0 $x1]
    }
    set ends {}
    set tracks {}
    set sorted {}
    foreach net $first_nets {
        lappend sorted [lsearch -inline -index 0 $intervals $net]
    }
    foreach interval [lsort -real -index 1 $intervals] {
        if {[lindex $interval 0] ni $first_nets} {lappend sorted $interval}
    }
    foreach interval $sorted {
        lassign $interval net x0 x1
        set track 0
        if {$net in $first_nets} {set track [llength $ends]}
        while {$track < [llength $ends] && [lindex $ends $track] + $track_space > $x0} {incr track}
        if {$track == [llength $ends]} {lappend ends $x1} else {lset ends $track $x1}
        dict set tracks $net [list $track $x0 $x1]
    }
    lappend channels [list $tracks [llength $ends]]
    incr index
}

# PAINT ROWS AND CHANNELS
set y_base 0
set index 0
foreach row $layout_rows channel $channels {
    lassign $row items pins height margin
    lassign $channel tracks count
    foreach item $items {
        lassign $item name cx dy sign orient
        lassign $cells($name) cell box local wires
        set cy [expr {$y_base + $dy}]
        box values 0 0 0 0
        getcell $cell $orient child 0 0 parent [expr {round($cx * 200)}] [expr {round($cy * 200)}]
        select clear
        foreach wire $wires {
            lassign $wire layer u0 v0 u1 v1
            set a [expr {$cx + $sign * $u0}]
            set b [expr {$cx + $sign * $u1}]
            paint_um $layer [expr {min($a, $b)}] [expr {$cy + $v0}] [expr {max($a, $b)}] [expr {$cy + $v1}]
        }
    }
    set y_first [expr {$y_base + $height + $margin + $track_width / 2.0}]
    dict for {net track} $tracks {
        lassign $track number x0 x1
        set y [expr {$y_first + $number * $track_pitch}]
        horizontal m3 $y $x0 $x1 $track_width
        dict set label_at $net [list [expr {$x0 + 0.25}] $y]
        if {[dict exists $spines $net]} {
            via3_at [dict get $spines $net] $y
            dict lappend spine_ys $net $y
        }
    }
    foreach pin $pins {
        lassign $pin net layer x v kind
        set y [expr {$y_base + $v}]
        set yt [expr {$y_first + [lindex [dict get $tracks $net] 0] * $track_pitch}]
        if {$kind eq "ring"} {mcon_at $x $y}
        if {$layer eq "m2"} {
            via1_at $x $y
            vertical m2 $x $y $yt 0.28
            via2_at $x $yt
        } else {
            vertical m4 $x $y $yt 0.4
            via3_at $x $yt
        }
    }
    set y_base [expr {$y_first + ($count - 1) * $track_pitch + $track_width / 2.0 + $row_margin}]
    incr index
}
dict for {net x} $spines {
    set ys [dict get $spine_ys $net]
    vertical m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}

# LABELS
set index 1
foreach net $ports {
    lassign [dict get $label_at $net] x y
    box values ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net c metal3
    port make $index
    incr index
}
foreach net $probes {
    lassign [dict get $label_at $net] x y
    box values ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net c metal3
}

# OUTPUT
select top cell
set scale [cif scale out]
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) * $scale}]
set height [expr {($y1 - $y0) * $scale}]
puts [format "khn_ota: %d devices, %.1f x %.1f um, %.4f mm2 against 0.028 mm2 planned" \
    [array size cells] $width $height [expr {$width * $height * 1e-6}]]
gds write $out/khn_ota.gds
save $out/khn_ota
quit -noprompt
