# Trim search co-simulation measurements

package require Tcl 8.6
package provide bucs::cosim 1.0

namespace eval cosim {}

# Smallest code from 0 to 31 at which a detector no longer detects, or 32
# when every code detects, for one whose answer falls from 1 to 0 as the code
# rises. Every code that bounds the answer is tried, so the codes on both
# sides of the crossing are known to the caller.
proc cosim::first_miss {command} {
    set hit -1
    set miss 32
    while {$miss - $hit > 1} {
        set code [expr {($hit + $miss) / 2}]
        set answer [uplevel 1 [linsert $command end $code]]
        if {$answer ni {0 1}} {
            error "detector returned \"$answer\" at code $code, expected 0 or 1"
        }
        if {$answer} {
            set hit $code
        } else {
            set miss $code
        }
    }
    return $miss
}

# Code and flag that the search must report for a die, from held-code runs
# (a dict of code and answer, 1 where the run detected the reference tone).
# The search scans down from 31 and reports the first code that detects,
# plus one: the smallest code that misses. A die whose code 31 detects, or
# whose code 0 misses, is out of range. A hit above a miss fails, since the
# bisection that chose the codes assumes the answer falls with the code.
proc cosim::expected {answers} {
    if {[catch {dict size $answers} size] || $size == 0} {
        error "no held-code answers: \"$answers\""
    }
    dict for {code answer} $answers {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "code is not from 0 to 31: \"$code\""
        }
        if {$answer ni {0 1}} {
            error "answer at code $code is \"$answer\", expected 0 or 1"
        }
    }

    # Find the lowest miss and the highest hit
    set lowest_miss 32
    set highest_hit -1
    dict for {code answer} $answers {
        if {$answer} {
            set highest_hit [expr {max($highest_hit, $code)}]
        } else {
            set lowest_miss [expr {min($lowest_miss, $code)}]
        }
    }
    if {$highest_hit > $lowest_miss} {
        error "code $highest_hit detects above a miss at code $lowest_miss"
    }

    # Out of range at either end
    if {$highest_hit == 31} {
        return [dict create code 31 flag 1]
    }
    if {$lowest_miss == 0} {
        return [dict create code 0 flag 1]
    }

    # Both sides of the crossing must be known
    if {$lowest_miss == 32} {
        error "no code misses, and code 31 was not run"
    }
    if {$highest_hit != $lowest_miss - 1} {
        error "no answer at code [expr {$lowest_miss - 1}], below the lowest miss"
    }
    return [dict create code $lowest_miss flag 0]
}

# Result of a co-simulated search from the levels (0 to 1) of done,
# out_of_range and the fuse_out bits at the end of the run. The run stops on
# the rising edge of done, so done is read against half its swing. The other
# outputs settled a clock cycle earlier, and a missing figure, or one of
# their levels that is neither 0 nor 1, fails. A run in which done never
# rose returns finished 0.
proc cosim::search_result {figures} {
    set names {done_end range_end fuse4_end fuse3_end fuse2_end fuse1_end fuse0_end end_s}
    set levels {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in the output"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$name is not a number: \"$value\""
        }
        if {$name eq "end_s"} {
            continue
        }
        if {$name eq "done_end"} {
            dict set levels $name [expr {$value > 0.5 ? 1 : 0}]
        } elseif {abs($value) < 0.05} {
            dict set levels $name 0
        } elseif {abs($value - 1) < 0.05} {
            dict set levels $name 1
        } else {
            error "$name is neither 0 nor 1: $value"
        }
    }
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + [dict get $levels fuse${bit}_end]}]
    }
    return [dict create finished [dict get $levels done_end] code $code \
        flag [dict get $levels range_end] end_s [dict get $figures end_s]]
}

# Codes away from the expected one, plus one for a wrong flag and one for a
# search that never finished
proc cosim::code_error {result expected} {
    if {![dict get $result finished]} {
        return 1
    }
    set error [expr {abs([dict get $result code] - [dict get $expected code])}]
    if {[dict get $result flag] != [dict get $expected flag]} {
        incr error
    }
    return $error
}
