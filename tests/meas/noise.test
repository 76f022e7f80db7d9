# OUTPUT NOISE

# density is a command prefix taking the frequency
proc write_noise {folder grid density} {
    write_op $folder
    set rows {}
    foreach f $grid {
        lappend rows [list $f [{*}$density $f]]
    }
    write_rows [file join $folder noise.dat] {frequency onoise} $rows
    file copy -force [file join $::root tests cases meas contrib.txt] $folder
}

proc white {level f} {
    return $level
}

proc flicker {level_at_1k f} {
    return [expr {$level_at_1k * sqrt(1e3 / $f)}]
}

proc white_and_flicker {white flicker_at_1k f} {
    return [expr {sqrt($white ** 2 + $flicker_at_1k ** 2 * 1e3 / $f)}]
}

proc peaked {level peak f} {
    set ratio [expr {$f < $peak ? $f / $peak : $peak / $f}]
    return [expr {$level * $ratio}]
}

test noise_white {
    set folder [scratch_folder]
    write_noise $folder [log_grid 100 100e6 20] {white 10e-9}
    set expected [expr {10e-9 * sqrt(10e6 - 1e3) * 1e6}]
    expect_relative vn_uv [dict get [post_figures noise $folder] vn_uv] $expected 0.001
}

test noise_flicker_on_unaligned_grid {
    set folder [scratch_folder]
    write_noise $folder [log_grid 130 80e6 17] {flicker 100e-9}
    set expected [expr {sqrt(100e-9 ** 2 * 1e3 * log(1e4)) * 1e6}]
    expect_relative vn_uv [dict get [meas::bench_noise $folder] vn_uv] $expected 0.001
}

test noise_white_and_flicker {
    set folder [scratch_folder]
    write_noise $folder [log_grid 1e3 10e6 20] {white_and_flicker 20e-9 300e-9}
    set expected [expr {sqrt(20e-9 ** 2 * (10e6 - 1e3) + 300e-9 ** 2 * 1e3 * log(1e4)) * 1e6}]
    expect_relative vn_uv [dict get [meas::bench_noise $folder] vn_uv] $expected 0.005
}

test noise_peaked_spectrum {
    set folder [scratch_folder]
    write_noise $folder [log_grid 1e3 10e6 10] {peaked 50e-9 100e3}
    set s0 [expr {50e-9 ** 2}]
    set below [expr {$s0 * (100e3 ** 3 - 1e3 ** 3) / (3.0 * 100e3 ** 2)}]
    set above [expr {$s0 * 100e3 ** 2 * (1.0 / 100e3 - 1.0 / 10e6)}]
    expect_relative vn_uv [dict get [meas::bench_noise $folder] vn_uv] \
        [expr {sqrt($below + $above) * 1e6}] 0.001
}

test noise_band_edges_within_rounding {
    set folder [scratch_folder]
    set grid [log_grid 1e3 10e6 20]
    lset grid 0 1.0000005e3
    lset grid end 9.999995e6
    write_noise $folder $grid {white 10e-9}
    set expected [expr {10e-9 * sqrt(10e6 - 1e3) * 1e6}]
    expect_relative vn_uv [dict get [meas::bench_noise $folder] vn_uv] $expected 0.001
}

test noise_fails_on_bad_input {
    set folder [scratch_folder]
    write_noise $folder [log_grid 1.5e3 10e6 20] {white 10e-9}
    expect_post_fails noise $folder "*cover*"

    write_noise $folder [lrange [log_grid 1e3 10e6 20] 0 end-1] {white 10e-9}
    expect_post_fails noise $folder "*cover*"

    write_noise $folder [log_grid 1e3 10e6 20] {white 0.0}
    expect_post_fails noise $folder "*not positive*"

    write_noise $folder [log_grid 1e3 10e6 20] {white -1e-9}
    expect_post_fails noise $folder "*not positive*"

    write_noise $folder [log_grid 1e3 10e6 20] {white 10e-9}
    corrupt_field [file join $folder noise.dat] 30 1 inf
    expect_post_fails noise $folder "*not a number*"

    write_noise $folder [log_grid 1e3 10e6 20] {white 10e-9}
    file delete [file join $folder op.dat]
    expect_post_fails noise $folder "*op.dat: missing*"

    write_noise $folder [log_grid 1e3 10e6 20] {white 10e-9}
    file delete [file join $folder noise.dat]
    expect_post_fails noise $folder "*noise.dat: missing*"
}

test noise_shares_by_instance {
    set path [file join $::root tests cases meas contrib.txt]
    set shares [meas::noise_shares $path]
    expect_equal order [dict keys $shares] {xb.xdut.xfilter.xgm5.xbn xb.xdut.xfilter.xgm4.xrkp xb.xdut.xfilter.xgm4.xkp xb.xdrive.rsp}
    expect_close xbn [dict get $shares xb.xdut.xfilter.xgm5.xbn] 90.0 1e-9
    expect_close xrkp [dict get $shares xb.xdut.xfilter.xgm4.xrkp] 50.0 1e-9
    expect_close xkp [dict get $shares xb.xdut.xfilter.xgm4.xkp] 20.0 1e-9
    expect_close rsp [dict get $shares xb.xdrive.rsp] 6.0 1e-9

    set folder [scratch_folder]
    set copy [file join $folder contrib.txt]
    write_text $copy [string map {"xgm4.xkp.msky130_fd_pr__nfet_01v8_lvt = 2.0e-05" "xgm4.xkp.msky130_fd_pr__nfet_01v8_lvt = 2.0e-04"} [read_text $path]]
    expect_equal "other order" [lindex [meas::noise_shares $copy] 0] xb.xdut.xfilter.xgm4.xkp
}

test noise_shares_fail_on_bad_input {
    set folder [scratch_folder]
    set path [file join $folder contrib.txt]
    expect_error "*missing*" {meas::noise_shares $path}
    write_text $path "onoise_total = 1e-4\n"
    expect_error "*no device shares*" {meas::noise_shares $path}
    write_text $path "onoise_total.m.xa.msky130_fd_pr__nfet_01v8 = 1e-4x\n"
    expect_error "*not a number*" {meas::noise_shares $path}

    write_noise $folder [log_grid 1e3 10e6 20] {white 1e-7}
    file delete $path
    expect_post_fails noise $folder "*contrib.txt: missing*"
}
