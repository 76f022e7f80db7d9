# KICK RECORD

proc kick_record {text} {
    return [meas::kick_verdict [meas::kick_figures $text] 8 2]
}

test kick_record_known_answer {
    set figures [meas::kick_figures "t_recover_us = 4.41579\nlate_swing_mv = 0.00176802\n"]
    expect_close t_recover_us [dict get $figures t_recover_us] 4.41579 1e-9
    expect_close late_swing_mv [dict get $figures late_swing_mv] 0.00176802 1e-12
    foreach {text verdict} {
        "t_recover_us = 4.41579\nlate_swing_mv = 0.00176802\n"   recovers
        "t_recover_us = 8\nlate_swing_mv = 2\n"                  recovers
        "t_recover_us = 8.13\nlate_swing_mv = 0.003\n"           slow
        "t_recover_us = 3.2\nlate_swing_mv = 8.3\n"              cycle
        ""                                                       "no figure"
        "kick: kick.dat: missing\n"                              "no figure"
    } {
        expect_equal "verdict of '[meas::one_line $text]'" [kick_record $text] $verdict
    }
}

# Both limits missed is a cycle, whichever line comes first
test kick_record_worst_in_both_orders {
    expect_equal "recovery first" [kick_record "t_recover_us = 16.9\nlate_swing_mv = 372\n"] cycle
    expect_equal "swing first" [kick_record "late_swing_mv = 372\nt_recover_us = 16.9\n"] cycle
    expect_equal "slow, swing first" [kick_record "late_swing_mv = 0.4\nt_recover_us = 9.1\n"] slow
}

test kick_record_fails_on_garbled_figures {
    foreach {text pattern} {
        "t_recover_us = 4.41\n"                                  "*printed alone*"
        "kick: note\nlate_swing_mv = 0.1\n"                      "*printed alone*"
        "t_recover_us = 4.4.1\nlate_swing_mv = 0.1\n"            "*not a number*"
        "t_recover_us = nan\nlate_swing_mv = 0.1\n"              "*not a number*"
        "t_recover_us = -1\nlate_swing_mv = 0.1\n"               "*not a number*"
        "t_recover_us = 4\nt_recover_us = 5\nlate_swing_mv = 0\n" "*twice*"
        "t_settle_us = 4\nlate_swing_mv = 0.1\n"                 "*unknown figure*"
    } {
        expect_error $pattern {meas::kick_figures $text}
    }
}
