# A macro without its reference current must make power, wake and thd print no figure.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join $root build tests dr8]
file delete -force $out
file mkdir [file join $root build tests]

set benches {power wake thd}
catch {exec signoff sim signoff/khn_biquad.toml {*}$benches --corner tt --samples 0 \
        --at irefscale=0 --out $out -j 3 >[file join $root build tests dr8.log] 2>@1}

set passed 0
set failed 0
foreach bench $benches {
    set folder [lindex [glob -nocomplain -directory [file join $out spec $bench] -type d *] 0]
    set data [file join $folder $bench.dat]
    if {$folder eq "" || ![file exists $data] || [file size $data] == 0} {
        puts "FAIL dr8_$bench: the deck wrote no $bench.dat, so the check was never reached"
        incr failed
        continue
    }
    set printed [file join $folder dr8_post.txt]
    set status [catch {exec tclsh meas/post.tcl $bench $folder >$printed 2>/dev/null}]
    set text [string trim [read [set channel [open $printed]]][close $channel]]
    if {$status && $text eq ""} {
        puts "pass dr8_$bench"
        incr passed
    } else {
        puts "FAIL dr8_$bench: exit [expr {$status ? "non-zero" : 0}], printed '$text'"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
