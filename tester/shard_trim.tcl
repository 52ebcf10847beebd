# shard_trim: the production trim of a SHARD macro on the tester
#
# The procedure talks to the tester through one command prefix, called as
#   {*}$tester refclk HZ | drive PIN VALUE | wait CYCLES | match PIN VALUE CYCLES | strobe PIN
#   | count PIN NS
# and answered as shard_device.sv answers (in CI the tester is that simulation). `count` is the
# tester's frequency counter, gated on the tester's own timebase, not on REFCLK.

namespace eval shard_trim {
    variable refclk_hz   50.000e6
    variable target_hz   2.000e9
    variable tolerance   0.03
    variable prescale    4
    variable window      64
    # seven counts of 16 + 64 + 4 cycles each, with room for the synchronisers
    variable done_limit  1000
    # PH0 on the frequency counter: a 2 us gate after 16 REFCLK cycles at the final code
    variable counter_ns  2000
    # The count and the counter must agree this well, or the reference is wrong: one count is
    # 0.156%, REFCLK's tolerance 0.01% and the counter's resolution 0.025%.
    variable agreement   0.0025
}

# The frequency a count stands for, at the REFCLK that was applied.
proc shard_trim::count_frequency {count refclk_hz} {
    variable prescale
    variable window
    return [expr {double($count) * $prescale * $refclk_hz / $window}]
}

# One trim. Returns a dict: status (accepted or refused), reason, code, count, freq_hz (from the
# count), ph0_hz (from the frequency counter), refclk_hz, cycles (REFCLK cycles to TRIM_DONE).
proc shard_trim::run {tester {refclk_hz ""}} {
    variable target_hz
    variable tolerance
    variable done_limit
    variable counter_ns
    variable agreement
    if {$refclk_hz eq ""} {
        set refclk_hz $shard_trim::refclk_hz
    }
    set result [dict create status refused reason "" code "" count "" freq_hz "" ph0_hz "" \
                    refclk_hz $refclk_hz cycles ""]
    puts stderr [format "shard_trim: REFCLK %.6f MHz" [expr {$refclk_hz * 1e-6}]]

    # reset, then trim mode
    expect_ok [{*}$tester refclk $refclk_hz]
    expect_ok [{*}$tester drive trim_en 0]
    expect_ok [{*}$tester drive rst 1]
    expect_ok [{*}$tester wait 4]
    expect_ok [{*}$tester drive rst 0]
    expect_ok [{*}$tester wait 4]
    expect_ok [{*}$tester drive trim_en 1]

    set answer [{*}$tester match trim_done 1 $done_limit]
    if {$answer eq "nomatch"} {
        dict set result reason "no TRIM_DONE within $done_limit REFCLK cycles"
        return $result
    }
    if {![regexp {^match (\d+)$} $answer -> cycles]} {
        error "shard_trim: unexpected answer to match: $answer"
    }
    dict set result cycles $cycles

    set code [strobe $tester trim_code]
    set count [strobe $tester trim_count]

    # PH0 at the code found, on the tester's own timebase, while the logic holds the code
    expect_ok [{*}$tester wait 16]
    set ph0 [ph0_frequency $tester $counter_ns]
    expect_ok [{*}$tester drive trim_en 0]
    dict set result ph0_hz $ph0
    if {$code eq "x" || $count eq "x"} {
        dict set result reason "TRIM_CODE or TRIM_COUNT unknown after TRIM_DONE"
        return $result
    }
    set freq [count_frequency $count $refclk_hz]
    dict set result code $code
    dict set result count $count
    dict set result freq_hz $freq

    # A code at an end of the range is where a corner the range can't reach lands, and a wrong
    # REFCLK scales every count and can still end on a count near the target. PH0 on the
    # tester's own timebase is the judge, with the limit moved in by the counter's resolution;
    # the count must agree with it.
    set error [expr {($freq - $target_hz) / $target_hz}]
    if {abs($error) > $tolerance} {
        dict set result reason [format "count %d at code %d is %.4f GHz, %+.2f%% from the target" \
                                    $count $code [expr {$freq * 1e-9}] [expr {100 * $error}]]
        return $result
    }
    set resolution [expr {1.0 / ($counter_ns * 1e-9)}]
    if {abs($ph0 - $target_hz) > $tolerance * $target_hz - $resolution} {
        dict set result reason [format "PH0 runs at %.4f GHz, %+.2f%% from the target" \
                                    [expr {$ph0 * 1e-9}] \
                                    [expr {100 * ($ph0 - $target_hz) / $target_hz}]]
        return $result
    }
    if {abs($ph0 - $freq) > $agreement * $ph0} {
        dict set result reason [format "PH0 runs at %.4f GHz where the count gives %.4f GHz:\
                                        REFCLK is not %.6f MHz" [expr {$ph0 * 1e-9}] \
                                    [expr {$freq * 1e-9}] [expr {$refclk_hz * 1e-6}]]
        return $result
    }
    dict set result status accepted
    return $result
}

# PH0 on the tester's frequency counter over gate_ns, in Hz.
proc shard_trim::ph0_frequency {tester gate_ns} {
    set answer [{*}$tester count ph0 $gate_ns]
    if {![regexp {^count (\d+)$} $answer -> edges]} {
        error "shard_trim: unexpected answer to count: $answer"
    }
    return [expr {$edges / ($gate_ns * 1e-9)}]
}

proc shard_trim::expect_ok {answer} {
    if {$answer ne "ok"} {
        error "shard_trim: tester answered '$answer'"
    }
}

proc shard_trim::strobe {tester pin} {
    set answer [{*}$tester strobe $pin]
    if {![regexp "^$pin (\\d+|x)\$" $answer -> value]} {
        error "shard_trim: unexpected answer to strobe $pin: $answer"
    }
    return $value
}
